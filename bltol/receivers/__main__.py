import argparse
import pathlib
import sys

from ..configuration import SetupError
from ..stress import StressError
from . import benches, waves
from .deck import RECEIVERS, run_bench


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.receivers")
    parser.add_argument("bench", choices=sorted(benches.BENCHES))
    parser.add_argument("cell", choices=RECEIVERS)
    parser.add_argument("--wells", type=pathlib.Path, help="the folder of the cell's wells file, for a search's variant")
    args = parser.parse_args(argv)
    return run_bench(f"bltol.receivers {args.bench}", benches.BENCHES[args.bench], args.cell, args.wells,
                     (SetupError, StressError, waves.WaveError))

if __name__ == "__main__":
    sys.exit(main())
