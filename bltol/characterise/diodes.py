import pathlib
import sys

from ..receivers.deck import BenchError, tt0_diodes


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m bltol.characterise.diodes OUT.lib", file=sys.stderr)
        return 2
    try:
        text = tt0_diodes()
    except BenchError as error:
        print(f"bltol.characterise.diodes: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
