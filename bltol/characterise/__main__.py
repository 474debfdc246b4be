import argparse
import dataclasses
import os
import pathlib
import sys
import time

from .. import cells as drawn
from ..configuration import CONFIG, KIT_CELLS, SetupError, cell_setup, corners
from ..sim import SimulationError
from . import core, liberty, measure
from .setup import KIT_INDEX_POINTS, configure, library_cells


def areas(names, undrawn_zero=False):
    """Cell areas from the layout generators; with undrawn_zero, a cell that has none gets 0."""
    found = {}
    for name in names:
        if undrawn_zero and name not in drawn.CELLS:
            found[name] = 0.0
            continue
        cell = drawn.build(name)
        found[name] = round(cell.width * cell.height, 6)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.characterise")
    parser.add_argument("cells", nargs="*", help="default: library.cells of the signoff configuration")
    parser.add_argument("--corners", nargs="*", help="default: every corner of the limits file")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="ngspice runs at once, one run folder each")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--results", default="build/char", help="folder for the tables of each cell and corner")
    parser.add_argument("--kit", action="store_true", help="characterise the kit's comparison cells, for the datasheets")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that gives levels, fixtures and spice.include")
    parser.add_argument("--netlists", help="other netlists than signoff extract's, as a path with {cell}; undrawn cells get area 0")
    parser.add_argument("--liberty", action="store_true", help="write bltol_CORNER.lib for the named cells alone")
    args = parser.parse_args(argv)
    try:
        known = corners()
        chosen = args.corners or list(known)
        for name in chosen:
            if name not in known:
                raise SetupError(f"no corner {name}; the limits file has {', '.join(known)}")
        names = args.cells or (list(KIT_CELLS) if args.kit else library_cells(args.config))
        setups = [configure(cell_setup(name), args.config) for name in names]
        if args.netlists:
            if "{cell}" not in args.netlists:
                raise SetupError(f"--netlists {args.netlists} holds no {{cell}}")
            setups = [dataclasses.replace(setup, netlist=args.netlists) for setup in setups]
    except (SetupError, drawn.UnknownCell) as error:
        print(f"bltol.characterise: {error}", file=sys.stderr)
        return 2

    workers = core.Workers(pathlib.Path(args.results) / "work", args.workers)
    started = time.monotonic()
    try:
        for corner_name in chosen:
            corner = known[corner_name]
            results = []
            for setup in setups:
                begin = time.monotonic()
                result = core.characterise(setup, corner, workers)
                core.save(result, args.results)
                results.append(result)
                print(f"characterise {setup.name} {corner.name}: {time.monotonic() - begin:.1f} s on {workers.count} workers")
                if setup.kit:
                    # the kit's own index points, where its Liberty needs no interpolation
                    beside = core.characterise(setup, corner, workers, KIT_INDEX_POINTS["slews_ns"], KIT_INDEX_POINTS["loads_pf"])
                    core.save(beside, args.results, ".kit_index")
            if not args.kit and (args.liberty or not args.cells):
                out = pathlib.Path(args.out) / f"bltol_{corner.name}.lib"
                out.parent.mkdir(parents=True, exist_ok=True)
                source = f"the netlists {args.netlists}" if args.netlists else "the netlists that signoff extract writes"
                found = areas([r["cell"] for r in results], undrawn_zero=bool(args.netlists))
                out.write_text(liberty.write(f"bltol_{corner.name}", corner, results, found, source))
                print(out)
    except (SetupError, SimulationError, core.CharacteriseError, measure.MeasureError) as error:
        print(f"bltol.characterise: {error}", file=sys.stderr)
        return 1
    finally:
        workers.close()
    print(f"characterise: {time.monotonic() - started:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
