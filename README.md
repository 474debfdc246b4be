# bltol

bltol is a small cell library for IHP SG13G2: 3.3 V tolerant input receivers for the 1.2 V core, and guard-ringed logic cells that sit beside them. Every NMOS group of a cell sits in a closed ptap1 ring on its bulk net and every PMOS group in a closed ntap1 ring in its n-well. The cells use the kit's CoreSite row (0.48 um by 3.78 um, Metal1 rails centred on the edges), so they abut sg13g2_stdcell cells in either flip.

The layouts are drawn by Python generators (gdstk) from one rule table, `bltol/rules.py`, which holds every dimension under the kit's rule names. The schematics in `cells/` are written as source, never derived from the layout.

Diffusion inside a cell is wide-spaced: the kit's Act_b plus a margin of 0.10 um, 0.31 um. Between a device and its tie ring the implant rules need more (pSD_c1 with pSD_j around a ptap1 ring, pSD_i with pSD_d1 inside an ntap1 ring, 0.33 um each), so the cells use 0.33 um there. A ring side keeps clear of what a kit neighbour may place near its own side, so the ptap1 ring sits 0.41 um in from the cell edge, where its pSD keeps pSD_b from the neighbour's PMOS implant.

## Cells

| cell | function | size (sites) | state |
|---|---|---|---|
| grtap_1 | substrate and well tie rings, no logic | 4 | drawn, signed off for DRC, abutment, LVS, LEF |
| grinv_2 | Y = !A, four fingers each side (NMOS 1.6 um, PMOS 2.24 um) | 10 | drawn, signed off for DRC, abutment, LVS, LEF, logic |

The receivers (rx3v_hv_1, rx3v_stk2_1, rx3v_stk3_1) and the second group of cells are listed in `signoff/pending` until they are built.

## Use

Two commands do all the set-up on a fresh machine and run everything:

    make          # every cell and view, then sign-off
    make test     # what CI runs: unit tests, the rule table, the ring rule, then sign-off

`make` creates a virtual environment in `.venv` from `requirements.txt` (gdstk, numpy and pytest from PyPI) on its first run. Other targets are `gds`, `views` (LEF and Verilog into `build/`), `update-views` (copies them to `lef/` and `verilog/`, which are committed), `rule-table`, `ringcheck`, `signoff` and `pending`. Each target prints how long it took (`stage NAME: N s`), and `.ci/run` prints the time of each of its stages and the total.

## Run times

`.ci/run` prints the time of each stage. One run on a clean clone of the commit that added the tie-cell ring check, with an empty HOME and pinned to two cores with `taskset -c 0,1` on this workplace's machine, took 1 min 58 s in all:

| stage | seconds |
|---|---|
| virtual environment | 13 |
| unit tests (pytest) | 60 |
| rule table, GDS, ring rule, views | 6 |
| `signoff run` (DRC, abutment, LVS, extraction, logic, three planted faults) | 39 |

The plan's budget for the whole CI run is 60 minutes on two cores.

## Tools the project needs

- `signoff`, the machine's sign-off command. `make signoff` runs `signoff run signoff/bltol.toml` whole. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- KLayout (with its Python module) for the ring rule, and Magic, Netgen and ngspice, which `signoff` runs.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with gdstk, numpy and pytest.

## Checks of our own

| check | run by | what it judges |
|---|---|---|
| rule table | `make rule-table`, `tests/test_rules.py` | every entry of `bltol/rules.py` is at least the kit deck's value, with the deck's own merge of its two rule files |
| ring rule | `make ringcheck`, `tests/test_guard_ring.py` | `rules/guard_ring.drc`: each device lies inside a closed tie ring of its own kind |
| cell tests | `tests/test_cells.py` | row template, grid, pins on the routing grid, ring metal clear of the rails, committed views up to date |

Planted faults are patches in `tests/faults/`, each a `[[fault]]` in `signoff/bltol.toml` that `signoff` applies to a copy of the project.

## Open items

`signoff/pending` lists every figure not yet met and every cell, bench, check and fault of the plan that is not built yet, each with its reason. Rows under `bltol` are judged by `signoff`; rows under `plan` are the project's own. `make pending` prints the list, and `make signoff` and CI print it after every run. No release is cut while it holds a row.

## Documents

- `doc/design_review.rst`: the design review as a table of failing cases, fixes and the test or pending row that covers each.
