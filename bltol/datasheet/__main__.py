import argparse
import sys

from .. import cells
from ..characterise import liberty
from ..configuration import CELLS, ROOT, SetupError
from ..receivers import kitrate
from ..receivers.deck import RECEIVERS, BenchError
from .logic import write
from .receiver import write_receiver
from .sources import KIT_RATES, SPEC, DatasheetError, ReceiverSources
from .text import GENERATOR


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheets", help="folder for the pages and plots")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of bltol_CORNER.lib")
    parser.add_argument("--results", default=ROOT / "build" / "char", help="folder of the make kit tables")
    parser.add_argument("--spec", default=SPEC, help="spec folder of a signoff run, beside its report.json")
    parser.add_argument("--kit-rates", default=KIT_RATES, help=f"results of python -m {kitrate.GENERATOR}")
    args = parser.parse_args(argv)
    try:
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise DatasheetError(f"no cell {', '.join(unknown)} in the library; it has {', '.join(CELLS)}")
        sources = ReceiverSources(args.lib, args.results, args.spec, args.kit_rates)
        for name in args.cells:
            for path in (write_receiver if name in RECEIVERS else write)(name, sources, args.out):
                print(path)
    except (DatasheetError, SetupError, BenchError, liberty.LibertyError, cells.UnknownCell) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
