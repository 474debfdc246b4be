import importlib

CELLS = ("grtap_1", "grinv_2", "rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1")


class UnknownCell(KeyError):
    def __str__(self):
        return self.args[0]


def build(name):
    if name not in CELLS:
        raise UnknownCell(f"no cell named {name!r}; the library has {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}").build()
