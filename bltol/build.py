import argparse
import pathlib
import sys

import gdstk

from . import cells, lef, verilog


def write_gds(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.gds())
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def write_text(text, path):
    path.write_text(text)
    return path


VIEWS = {
    "gds": write_gds,
    "lef": lambda cell, folder: write_text(lef.write(cell), folder / f"{cell.name}.lef"),
    "verilog": lambda cell, folder: write_text(verilog.write(cell), folder / f"{cell.name}.v"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.build")
    parser.add_argument("view", choices=sorted(VIEWS))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", help="default: build/VIEW")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or f"build/{args.view}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.cells or cells.CELLS:
            print(VIEWS[args.view](cells.build(name), folder))
    except (cells.UnknownCell, ValueError) as error:
        print(f"bltol.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
