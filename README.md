# bltol

bltol is a small cell library for IHP SG13G2: 3.3 V tolerant input receivers for the 1.2 V core, and guard-ringed logic cells that sit beside them. Every NMOS group of a cell sits in a closed ptap1 ring on its bulk net and every PMOS group in a closed ntap1 ring in its n-well. The cells use the kit's CoreSite row (0.48 um by 3.78 um, Metal1 rails centred on the edges), so they abut sg13g2_stdcell cells in either flip.

The layouts are drawn by Python generators (gdstk) from one rule table, `bltol/rules.py`, which holds every dimension under the kit's rule names. The schematics in `cells/` are written as source, never derived from the layout.

Diffusion inside a cell is wide-spaced: the kit's Act_b plus a margin of 0.10 um, 0.31 um. Between a device and its tie ring the implant rules need more (pSD_c1 with pSD_j around a ptap1 ring, pSD_i with pSD_d1 inside an ntap1 ring, 0.33 um each), so the cells use 0.33 um there. A ring side keeps clear of what a kit neighbour may place near its own side, so the ptap1 ring sits 0.41 um in from the cell edge, where its pSD keeps pSD_b from the neighbour's PMOS implant.

## Cells

| cell | function | size (sites) | state |
|---|---|---|---|
| grtap_1 | substrate and well tie rings, no logic | 4 | drawn, signed off for DRC, abutment, LVS, LEF, Liberty (area and leakage) |
| grinv_2 | Y = !A, four fingers each side (NMOS 1.6 um, PMOS 2.24 um) | 10 | drawn, signed off for DRC, abutment, LVS, LEF, logic, Liberty and arcs at tt and ss |
| rx3v_hv_1 | Y = PAD, a cascoded sg13_hv stage on VDD (MPH 16 um, MPC 24 um, MNC 4 um, MNH 2 um) with 2.2 fF of MIM from P1 to N1, then an sg13_lv inverter (4 and 2 um) | 131 | drawn, signed off for DRC, abutment, LVS, LEF, logic, Liberty and arcs at tt and ss, and in the routed block; it meets its stress row and its rates but at ss -40 C, where its rate and both after-idle rows miss on the extracted netlist, and at ss 125 C, where the after-idle row misses 4 cycles (`signoff/pending`) |
| rx3v_stk2_1 | Y = PAD, two sg13_lv NMOS in series with their gates at VDD (MN2 on PAD, MN1, 6 um each), 2.2 fF of MIM from PAD to X, a PMOS restorer and two inverters | 43 | drawn, signed off for DRC, abutment, LVS, LEF, logic, Liberty and arcs at tt and ss, and in the routed block; it meets every rate row and loses no cycle after idle, cold or warm, with PAD driven from an ideal source; through a 50 ohm driver it fails the first cycle after a DC start with PAD low at ss -40 C; it overstresses MN2 by construction (`signoff/pending`) |
| rx3v_stk3_1 | Y = PAD, three sg13_lv NMOS in series in isolated p-wells, held by a divider hung from PAD with its MIM capacitors, PMOS gate selectors, a restorer and two inverters | 72, 18 rows | drawn, signed off for DRC, abutment, LVS, LEF, logic and Liberty at tt and ss, and in the routed block; it meets its rate, stress, after-idle and headroom rows on the extracted netlist, but loses 15 cycles after idle at ss -40 C, all with PAD starting high (`signoff/pending`); `arcs` differs on its rising edge because signoff simulates it without its wells' junctions (`signoff/pending`, a `tool:` row) |

The rows of every receiver are judged on its extracted netlist. `doc/receivers.md` gives the receivers' figures. The second group of cells is listed in `signoff/pending`.
Each drawn cell has a datasheet in `doc/datasheets/`.

### rx3v_stk2_1

MN2 (on PAD) and MN1 share one sg13_lv strip of six 2 um fingers, all gates on VDD, in a ptap1 ring that spans the row at the cell's left, as rx3v_hv_1's HV NMOS does. Each net of the strip's columns (PAD, N1, X) joins on its own Metal2, and PAD's label sits on the first PAD column. The strip keeps the project's wide spacing from every other diffusion, because PAD swings to 3.3 V against the ring. The two inverters share one pair of the row's usual rings, MN3 (ten 0.4 um fingers) under MP1 (one 0.6 um finger) and MN4 (eight 0.375 um fingers) under MP4 (three 0.665 um fingers). The restorer MPR (0.3 by 0.5 um) sits beside MP4 on the same gate bar, and its drain returns X to the first inverter's gate on Metal3. The feed-forward capacitor XCF, the kit's least MIM (1.15 by 1.15 um), lies over the stack: PAD's via stack from its first column lands on the Metal5 plate, and the TopMetal1 plate runs to a Metal5 island over X's last column. The cell is 43 sites wide.

The feed-forward capacitor and the larger MN4 are the choice of a schematic search (`make variants`, `doc/rival_variants.csv`, shown in `doc/receivers.md`): cold at ss, X settled only about 30 mV above the first inverter's trip point, and the rate was 272 MHz extracted against 1200. On its extracted netlist (the sign-off run named in `doc/receivers.md`) it now reaches 2585 MHz at tt, 1396 MHz at ss -40 C and 1614 MHz at ss 125 C. With VDD at 0 V the capacitor's step adds to MN2's drain-to-source voltage (3.352 V at ss -40 C), while every other device stays at or below 1.314 V, lower than before.

### rx3v_hv_1

The HV devices sit side by side, each group in its own ring across the row: MNH and MNC share one thick-oxide strip (1 um fingers) in a ptap1 ring at the left, and MPH and MPC share one strip (60 fingers of 0.665 um) in an ntap1 ring in their own n-well. The sg13_lv inverter takes the right end, with the row's usual rings, so that edge meets a kit cell as grinv_2 does. Thick oxide covers each HV strip by TGO.a at its ends and TGO.c past its gates, and the rings stay outside it, so the device-to-ring space is TGO.c plus TGO.b (0.61 um) across the gates and TGO.a plus TGO.b (0.54 um) at the ends.

The kit's deck makes nBuLay under every n-well that survives a shrink by 1.495 um. An n-well that reached down to the VSS side would make nBuLay of its own, and two such cells in neighbouring rows, offset sideways, left notches of 0.62 um in it against NBL.b (1.5 um) in the abutment check. The HV PMOS well therefore stops 2.985 um below the top of the VDD rail's well, so it never makes nBuLay alone and only joins the band that its row shares with the next. That sets the PMOS fingers at 0.665 um, and with the sg13_lv inverter's six fingers the cell is 131 sites.

XCX, the kit's least cap_cmim (1.15 by 1.15 um, 2.2 fF), joins the cascode nodes: its Metal5 plate lies over MPH on P1's via stack, and its TopMetal1 plate runs left to a Metal5 island over one of N1's columns, half of TM1.b (0.82 um) from every cell edge. Metal5 and TopMetal1 are obstructions in the LEF, and the routed block places the cell so that its TopMetal1 (x 2.5 to 12.16 um in the cell) lies between two of the PDN's stripes.

The cell's sizes and XCX are the choice of a schematic search (`make variants`, `doc/rival_variants.csv`, shown in `doc/receivers.md`). Before it the cell carried 10 fF on XB and reached 1043 MHz at tt extracted. A fast HV stage couples each PAD edge into XB through its gate-drain capacitance; the cascodes take that coupling on P1 and N1, and XCX makes each node's early swing offset the other's kick. On its extracted netlist (the sign-off run named in `doc/receivers.md`) it reaches 1804 MHz at tt, 1260 MHz at tt 125 C and 894 MHz at ss 125 C, but 669 MHz at ss -40 C against 800, and its worst pair is 1.316 V (MP1, gate to source, tt 125 C, on the first falling edge from a DC start with PAD high), 4 mV inside the limit, with PAD edges of 20% of the target period (0-100%) or slower. Faster edges fail: at the 50 ps input transition of the timing tables, MP1's gate-source exceeds 1.32 V at tt. One falling edge from a DC start with PAD high and VDD on, from an ideal source through the pad-side fixture, gave 1.336 V at 25 C and 1.343 V at 125 C with an 83 ps edge (0-100%, the 50 ps transition) against 1.306 and 1.316 V with 167 ps, in runs of the extracted netlist made while this was written. The planted fault that shorts the cascodes (`rx3v_hv_1_no_cascode`) puts 1.344 V on the stress row, 24 mV past the limit. Vias that reach a rail sit off the rail's middle (`bltol.layout.rail_drop`), because the mirrored cell in the next row shares the rail.

### rx3v_stk3_1

A split divider hangs from PAD: two diode-connected PMOS (0.7 by 1 um) from PAD to T5, one strong one (2 by 0.13 um) from T5 to T4 and four weaker ones (0.26 by 1 um) below, each in its own n-well on its source. The upper pair is the stronger so that T4 keeps its share when, cold and with VDD at 0 V, the lower four and the wells draw more than it gives after PAD rises, and the whole is stiff enough that T4 and T2 return to their shares within a hold after toggling (design review, row 64). MIM capacitors across the divider devices carry PAD's edges: 300 fF each, except C5 (T5 to T4), which is 700 fF so that T4 takes on an edge the share of PAD that the divider gives it at DC, and two of 30 fF across the top pair. PMOS selectors set the stack's gates (G2 is max(VDD, T2), M is max(G2, T4), G3 is max(M, T5)); MPU, which lifts G3 from T5, is 0.18 um long so that it leaks little back into T5 when hot, and 25 fF from PAD to G3 and 12.5 fF from T3 to G2 lift the gates on the first edges with VDD at 0 V. The three stack NMOS are 6 um, each in an isolated p-well on its source in the kit's isolbox form (nBuLay inside an NWell ring 1.05 um wide, 7.245 by 6.38 um outside). The rings of MN3 and MN2 sit on G3 and G2; MN1's ring is X, its own well, so that X carries no junction to VDD (design review, row 43).

The cell is 72 sites wide and 18 rows tall, with a Metal1 rail on every row edge (VSS on the even ones) so that the block's follow-pins meet it as they meet any row. The ten capacitors lie in one column (1522 um2 of MIM) over the devices, their TopMetal1 within 31.7 um, so that the routed block places the cell between two TopMetal1 stripes and its power grid stays whole. The devices sit in bands between the rails, 2.1 um clear of either side, each group in a closed tie ring: the output stage in the bottom row's usual rings, each stack device in a ptap1 ring inside its isolbox, each divider device and each selector group in an ntap1 ring in its own n-well. Every net joins on its own vertical Metal4 trunk, which each device reaches on a Metal3 track of its band; the divider's taps never leave the cell, and the LEF has PAD, Y, VDD and VSS as its only pins. Short ptap1 ties under each inner VSS rail at both sides keep a narrow kit neighbour's tie implant above pSD.k.

Magic extracts no junction of an isolated p-well, and signoff's schematic reader has no isolbox, so the schematic and the extracted netlist hold none. `spice/rx3v_stk3_1_wells.sp` holds the three isolboxes at their drawn outlines, and `bltol.sim` adds them inside the cell's subcircuit of every deck that the benches and the characteriser run (design review, row 40). Two of the kit's isolbox diodes that stand only for capacitance stop ngspice on pad edges with VDD at 0 V, so the decks use `isolbox_lc`, a copy with those two as linear capacitors at their zero-bias values (row 41); on the stress runs where the kit's own model converges, the copy moves the worst pair by -4.6 to +27.5 mV, and on the rate bench the kit's model changes the rate by -2.5% at tt, +9.9% at ss -40 C (1137 MHz against 1035) and -4.2% at ss 125 C (`doc/receivers.md`, from the sign-off run that it names; design review, row 61).

On its extracted netlist (the sign-off run named in `doc/receivers.md`), with PAD edges of 20% of the target period or slower, its worst pair is 1.312 V (MN3, drain to source, ss and -40 C with VDD at 0 V, 0.94 us into PAD held high after toggling that began low, which the stress runs end with), inside 1.32 V at every corner and temperature. It reaches 2197 MHz at tt, 1281 MHz at ss and 125 C and 1035 MHz at ss and -40 C against 1500 and 1000, misses no cycle after idle at tt at 25 C and -40 C and at ss 125 C, keeps X 404 mV or more above the first inverter's trip point, and draws 0.68 uA from PAD at 3.3 V at tt. Its distortion at 500 MHz is +35.0% at tt and +37.1% at ss, a stretch row. At ss and -40 C it misses 15 cycles after idle, 3 from a DC start with PAD high and 4 after each of 1, 10 and 100 us held high, because Y reaches the high rail only from a later cycle (design review, row 58). The planted fault that removes MN3 and joins PAD to MN2's drain (`stk3_top_device_removed`) puts 2.277 to 2.337 V on the stress row, 0.95 V or more past the limit, and the one that opens a side of MN3's isolation ring is caught by the ring rule (`stk3_isolation_ring_open`) and by `signoff`'s LVS, which finds the opened well's net fed through the substrate (`stk3_isolation_ring_open_lvs`, design review, row 47).

The chain was sized on its schematic with an estimate of each capacitor's plate parasitics and of the wiring on every inner node, and with 5 fF more on T4 and on T2. `make chains` runs every chain tried through the stress, rate and current benches on the drawn cell's schematic, with the drawn cell's wells file or a chain's own copy of it, and writes `doc/stk3_chains.csv`, which `doc/receivers.md` shows. The committed table comes from `make chains` on the tree of commit 60d5d39, on six cores in 581 s, and its header names that run. A chain that changes the isolated wells edits a copy of `spice/rx3v_stk3_1_wells.sp`, which the benches take with `--wells` (`-D stk3_wells=FOLDER`), because every deck gets the drawn cell's wells and a schematic that holds its own is refused (design review, row 60).

## Use

Two commands do all the set-up on a fresh machine and run everything:

    make          # every cell and view, Liberty, datasheets, the routed block, then sign-off
    make test     # what CI runs: unit tests, the rule table, the ring rule, Liberty, the routed block, then sign-off

`make` creates a virtual environment in `.venv` from `requirements.txt` (gdstk, numpy, matplotlib and pytest from PyPI) on its first run. Other targets are:

| target | what it makes |
|---|---|
| `gds` | the layouts, in `build/gds/` |
| `views` | LEF and Verilog into `build/`; the Verilog `specify` delays are read from the committed `lib/bltol_tt.lib` |
| `extract` | the netlists that `signoff extract` writes for our cells and for sg13g2_inv_1 and sg13g2_buf_1, in `build/extracted/` |
| `lib` | Liberty at every corner of the limits file, into `build/lib/` |
| `kit` | the same characterisation of sg13g2_inv_1 and sg13g2_buf_1, for the datasheets |
| `datasheets` | `doc/datasheets/CELL.md` and its delay plot |
| `block` | the routed block, in `build/block/` |
| `receivers` | `doc/receivers.md`, from the last sign-off run's receiver benches, `doc/stk3_chains.csv` and its own DC sweeps |
| `chains` | `doc/stk3_chains.csv`: every chain of rx3v_stk3_1 tried, each through the stress, rate and current benches on its schematic (`python -m bltol.receivers.chains`, 581 s on six cores, outside CI) |
| `variants` | `doc/rival_variants.csv`: every variant of rx3v_hv_1 and rx3v_stk2_1 tried, each through the rate and stress benches on its schematic (`python -m bltol.receivers.variants`, about 10 minutes on eight cores, outside CI) |
| `update-views` | copies LEF and Liberty to `lef/` and `lib/`, then writes Verilog from the new Liberty into `verilog/` |
| `rule-table`, `ringcheck`, `signoff`, `pending` | the own checks, the sign-off and the list of open items |

Each target prints how long it took (`stage NAME: N s`), and `.ci/run` prints the time of each of its stages and the total.
`python -m bltol.budget LOG build/signoff/bltol --commit SHA` reads the output of one `.ci/run` and its sign-off folder, and prints in Markdown where the two-core time went, by stage, bench run and cell, with a projection for the ten-cell library.
`WORKERS` sets how many ngspice runs go at once (default `nproc`).

## Characterisation

`bltol/characterise/` writes Liberty from our own ngspice runs on the netlists that `signoff extract` writes, which are also the ones that `signoff` simulates again.
Each grid point is one deck, run by one ngspice thread in the run folder of one worker (`build/char/work/wN`), and the tables of each cell and corner are kept in `build/char/CORNER/CELL.json`.

| item | definition |
|---|---|
| corners | those of `signoff/bltol.limits.toml`: tt at 1.2 V and 25 C, ss at 1.08 V and 125 C |
| grid | input slew 0.01, 0.05, 0.2, 0.8 and 2.5 ns by output load 0.001, 0.005, 0.01, 0.05 and 0.3 pF times the cell's drive (0.002 to 0.6 pF for grinv_2), the plan's five by five, all in `bltol/characterise/setup.py` |
| input edge | a straight ramp whose 20-80% time is the slew, as in the kit's Liberty |
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the output swing |
| pin capacitance | charge delivered by the input source over one edge, over the swing, at 0.05 ns and the lightest load, for each edge; for a receiver this includes the pad-side fixture, as signoff measures it |
| leakage | power from every source (VDD and each input held at its level, through the pad-side fixture for a receiver, as signoff counts it) at the DC operating point of each input state; for rx3v_stk3_1 with PAD high that is mostly its divider's current from PAD |
| internal energy | the mean of the charge from VDD and the charge into VSS over one edge, times VDD, less the load's C V^2/2 and the leakage over the same time |
| history | each entry is the slowest of the input's histories: the run from the DC state with the input low (the rising input edge after the DC state, the falling one after the settling window), and for each output edge the slowest of 2, 5, 10, 20, 50, 100, 200, 500 and 1000 ns at the other level and the DC state, found by a scan at the datasheet point and added where it is slower there by more than 0.5%; the scan's fastest goes to the datasheets for hold checks |

A receiver's PAD swings from 0 V to the corner's `vpad` (3.3 V), and its decks carry the pad-side fixture. Both come from the receiver's `levels` and `fixture` keys and from `[spice] include` in `signoff/bltol.toml`, which `signoff` reads for its own simulations. PAD's delay point and slew points are shares of its own swing, and its Liberty pin names an `input_voltage` group of 0 V to 3.3 V. `make` writes the fixture's diode models, the kit's dantenna with its transit time set to 0, into `build/spice/dantenna_tt0.lib` (`python -m bltol.sim.diodes`).

Magic writes one instance a finger. Before simulating, the characteriser and the receiver benches write the fingers of one device as one instance (`bltol.sim.netlist.merge_parallel`): fingers of one model on the same four nets, in either orientation of drain and source, with the same `w` and `l`, become one instance with `m` set to their count and the mean of their junction areas and perimeters (`as`, `ad`, `ps`, `pd`). The kit's MOS subcircuits hand `m` to the model as `mult`, and the junction charges and currents are sums of area and perimeter terms, so the circuit is the same while ngspice evaluates one device where Magic wrote many (rx3v_hv_1 drops from 18 instances to 6, rx3v_stk2_1 to 7, as many as their schematics). Against the whole extracted netlist, the two stress runs of rx3v_hv_1 with VDD on at tt and 125 C gave the same worst pair within 0.2 mV (1.29701 V merged, 1.29685 V whole) and Y, XB, P1, N1, PAD and the ESD bus within 4.6 mV (at Y, where a 20 ps edge is compared across two time grids). Against the earlier merge, which joined only identical instances, the stress bench gave the same worst pair to 0.01 mV (1.29701 V, rx3v_hv_1 at tt and 125 C), the rate bench the same bisection step (rx3v_hv_1 at tt, 1043.4 MHz; rx3v_stk2_1 at ss and -40 C, 272.2 MHz), Liberty at tt and ss agreed within 0.01% at every entry, and the planted no-cascode fault moved from 1.3303 V to 1.3318 V. `tests/test_merge.py` compares a merged inverter with the whole one by an operating point and by its output edge, which a junction sum off by a factor of 2 fails.

The characteriser and the receiver benches share one simulation layer, `bltol/sim/`. It runs ngspice with the kit's OSDI models and fails on any error line of the log (`runner`), merges the fingers and reads a cell's ports (`netlist`), reads wrdata tables, printed values (`readers`) and raw files (`raw`), and writes the diode copy (`diodes`). Neither package imports the other. The corners and cell setups that both read from the limits file and the signoff configuration are in `bltol/configuration.py`.

A receiver's inner nodes settle over nanoseconds to microseconds after an edge, so its delay depends on how long PAD rested before it: rx3v_stk3_1 falls slowest 5 ns (tt) to 10 ns (ss) after PAD rose and fastest from the DC state, rx3v_hv_1 slowest from the DC state. The Liberty therefore holds, at each entry, the slowest history that the scan finds, and each receiver's datasheet gives the fastest, with its distance from the Liberty. A long hold runs with a step of a 400th of the hold, and a source on a node of its own puts breakpoints at the fine step from the judged edge on, so that ngspice steps there as on a short run (at 50 ps and 10 fF, rx3v_stk3_1's falling edge 10 ns after PAD rose came out 375.34 ps with the breakpoints, 375.27 ps at the fine step throughout and 375.09 ps without them, at tt in three runs of that deck, on the cell before its divider was resized, made while this was written). `python -m bltol.history` is a bench of its own that drives each receiver at the datasheet point after the holds 2, 5, 20, 100 and 1000 ns and from the DC state, and the sign-off rows `RECEIVER_rise_history` and `RECEIVER_fall_history` (`signoff/bltol.toml`) judge the slowest of these against the Liberty within 5% either way.

Each edge must settle within 1% of the swing before the next one starts. A point that does not is run again with twice the settling time, at most three times, and then fails.
Liberty keeps the kit's units and thresholds (ns, pF, pW, 50% delay, 20-80% slew), and its `area` is the drawn cell's.
The Verilog `specify` delays are the typical Liberty's at slew 0.05 ns and load 0.01 pF, the point that the datasheets state.

## Routed block

`flow/` holds an OpenROAD-flow-scripts configuration on the kit's ihp-sg13g2 platform, with our LEF, GDS and Liberty added. The block (`flow/bltol_block.v`) has eight lanes of grinv_2, sg13g2_inv_1, sg13g2_nand2_1, grinv_2, sg13g2_buf_1 and grinv_2, between 16 inputs and 16 outputs, with a virtual clock of 5 ns on its ports. grtap_1 joins it as the block's tap cell, placed by `flow/tapcell.tcl` in a checkerboard every 40 um.

| setting | value | why |
|---|---|---|
| die, core | 180 by 180 um, 130 by 130 um from (25, 25) | the power ring needs a core of 100 um or more, and the core then holds four TopMetal1 stripes (75.6 um pitch for each supply) |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/make_tracks.tcl`) | the platform's Metal3 pitch of 0.48 um misses the cells' 0.42 um pin grid |
| global routing | layer adjustment 0.3 (`flow/fastroute.tcl`) | |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only | the kit's decap cells break M1.b beside the rails |
| seed, cores | `OR_SEED = 1`, `NUM_CORES` from `WORKERS` | |

The receivers are placed fixed by `flow/tapcell.tcl` before the taps, so that the taps keep off them. rx3v_hv_1 sits in the third row, where its TopMetal1 plate keeps TM1.b from the PDN's TopMetal1 stripes, and drives the output `pad_y` from the input `pad`. rx3v_stk2_1 drives `pad2_y` from `pad2` in the fifth row. rx3v_stk3_1 drives `pad3_y` from `pad3`; it takes rows 9 to 26 at x 40.32 um, where its TopMetal1 lies between the stripes at 39.04 and 76.84 um, TM1.b clear of both, so the power grid needs no cut.

Timing-driven global placement runs the resizer's `remove_buffers`, which deletes every instance whose Liberty function is a buffer. It removed all eight sg13g2_buf_1 of the lanes, and it takes the receivers (Y = PAD) for buffers too, so it removed rx3v_stk2_1 while the placer could move it. `flow/keep.tcl`, which the flow runs as `POST_PDN_TCL`, marks every such instance dont_touch, and the resizer leaves those alone. It runs after the PDN, because the PDN's global connection skips a dont_touch instance and would leave its VDD and VSS pins on no net (design review, row 26). The flow's log shows `bltol: dont_touch on 11 buffers` and `Removed 0 buffers`. The flow buffers no port next to a dont_touch instance, so the lane buffers and the receivers drive z, pad_y, pad2_y and pad3_y themselves.

`make block` first runs `python -m bltol.block views`, which stops with a message naming the file when a bltol cell of the block lacks its LEF, GDS or Liberty, or when a row cell of the library is missing from the block. It then runs the flow from a clean `build/block/` (the flow does not track our views as dependencies), and last two checks of its results. `python -m bltol.block stripes` fails unless some bltol cell lies under a TopMetal1 stripe. `python -m bltol.block final` reads the final netlist (`6_final.v`) and fails, naming what is missing, unless it holds every row cell, every cell of the lanes, the tap cell and every instance of the source netlist under its own name and master. A count by kind would not do, because the port buffers are sg13g2_buf_1 as well: the final netlist held 35 of them when all eight lane buffers had been removed. A missing file, a file without a module or a generate loop that the check cannot unroll fails too. `signoff`'s `routed` check judges the final GDS with the kit's DRC and LVS. The flow's own `make lvs` is not used, because it fails as installed.

## Budget

CI must end within 60 minutes on a machine with two cores. `.ci/run` prints the time of each stage and the characteriser the time of each cell at each corner, and every bench that sign-off runs writes the points and ngspice seconds of each of its runs to `runs.txt` in its run folder, the tie cell's leakage run included. `python -m bltol.budget LOG build/signoff/bltol --commit SHA` reads these from one CI run, with sign-off's `report.json`, and writes the tables below.

The chain search (`make chains`, 581 s on six cores), the search of the two rivals' variants (`make variants`, about 10 minutes on eight cores), the kit's LevelDown through the overstress checker (four runs, about a second), the start-up windows and the isolated wells' rate comparison (in `make receivers`) run outside CI and add no bench to sign-off.

The tables come from one run of `.ci/run` on a clean clone of commit e62d56e with the shared folder beside it and an empty HOME, pinned to two cores with `taskset -c 0,1` on this workplace's eight-core machine, while the other six cores ran `signoff sim` of the stress benches. It took 13 min 27 s and ended SIGNOFF OPEN, with every failing item on `signoff/pending` and all nine planted faults caught.

Where the time of one two-core CI run of commit e62d56e goes; sign-off's verdict was OPEN.

| stage | seconds |
|---|---|
| venv | 12 |
| make gds | 0 |
| make extract | 2 |
| pytest | 84 |
| make rule-table | 0 |
| make gds | 1 |
| make ringcheck | 6 |
| make views | 1 |
| make extract | 1 |
| make lib | 242 |
| make block | 41 |
| make signoff | 416 |
| make itself and the diode models | 1 |
| make test (ci total) | 795 |
| **CI, every ci stage** | **807** |

Bench work by kind in one two-core CI run of commit e62d56e, summed over cells and corners.

| kind | runs | points | ngspice s | share |
|---|---|---|---|---|
| rate step | 198 | 386831 | 98 | 16.4% |
| distortion | 18 | 45978 | 11 | 1.9% |
| stress DC state | 72 | 0 | 11 | 1.8% |
| stress first edge and holds | 72 | 352378 | 72 | 11.9% |
| stress toggling | 36 | 145835 | 32 | 5.4% |
| idle DC starts and holds | 24 | 134398 | 29 | 4.8% |
| idle after toggling | 12 | 1074568 | 242 | 40.2% |
| headroom | 4 | 0 | 1 | 0.1% |
| PAD current | 4 | 0 | 1 | 0.1% |
| delay after a hold | 72 | 66476 | 20 | 3.3% |
| tie cell leakage | 2 | 0 | 0 | 0.0% |
| fault re-runs | 122 | 339359 | 84 | 14.0% |

| cell | bench | runs | points | ngspice s | share |
|---|---|---|---|---|---|
| grtap_1 | tap | 2 | 0 | 0 | 0.0% |
| grtap_1 | fault re-runs | 2 | 0 | 0 | 0.0% |
| rx3v_hv_1 | rate | 72 | 167805 | 28 | 4.7% |
| rx3v_hv_1 | stress | 60 | 194130 | 28 | 4.6% |
| rx3v_hv_1 | idle | 12 | 357557 | 44 | 7.4% |
| rx3v_hv_1 | history | 24 | 22824 | 5 | 0.8% |
| rx3v_hv_1 | fault re-runs | 60 | 185892 | 25 | 4.1% |
| rx3v_stk2_1 | rate | 72 | 139511 | 26 | 4.3% |
| rx3v_stk2_1 | stress | 60 | 152204 | 25 | 4.1% |
| rx3v_stk2_1 | idle | 12 | 452406 | 69 | 11.5% |
| rx3v_stk2_1 | history | 24 | 22011 | 5 | 0.8% |
| rx3v_stk3_1 | rate | 72 | 125493 | 56 | 9.3% |
| rx3v_stk3_1 | stress | 60 | 151879 | 63 | 10.4% |
| rx3v_stk3_1 | idle | 12 | 399003 | 157 | 26.1% |
| rx3v_stk3_1 | headroom | 4 | 0 | 1 | 0.1% |
| rx3v_stk3_1 | current | 4 | 0 | 1 | 0.1% |
| rx3v_stk3_1 | history | 24 | 21641 | 10 | 1.6% |
| rx3v_stk3_1 | fault re-runs | 60 | 153467 | 59 | 9.9% |

Sign-off runs benches side by side, so on two cores their wall time is about half the ngspice seconds.

Cost of each cell in seconds of the two-core wall clock, in one two-core CI run of commit e62d56e.

| cell | characterise | sign-off's own checks | benches | fault re-runs |
|---|---|---|---|---|
| grtap_1 | 0 | 17 | 0 | 0 |
| grinv_2 | 12 | 17 | 0 | 0 |
| rx3v_hv_1 | 39 | 17 | 53 | 12 |
| rx3v_stk2_1 | 43 | 17 | 62 | 0 |
| rx3v_stk3_1 | 147 | 17 | 143 | 30 |

Characterisation is both corners on 2 workers. Sign-off's own checks are its core-seconds less the benches' ngspice seconds, 231 s on 2 cores, split evenly over the 5 drawn cells, with abutment's share (25% of the checks' times) over the 15 pairs of them. Benches and fault re-runs are ngspice seconds divided by 2. Costed this way, today's run comes to 807 s against the 807 s it took.

Projection of the ten-cell library on two cores, from one two-core CI run of commit e62d56e.

| part | basis | characterise | own checks | benches and faults | seconds |
|---|---|---|---|---|---|
| grtap_1 | measured | 0 | 17 | 0 | 18 |
| grinv_2 | measured | 12 | 17 | 0 | 30 |
| rx3v_hv_1 | measured | 39 | 17 | 65 | 122 |
| rx3v_stk2_1 | measured | 43 | 17 | 62 | 122 |
| rx3v_stk3_1 | measured | 147 | 17 | 173 | 338 |
| rx3v_hv_4 | as rx3v_hv_1 without its faults, times 1.2 | 47 | 17 | 63 | 128 |
| rx3v_stk2_4 | as rx3v_stk2_1 without its faults, times 1.2 | 51 | 17 | 75 | 143 |
| rx3v_stk3_4 | as rx3v_stk3_1 without its faults, times 1.2 | 177 | 17 | 172 | 366 |
| grbuf_4 | as grinv_2 without its faults, times 2 | 25 | 17 | 0 | 42 |
| grnand2_1 | as grinv_2 without its faults, times 2 | 25 | 17 | 0 | 42 |
| abutment | 55 pairs of cells, as today's 15 |  |  |  | 106 |
| venv | the log |  |  |  | 12 |
| pytest | the log, times 1.5 |  |  |  | 126 |
| rule table | the log |  |  |  | 0 |
| ring rule, GDS, views and extraction | the log, times 2 |  |  |  | 22 |
| Liberty outside the characteriser | the log |  |  |  | 0 |
| routed block | the log, times 1.5 |  |  |  | 62 |
| make itself and the diode models | the log |  |  |  | 1 |
| **total** | 51% of 55 min (3300 s), 47% of 60 min (3600 s) |  |  |  | **1679** |

The merged extracted netlists of rx3v_hv_1, rx3v_stk2_1, rx3v_stk3_1 hold 1.00 times the MOS instances of their schematics.

The characteriser's hold scan and the runs after each edge's slowest history (*Characterisation*) took `make lib` from 100 s in the run of commit 6d25784 to 242 s in this one, although the benches' ngspice seconds show this machine about a fifth faster (the rate steps took 98 s against 123 s): rx3v_stk3_1 from 51 s to 147 s, with three runs at a point of the light loads, rx3v_hv_1 from 18 s to 39 s and rx3v_stk2_1 from 20 s to 43 s with two. The history benches add 72 runs and 20 ngspice seconds, about 10 s of the wall clock. The projection of the ten-cell library rises to 1679 s on this machine; scaled by the 2.58 of the slowest machine measured it is 4332 s, over both the 50 minutes that the plan holds the ten cells to there and the 60 minutes of CI, so the benches and the characteriser's step must change shape before the 4x receivers are drawn (*bltol architecture*, Budgets). Most of the characteriser's time goes to the grid's fastest slew on its heaviest load, whose fine step (a 40th of the 17 ps ramp) lasts the whole settling window of up to 18.5 ns.

The 10 us of PAD held at the other level that every stress run now ends with added 9809 points (2.8%) and about 1 ngspice second to the stress runs' first edges and holds in the two-core CI run of commit 7269e76, which took 847 s (`make lib` 261 s, `make signoff` 411 s) and projects the ten-cell library at 1731 s.


The after-idle rows at -40 C, new in the specification, run the idle bench at tt and ss at -40 C beside its runs at each corner's own temperature. In the run of commit 6d25784 they added 18 runs, 599941 points and 154 ngspice seconds, about 77 s of the two-core wall clock, as much again as the warm idle runs (144 ngspice seconds), and the spec rows took 379 s against 318 s in the run of commit 3ecbc1b. The second planted fault on rx3v_stk3_1's opened isolation ring re-runs only `make gds` and its LVS, and the nine faults took 101 s. The tie cell's leakage run is timed now, at 0.16 s a corner. Characterisation (100 s), the routed block (49 s) and pytest (86 s) are as before within the spread between runs. The projection of the ten-cell library is 1500 s on this machine, against 1283 s from commit 4fc7e8a; scaled by the 2.58 of the slowest machine measured (below) it is 3870 s, over the 50 minutes that the plan holds the ten cells to there, so the benches change shape before the 4x receivers are drawn (*bltol architecture*, Budgets).

The machine that ran commit 4fc7e8a (10 min 39 s) was faster than the one that ran commit 967a815 (25 min 45 s), so the seconds of those two runs are not comparable. rx3v_stk3_1's netlist and benches did not change between them, and its benches and faults kept the same points but took 288 ngspice seconds against 743 there, 2.58 times fewer, and the whole run was 2.42 times shorter. The redrawn rivals' benches keep from 1.5% fewer to 8.5% more points than before (rx3v_hv_1's rate runs 167805 against 170293, rx3v_stk2_1's stress runs 152204 against 140319). Scaled by 2.58 the ten-cell projection is 3310 s, just over 55 minutes, and scaled by 2.42 it is 3105 s; on the earlier machine the projection therefore sits at the 55-minute line, and the benches change shape before the next cells are drawn (*bltol architecture*, Budgets).

Drawn and extracted, rx3v_stk3_1 costs about as its schematic was projected to: its benches and fault re-runs took 371 s of the two-core wall clock in the run of commit 967a815 against the 464 s that the projection of commit 1b2e1aa allowed, its characterisation 121 s against 52 s, and the routed block that now holds it 93 s. The fixed parts grew with a fifth drawn cell (pytest 176 s, sign-off's own checks 637 s on two cores). The projection of the ten-cell library rises from 2948 s to 3142 s, 95% of 55 minutes, so the benches keep their present shape; the margin that is left is about three minutes.

A first two-core run of commit e0e286b took 28 min 3 s, of which the routed block took 314 s: every shape of rx3v_stk3_1's PAD net was in its LEF pin, and the router's pin access searched its trunk and MIM plates for about two minutes in each routing stage (design review, row 49). With the pin held to the shapes on its label the block took 93 s; that run projected 3311 s, this one 3142 s.

The projection costs the cells that are not drawn yet from the measured ones, by the factors that its basis column names (constants in `bltol/budget.py`, each with its reason). rx3v_stk3_4 is costed from the drawn rx3v_stk3_1, whose merged extracted netlist holds as many MOS instances as its schematic.

### Where the time went, and the cuts

The same CI run of commit 0e736d1, before the cuts, pinned the same way, took 47 min 29 s, of which `signoff run` took 2364 s and its spec rows 1957 s. Its receiver benches spent 4326 ngspice seconds, 1649 of them in the idle benches' 2 us of toggling, 1153 in the stress runs and 768 in the rate bisections. Four changes cut that work. None drops a row, corner, temperature or run state, and no verdict of any row changed.

| change | runs and points | compared on the same runs |
|---|---|---|
| The judged stretches are no longer held at a hundredth of the period by breakpoints of an unconnected source. ngspice cuts its order to one and its step to a tenth of the interval at every breakpoint, so they tripled the points. The step is now at most a tenth of the period, or a fiftieth of the longest hold in the run, and ngspice's truncation-error control sets it on every edge. | rx3v_hv_1's 24-cycle stress run at 500 MHz, tt: 12895 points before, 5414 after | On four stress runs of rx3v_hv_1 at tt the worst pair moved by at most 0.2 mV. Over the whole sign-off run every rate is the same but rx3v_stk2_1's at ss and 125 C, one bisection step higher (1804 to 1820 MHz), and every worst pair is within 0.7 mV. The schematic rate runs of rx3v_stk2_1 that `make receivers` makes moved by two to four steps (3342 to 3229 MHz at tt); the same run with the step held at a hundredth of the period, without breakpoints, also gave 3229 MHz, so the breakpoints had biased it. |
| The holds of the stress and idle benches follow toggling in one run for each level (design review, row 29). A hold that began at the DC operating point left the circuit where it was, so the 1, 10 and 100 us runs repeated the first edge from a DC start. | stress: 24 runs a corner and temperature before, 10 after; idle: 8 runs before, 3 after | Worst pairs and verdicts as in the row above. The idle counts of rx3v_hv_1 rose from 49 to 53 (tt) and 61 to 68 (ss), because the high chain adds a DC start with PAD high; rx3v_stk2_1 stays at 0 and rx3v_stk3_1 at 4 and 31. |
| Fingers of one device merge into one instance whatever their junction sizes and orientation (see *Characterisation*). | rx3v_hv_1: 18 instances before, 6 after | Worst pair and rates unchanged; the planted no-cascode fault moved from 1.3303 V to 1.3318 V, so it is caught by 12 mV. |
| The idle bench's 2 us run uses ngspice's own tolerances (reltol 1e-3, chgtol 1e-14) instead of the project's (reltol 1e-4, chgtol 1e-16). | rx3v_hv_1 at tt: 403925 points for the first 2.1 us before, about a fifth after | The cycles missed after 2 us of toggling were the same in all six cases (8 for rx3v_hv_1, 0 for the others). The same tolerances over the holds gave 2 missed cycles instead of 7 for rx3v_stk3_1 at ss after 100 us held low, so the holds keep the project's tolerances (design review, row 30). chgtol 1e-14 on the stress and rate benches lowered the planted no-cascode fault's worst pair from 1.3303 V to 1.3273 V, under its 10 mV margin, and moved five rates by one step, so those benches keep 1e-16. |

These comparisons are `signoff sim` runs of the benches made while the changes were written, against the sign-off run of commit 0e736d1 above; the whole-run figures are that run's and the one above, row by row. ngspice's step limits and breakpoints are the only numerical settings that changed besides the tolerances in the last row.

## Tools the project needs

- `signoff`, the machine's sign-off command. `make signoff` runs `signoff run signoff/bltol.toml` whole. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- KLayout (with its Python module) for the ring rule, and Magic, Netgen and ngspice, which `signoff` runs.
- `signoff` knows no isolbox, so it neither compares nor extracts the isolated wells' junctions of rx3v_stk3_1. Its LVS and extraction see the wells as Magic does (the nBuLay area), the project's benches and characteriser add the junctions from `spice/rx3v_stk3_1_wells.sp`, and its own re-simulation of the Liberty runs without them, so the `arcs` items of rx3v_stk3_1's rising edge stay on `signoff/pending` with a `tool:` reason and `tests/test_characterise_receivers.py` stands in for them. Both ways of giving `signoff` the wells were tried in copies of the project. With the isolboxes in the CDL, `signoff extract` asks for the project's own netlist, and with that netlist named as the cell's `extracted`, `arcs` and `pex` pass with the wells but `lvs` refuses the schematic's isolbox. With the isolboxes in the named netlist alone, `lvs` passes and `pex` and `arcs` refuse the netlist as no extraction of the cell. The pending row quotes `signoff`'s words for each.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with gdstk, numpy, matplotlib and pytest, at the versions in `requirements.txt`. The datasheet's delay plot is drawn with matplotlib, a PyPI package made for plotting.

## Checks of our own

| check | run by | what it judges |
|---|---|---|
| rule table | `make rule-table`, `tests/test_rules.py` | every entry of `bltol/rules.py` is at least the kit deck's value, with the deck's own merge of its two rule files |
| ring rule | `make ringcheck`, `tests/test_guard_ring.py` | `rules/guard_ring.drc`: each device lies inside a closed tie ring of its own kind, and each NMOS over nBuLay inside the hole of a closed NWell ring whose whole hole lies on the nBuLay (an isolation ring, which Magic's extraction does not see) |
| cell tests | `tests/test_cells.py`, `tests/test_hv_layout.py`, `tests/test_stk2_layout.py`, `tests/test_stk3_layout.py` | row template (a rail on every row edge of a taller cell), grid, pins on the routing grid, ring metal clear of the rails, committed views up to date, the LEF's antenna figures against the drawn gate area of grinv_2; for rx3v_stk3_1 its only pins, its isolboxes against `spice/rx3v_stk3_1_wells.sp`, every capacitor of the schematic at its drawn size and its TopMetal1 within the block's stripe gap; for rx3v_hv_1 the drawn widths against the schematic, the thick-oxide enclosures, the n-well height against the kit's nBuLay shrink (read from the kit's deck), the MIM and TopMetal1 enclosures and spaces, and no via on a rail's middle; for rx3v_stk2_1 the drawn widths and the restorer's length against the schematic, and the PAD strip's wide spacing from every other diffusion |
| simulation layer | `tests/test_sim.py`, `tests/test_merge.py` | `bltol/sim/`: a deck that ngspice rejects, no ngspice on PATH, a PDK_ROOT without the kit, missing, short and garbled tables, values and raw files, the diode copy against the kit's own models at DC, `isolbox_lc` against the kit's isolbox and a hand calculation of its capacitance, a singular matrix that gmin stepping gets past against one that it does not, and the wells lines going inside their own subcircuit once |
| merged fingers | `tests/test_merge.py` | which instances `merge_parallel` joins and which it keeps apart, and an operating point of a merged netlist against the whole one |
| characteriser | `tests/test_characterise.py`, `tests/test_characterise_receivers.py` | delay, transition, charge and energy on hand-built waveforms, bad decks and netlists, and one point of each figure kind of `lib/bltol_tt.lib` against a second, separately written simulation or a hand calculation; for rx3v_stk3_1, whose arcs signoff cannot simulate with its wells, the rising delay at the datasheet point and the leakage with PAD high against a deck written apart with the wells |
| tie bench | `signoff run` (spec rows `grtap_1_*`), `tests/test_tapbench.py` | `bltol/tapbench.py`: leakage between the rails of the extracted grtap_1, the contacts that tie each well to its rail, and the largest distance from the well to a tie against LU.a and LU.b |
| overstress checker | the receivers' stress benches, `tests/test_stress.py` | `bltol/stress.py`: reads every ngspice raw file of a bench (binary and ASCII, by `bltol.sim.raw`), maps every sg13_lv and sg13_hv device of the netlist through its subcircuits to its four nodes, and reports the worst of the six terminal pairs against 1.1 times 1.2 V (sg13_hv against 1.1 times 3.3 V, not gating). `python -m bltol.stress` exits 0 inside the limit, 1 when it is exceeded and 2 when it cannot judge its files. |
| receiver benches | `signoff run` (rows `RECEIVER_rate`, `_stress`, `_after_idle`, `_after_idle_cold`, `rx3v_stk3_1_headroom`, `rx3v_stk3_1_pad_current`), `tests/test_receivers.py`, `tests/test_headroom.py`, `tests/test_current.py` | `bltol/receivers/`: toggle rate by bisection, distortion at 500 MHz, missed cycles after idle (counted in each judged stretch of a chained PAD stimulus apart), the stress runs and the headroom of node X (checked against a bisection of operating points), all with the pad-side fixture `spice/pad_esd.sp`; the measures are checked on waveforms built with known skews and misses, and the bisection against the closed-form limit of an RC stage; the PAD current (the larger of VDD on and at 0 V, with the bus floating) against a resistor of known value to VSS and to VDD |
| chain sweep | `make chains`, `tests/test_chains.py` | `bltol/receivers/chains.py`: writes each chain of rx3v_stk3_1 as edits of the committed schematic, with the plate and wiring estimate where asked, runs `signoff sim` on it with `-D stk3_schematic=FILE` (and `-D stk3_wells=FOLDER` for a chain of its own wells), and tabulates the worst pair, rates, distortion and PAD current; the estimate and the footprints are checked against hand calculations, the worst pair in both orders, and a garbled or missing table fails |
| history bench | `signoff run` (rows `RECEIVER_rise_history`, `RECEIVER_fall_history`), `tests/test_history.py` | `bltol/history.py`: each receiver's delay at the datasheet point after PAD held at its level for 2 to 1000 ns and from the DC state, against the Liberty; the delay is checked on ramps whose delay the test works out, the slowest and fastest picks in either order, and a missing, garbled or other-corner Liberty fails |
| datasheets | `tests/test_datasheet.py` | the pages' figures equal the committed Liberty's, the kit's tables interpolate as a bilinear calculation written out in the test, and the delay plot is a valid PNG of the set size, the same bytes each time it is drawn |

grtap_1 has no logic, so its bench stands in for logic and arcs in `signoff`. The kit models no junction between the NWell and the substrate, so its leakage row judges only what extraction finds between the rails (0 pA at tt and ss). Its tie rows are read from the drawn GDS.

Planted faults are patches in `tests/faults/`, each a `[[fault]]` in `signoff/bltol.toml` that `signoff` applies to a copy of the project.

## Open items

`signoff/pending` lists every figure not yet met and every cell, bench, check and fault of the plan that is not built yet, each with its reason. Rows under `bltol` are judged by `signoff`; rows under `plan` are the project's own. `make pending` prints the list, and `make signoff` and CI print it after every run. No release is cut while it holds a row.

## Documents

- `doc/design_review.rst`: the design review as a table of failing cases, fixes and the test or pending row that covers each.
- `doc/receivers.md`: the receivers' circuits, the pad-side fixture and its model change, toggle rates, stress, missed cycles, PAD and VDD currents and the benches' budget, written by `make receivers`.
- `doc/datasheets/CELL.md`: one page a cell, written by `make datasheets` from the committed Liberty, the characterisation of sg13g2_inv_1 and sg13g2_buf_1 by the same code, and the kit's own Liberty.
