import argparse
import pathlib
import sys

from ..configuration import SetupError
from ..sim import SimulationError
from ..stress import StressError
from . import benches, waves
from .deck import RECEIVERS, BenchError, Environment


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.receivers")
    parser.add_argument("bench", choices=sorted(benches.BENCHES))
    parser.add_argument("cell", choices=RECEIVERS)
    parser.add_argument("--wells", type=pathlib.Path, help="the folder of the cell's wells file, for a search's variant")
    args = parser.parse_args(argv)
    try:
        figures = benches.BENCHES[args.bench](Environment.from_signoff(args.cell, args.wells))
    except (BenchError, SimulationError, SetupError, StressError, waves.WaveError) as error:
        print(f"bltol.receivers {args.bench} {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
