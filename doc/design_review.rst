Design review
=============

Rows 1 to 8 are the findings of *Design review of the plan*, numbered and graded as in that document, with the change made to *bltol architecture* for each.
Rows 9 to 11 are cases found on a second reading of *bltol architecture*, and their fixes are the rules those parts will be built to.
Rows 12 to 15 are the findings of the review of the revised three-high chain in *Design review of the plan*, which gives them no grade, so their severity is ours.
Rows 16 and 17 were found while the characteriser and the tie cell's bench were built, and rows 18 to 20 while the receiver benches were run on the first two schematics.
Rows 21 to 25 were found while rx3v_hv_1 was drawn, extracted, characterised and placed in the routed block, and rows 26 and 27 while rx3v_stk2_1 was.
Row 28 is finding 16 of the review after the first receivers were drawn (*Design review of the plan*, no grade, so the severity is ours), and rows 29 and 30 were found while the benches were cut for it.
Rows 31 and 32 are findings 17 and 19 of that review (no grade, so the severity is ours), and rows 33 to 38 were found while rx3v_stk3_1 was sized to its final schematic.
Row 39 is finding 18 of that review, and rows 40 to 49 were found while rx3v_stk3_1 was drawn, extracted, characterised and placed in the routed block.
Rows 50 to 57 were found while rx3v_hv_1 and rx3v_stk2_1 were searched, drawn again and judged again before the study compares them; the variants named there are rows of ``doc/rival_variants.csv``, written by ``python -m bltol.receivers.variants``.
Rows 58 and 59 are findings 23 and 24 of the review of the second group (*Design review of the plan*, no grade, so the severity is ours), and rows 60 to 62 were found while the receiver reports were restructured before the study.
Row 63 was found by the receivers' delays after PAD held at its level, and row 64 by the stress runs' hold at the other level after toggling.
The chains named in rows 31 to 37 are rows of ``doc/stk3_chains.csv``, written by ``python -m bltol.receivers.chains`` (``make chains``), one ``signoff sim`` run of the stress, rate and current benches for each chain on its schematic.
The figures that rows 31 to 37 give are those of the table as it was before the cell was drawn; the table was made again on the drawn cell's schematic (row 60), which moved them.
The last column names the test or sign-off item that catches a case now, or the row of ``signoff/pending`` that holds it until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - number
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - With the divider on the ESD bus, Dp drops 0.59 to 0.95 V and MN3's G-D reaches 1.49 to 1.73 V at tt with PAD at 3.3 V, and about 1.9 V while toggling.
       Even ideal 2.2 V and 1.1 V taps leave MN3's D-S near 1.5 V, and with PAD low its G-S equals the stale high tap.
     - high
     - MN3's gate now follows the pad.
       Each pad has its own divider hung from PAD, with VBH near 0.75 of PAD and a VDD floor on the gates while PAD is low (*bltol architecture*, Three-high stack).
     - ``cells/rx3v_stk3_1.cdl`` hangs its own divider from PAD, and ``stress_rx3v_stk3_1`` judges it in ``signoff run`` on the schematic at tt and ss from -40 C to 125 C.
   * - 2
     - From a DC start with PAD low the bus is near 0 V, the first PAD rise puts 3.2 V on MN3's G-D, and at ss and 500 MHz Y first rises in cycle 35.
       After 3 us of PAD low the bus has drained from 2.55 V to 1.31 V and the next rise puts 2.37 V on G-D.
     - high
     - The pad-hung divider needs no bus to charge, and capacitors across its devices let the taps follow fast edges.
       The stress benches add the first edge from a DC start and the edge after 1, 10 and 100 us of PAD low, and no bench sets a bias node with ``.ic``.
     - ``stress_rx3v_stk3_1`` runs the first edge from a DC start and the edge after 1, 10 and 100 us with PAD low and high, and ``idle_rx3v_stk3_1`` counts the cycles lost there; no bench sets a node with ``.ic``.
   * - 3
     - A selector with its n-well at the selected node forward-biases the off PMOS by 1.1 V with PAD low, and VB2 falls to 1.80 V.
       With 8 receivers toggling at 1 GHz on one shared divider, the minimum of VB2 drops from 1.38 V to 1.14 V.
     - high
     - No taps are shared, because each pad has its own divider.
       A selector or floor keeps its n-well at the highest node it can see, and the G-B of each selector device is checked against that well.
     - Every selector device is an sg13_lv device of the schematic, so the overstress checker judges all six of its pairs, G-B included, in ``stress_rx3v_stk3_1``; each receiver has its own divider.
   * - 4
     - With the bus a diode below PAD, X rises only to about VB1 less Vtn, 0.46 to 0.50 V at tt against a trip point of 0.47 V.
       At ss the cell works at 125 C, the only temperature the plan had checked, but X peaks at 0.24 V at -40 C.
     - high
     - The low tap and the gate floors are set inside the window to raise X.
       X's high level must exceed the first inverter's trip point by at least 100 mV at tt and at ss from -40 C to 125 C.
     - ``headroom_rx3v_stk3_1`` (``x_margin_mv``) at tt and ss at -40 C and 125 C, and the rate rows, in ``signoff run`` on the schematic.
   * - 5
     - nmosi.b (1.24 um around the isolated p-well's Activ) makes the nBuLay at least 2.63 um tall, while NBL.e and NBL.f leave a 1.98 um window between the rail taps.
       A ring on VDD would be forward-biased by MN3's well near 2.0 V, and on any other net NBL.d (2.2 um) applies against the neighbours' NWell.
     - high
     - rx3v_stk3_1 is double height (7.56 um, VSS, VDD, VSS from bottom to top).
       Its ring and nBuLay sit on a net never below either isolated p-well, chosen in the schematic study, and the nBuLay rules join the rule table.
     - Pending, ``plan:cell:rx3v_stk3_1`` for the cell and for legal placement of the double-height cell in the routed block.
   * - 6
     - Magic takes an isolated p-well from the nBuLay area alone, and ``signoff`` treats ntap1 and ptap1 as wires.
       An isolation ring with one side removed extracts to the same netlist and passes LVS, and a fault that expects an LVS failure is never caught.
     - medium
     - The check is split.
       The ring rule alone must catch an opened isolation ring, and the LVS half is planted on grinv_2, whose ptap1 ring meets the VSS rail on one side only.
       Opening that side cuts the bulk from VSS, which LVS sees.
       Once rx3v_stk3_1 was drawn, its opened isolation ring did extract to the same netlist, but ``signoff``'s LVS still failed it on the opened well's net (row 47), so a second entry plants the same fault for ``lvs``.
     - ``tests/test_guard_ring.py`` for ``rules/guard_ring.drc``, the two ``[[fault]]`` entries in ``signoff/bltol.toml`` for grinv_2's opened VSS side (caught by ``lvs`` and by the ring rule), and the two for rx3v_stk3_1's opened isolation ring (``stk3_isolation_ring_open`` by the ring rule, ``stk3_isolation_ring_open_lvs`` by ``lvs``).
   * - 7
     - At the kit's LevelDown sizes the HV stage reaches 1121 to 1448 MHz at tt and 707 to 884 MHz at ss before extraction, against targets of 1200 and 800 MHz, with 44.5% and 60.5% duty-cycle distortion at 500 MHz.
       A stacked HV pair with rings needs 3.67 um of fixed spacing against 3.63 um in a row.
     - medium
     - The targets stand, and the plan no longer claims that the kit's sizes meet them.
       rx3v_hv_1 uses a wider HV PMOS in a skewed stage and places its HV devices side by side.
     - ``rate_rx3v_hv_1`` in ``signoff run`` on the netlist that ``signoff extract`` writes (rows rx3v_hv_1_rate_tt and rx3v_hv_1_rate, with the stretch row rx3v_hv_1_dcd, which gates nothing).
       The drawn stage reaches 1043 MHz at tt, 716 MHz at tt 125 C, 578 MHz at ss -40 C and 471 MHz at ss 125 C, so both rows stay pending, ``bltol:spec:rx3v_hv_1_rate_tt`` and ``bltol:spec:rx3v_hv_1_rate``; ``doc/receivers.md`` sets these beside the schematic and the kit's LevelDown.
   * - 8
     - The flow platform puts Metal3 on a 0.48 um pitch, and because 3.78 um is not a multiple of it a tap at a fixed height is on a router track in one row of eight.
       The power grid leaves 0.44 um Metal3 via pads on the rails under each TopMetal1 stripe, 0.10 um from a tap on the first 0.42 um track against M3.b of 0.21 um.
     - medium
     - The block uses its own tracks file, 0.48 um in x and 0.42 um in y on Metal1 to Metal5.
       Tap centres are on the 0.42 um grid at least 0.56 um from rail centres, and the block places an rx3v_stk3_1 under a TopMetal1 stripe (*bltol architecture*, Routed block).
     - Now, ``flow/make_tracks.tcl`` in the routed block, which ``signoff``'s ``routed`` check passes.
       Pending, ``plan:cell:rx3v_stk3_1``, whose Metal3 taps and placement under a stripe come with the cell.
   * - 9
     - After 100 us of PAD low and then pulses at 1500 MHz, the taps, floors and keepers of rx3v_stk3_1 start from their idle levels and Y can miss the first two pulses.
       No row sees it, because the rate figure judges only cycles after the second and the stress row checks voltages rather than Y.
       A 12-cycle run at 1500 MHz lasts 8 ns, which also hides bias drift over microseconds of toggling.
     - high
     - At the target rate Y must reach both rails in each cycle, from the first cycle after a DC start and after 1, 10 and 100 us of idle, and again once the toggling bias has settled.
     - The idle bench ``idle_CELL`` (``bltol/receivers/benches.py``) counts missed cycles at the target rate over 8 cycles from a DC start, after 1, 10 and 100 us of PAD held low and held high, and after 2 us of toggling, for the locked rows ``RECEIVER_after_idle``.
       On the extracted netlists rx3v_hv_1 misses 49 cycles at tt, because its rate is below the target, and rx3v_stk2_1 none (``signoff run``, spec rows); rx3v_stk3_1's schematic figures are in ``doc/receivers.md``.
   * - 10
     - No stress bench runs cold.
       With PAD at 3.3 V, MN3's gate is near 2.45 V and its source must stay at or above 1.98 V, and Vtn rises about 0.1 V at -40 C, so D-S can pass 1.32 V cold while tt at 25 C and ss at 125 C both pass.
     - high
     - Each stress bench also runs at -40 C for tt and ss, and ``worst_pair_v`` is the worst over temperature.
     - The locked stress rows carry ``at = {temp = [-40, 25, 125]}``, so the stress bench ``stress_CELL`` runs at three temperatures at tt and ss and ``signoff`` takes the worst.
       On its extracted netlist rx3v_hv_1's worst is 1.297 V at tt and 125 C, and rx3v_stk2_1's is 3.30 V at every temperature (``signoff run``, spec rows).
   * - 11
     - The bias fixture joins the divider straight to the cell, while VBH and VBL reach it through routed wires.
       Wire capacitance to ground of a quarter of the tap's total capacitance pulls the fast-edge tap from 2.48 V to 1.98 V, and more puts MN3's G-D above 1.32 V on each rising edge, yet every row still passes.
     - medium
     - The divider and its capacitors are inside rx3v_stk3_1, so no tap is routed and the case is settled by construction: the wire on each tap is the cell's own, and it is in the extracted netlist that the stress and rate benches run.
       A divider cell placed apart from its receiver would reopen the case, with a stated maximum wire load and benches at zero and at that load.
     - ``tests/test_stk3_layout.py`` holds the LEF of rx3v_stk3_1 to PAD, Y, VDD and VSS as its only pins and every tap's shapes inside the cell; ``stress_rx3v_stk3_1`` and ``rate_rx3v_stk3_1`` in ``signoff run`` on the extracted netlist.
   * - 12
     - A pi wire model on each of the stack's middle nodes (Metal3, 1.54 ohm/um and 0.183 fF/um) takes MN3's D-S to 1.366 V at 100 um (ss, 125 C, 1 GHz) and 1.634 V at 300 um, because the wire's capacitance takes a share of every PAD step.
     - high
     - The middle nodes never leave the receiver.
       The divider and its capacitors sit inside rx3v_stk3_1 or in a divider cell that abuts it, only PAD and at most VBH are routed, and the wire-load rule applies to VBH.
     - ``cells/rx3v_stk3_1.cdl`` holds the divider and its capacitors, so only PAD leaves the cell and no tap is routed; the wire-load rule then has no wire to bound.
       The layout is pending, ``plan:cell:rx3v_stk3_1``.
   * - 13
     - With VDD at 0 V and every node starting at 0 V, the first PAD edge to 3.3 V puts 1.563 V (tt) and 1.617 V (ss, -40 C) on MN3's G-D, because MN3's gate starts at 0 V.
       MN2's p-well sits 0.44 to 0.49 V above its ring on that edge.
     - high
     - The stress benches run the first edge, steady toggling and the edge after idle with VDD at 0 V as well as on, and MN3's gate gets a pull-up that needs no VDD.
     - The stress bench ``stress_CELL`` runs every first edge, edge after idle and stretch of toggling with VDD at 0 V as well as on, for every receiver.
       For rx3v_stk3_1, MPU (a diode-connected PMOS from the 5/6 tap to MN3's gate) lifts that gate without VDD.
   * - 14
     - 100 ns of the reference chain at 1.5 GHz with a step of a 400th of the period took 34.3 s on one thread, so benches that settle the bias for 2 us at full resolution would take about 35 minutes on two cores.
     - medium
     - The settling stretch runs with a coarse maximum step and only the judged cycles at full resolution, and each bench's step count and run time go in the budget table.
     - Every receiver bench holds ngspice's step below a tenth of the period, or a fiftieth of the longest hold in its run, and ngspice's truncation-error control sets the step on every edge.
       The dense breakpoints that held the judged cycles at a hundredth of the period are gone (row 28), and only the 2 us run of the idle bench uses ngspice's own tolerances.
       Step counts and run times from one two-core CI run are the budget tables of the README (``python -m bltol.budget``).
   * - 15
     - The study reported cell area from LVS while rx3v_stk3_1's divider (about 1200 um2 of MIM) sat outside the cell.
     - medium
     - The study and the datasheet report rx3v_stk3_1's area as cell plus divider, and MIM over a cell is a Metal5 and TopMetal1 obstruction in its LEF.
     - The area section of ``doc/receivers.md`` counts the MIM of the divider; the layout and the study are pending, ``plan:cell:rx3v_stk3_1`` and ``plan:study``.
   * - 16
     - Our characteriser and the kit's Liberty differ by 10.5% (rise) and 14.0% (fall) in sg13g2_inv_1's output transition at tt, 50 ps and 10 fF, against a stated tolerance of 10%.
       At the kit's own index points around that point the difference runs from -13.5% to +0.1%, so interpolation does not explain it.
     - low
     - None yet.
       The kit's Liberty states neither the netlist nor the input waveform it was made with, and every other delay and transition of sg13g2_inv_1 and sg13g2_buf_1 at both corners lies within 10%.
       Our own Liberty is held to ngspice by ``signoff``'s arcs check, which it passes.
     - ``doc/datasheets/grinv_2.md`` (made by ``make kit`` and ``make datasheets``) and pending row ``plan:check:kit_agreement``.
   * - 17
     - The kit models no junction between the NWell and the substrate, and Magic extracts none, so grtap_1's leakage row reads 0 pA from the extracted netlist.
       A tie cell whose well junction leaked would pass it.
     - low
     - None.
       The row still catches a device or a resistive path between the rails, and its ``about`` text and the README say what it covers.
     - ``tests/test_tapbench.py`` (a resistor between the rails just past 1 pA fails).
   * - 18
     - The plan's rx3v_hv_1, a plain sg13_hv inverter driving an sg13_lv inverter, does not keep that inverter inside the window.
       Each pad edge couples through the input devices' gate-drain capacitance into XB; without cascodes the stress bench gives 1.544 V on the LV PMOS's gate-source pair (tt, 25 C, toggling at 1200 MHz).
     - high
     - The HV stage is cascoded (MPC with its gate at VSS, MNC with its gate at VDD) and XB carries a 10 fF MIM capacitor.
       The worst pair is then 1.307 V (tt, 125 C), but the stage is slower: the rate misses 800 MHz at ss and at tt 125 C.
     - ``stress_rx3v_hv_1`` in ``signoff run`` on the extracted netlist (1.297 V at worst, tt 125 C), and the planted fault ``rx3v_hv_1_no_cascode`` (row 24), which must fail that row; the rate miss is row 7.
   * - 19
     - rx3v_stk2_1 reaches 367 MHz at ss and -40 C against 1200 MHz, because X rises only to VDD less two NMOS thresholds when cold and the first inverter must trip below that.
     - medium
     - None in this topology; the first inverter is already skewed low (0.6 um PMOS, 4 um NMOS).
     - ``rate_rx3v_stk2_1`` in ``signoff run``, now on the extracted netlist, where the cell reaches 272 MHz at ss and -40 C (2675 MHz at tt); pending, ``bltol:spec:rx3v_stk2_1_rate``.
   * - 20
     - At 1200 MHz (tt) rx3v_hv_1 loses the first two cycles after a DC start and after each hold low, while its toggle rate of 1228 MHz passes, because the rate judges only cycles after the second.
     - medium
     - None yet; this is the case that the locked ``after_idle`` rows were written for.
     - ``idle_rx3v_hv_1`` in ``signoff run`` on the extracted netlist, where the stage's rate is below the target, so every judged cycle is missed (53 at tt, 68 at ss); pending, ``bltol:spec:rx3v_hv_1_after_idle``.
   * - 21
     - rx3v_hv_1's first layout had an HV PMOS n-well from 0.39 um to 4.17 um, taller than twice the 1.495 um by which the kit's deck shrinks an n-well before it makes nBuLay.
       Such a well makes nBuLay of its own, and two of these cells in neighbouring rows, offset sideways, left a 0.62 um notch in it against NBL.b (1.5 um) in the abutment check.
       Blocking the generated nBuLay over the well instead left slivers below NBL.a where the block cut the next row's band.
     - medium
     - The HV PMOS well stops 2.985 um below the top of the VDD rail's well, so it never makes nBuLay alone and only joins the band that its row shares with the next.
       Its fingers shrink from 1.335 um to 0.665 um and the cell grows from 79 to 127 sites.
     - ``signoff run`` (``abutment``, rows_3.78um), and ``tests/test_hv_layout.py``, which holds every n-well of the cell below twice the shrink that it reads from the kit's deck.
   * - 22
     - Vias on a rail's middle (the VSS drop of MPC's gates and of the MIM's Metal5) met the vias of the mirrored cell in the next row, which shares the rail, and broke V1.b to V4.b and M2.b in the abutment check.
     - low
     - A rail drop is a Via1 on a Metal1 stub of the rail, inside the cell, far enough from the edge that it and its Metal2 pad keep V1.b and Mn.b from their mirror image (``bltol.layout.rail_drop``); the MIM's Metal5 meets VSS on the drop inside the cell.
     - ``signoff run`` (``abutment``), and ``tests/test_hv_layout.py`` (no via crosses a rail's middle, and a rail drop keeps its spaces from its mirror).
   * - 23
     - Magic writes one instance a finger, 73 for rx3v_hv_1, and simulating them one by one took too long for the budget.
       The idle bench's 2 us of toggling ran 594 s at ss and the characterisation of rx3v_hv_1 about 7 minutes on two cores.
     - medium
     - The characteriser and the receiver benches write each group of identical parallel instances as one with ``m`` set to their count, which the kit's subcircuits pass to the model as ``mult``, so the circuit is the same.
       On the toggling stress run at tt the two netlists agree within 2.1 mV at Y, XB, P1, N1, PAD and the ESD bus, and the merged one runs 3.6 times faster.
     - ``tests/test_merge.py`` (which instances join, and an operating point of the two netlists), and the run times of the README.
   * - 24
     - The planted fault that removed rx3v_hv_1's cascodes patched only the schematic, and once the cell had a layout its stress row ran on the extracted netlist, which the patch left as it was, so the fault could no longer be caught.
       Re-planted on the layout, the shorted cascodes put the worst pair at 1.330 V (tt, 125 C) against 1.297 V with them, much less than the 1.544 V of the schematic fault, because the MIM and the drains of the shorted devices load XB.
     - medium
     - The fault now shorts P1 and N1 to XB in the generator and in the schematic alike, so that LVS still passes and the stress row on the extracted netlist judges the faulty cell.
       It was caught by 10 mV at tt and 125 C. Since fingers with other junction sizes merge too (row 28) it is caught at 1.332 V, by 12 mV, which we state here rather than widen.
     - The ``[[fault]]`` ``rx3v_hv_1_no_cascode`` in ``signoff run`` (build ``make gds``, must fail ``spec:rx3v_hv_1_stress``).
   * - 25
     - rx3v_hv_1 holds a TopMetal1 plate, and the routed block's PDN draws TopMetal1 stripes every 37.8 um, so a placement under a stripe would short XB to a supply.
     - low
     - ``flow/tapcell.tcl`` places the cell fixed between the taps of the third row, where its plate keeps TM1.b from the stripes, and its LEF makes Metal5 and TopMetal1 obstructions for the router.
     - ``signoff run`` (``routed``: the block's DRC and LVS with rx3v_hv_1 in it).
   * - 26
     - The routed block's resizer takes a receiver for a buffer (Y = PAD), and its buffer removal joined the block's input pad2 straight to the output pad2_y, so the block held no rx3v_stk2_1.
       rx3v_hv_1 kept its place only because it is placed fixed.
     - medium
     - ``flow/tapcell.tcl`` places both receivers fixed between the taps, as rx3v_hv_1 already was, and stops the flow if either instance is missing.
       Marking them dont_touch instead kept them, but the PDN's global connection then left their rails off VDD and VSS, and the block's LVS failed.
     - ``signoff run`` (``routed``, ``uses/rx3v_stk2_1`` and the block's LVS), which found both.
   * - 27
     - On its extracted netlist rx3v_stk2_1 overstresses more than its pad-side device.
       Besides MN2's 3.30 V from PAD to its bulk (by construction), MP1, MPR and MP4 reach 1.383 V and MN4 1.371 V at tt and -40 C on the first edge from a DC start with PAD high, with VDD on.
       The earlier bench gave this as the edge after 1 us of PAD held high, which was the same state (row 29).
     - medium
     - None; the cell is a rival for speed, its stress row stays pending with these figures, and it is not changed to hide them.
     - ``stress_rx3v_stk2_1`` in ``signoff run`` (``stress.txt`` of each corner lists every device's worst pair); pending, ``bltol:spec:rx3v_stk2_1_stress``.
   * - 28
     - Two-core CI runs of the commit with rx3v_hv_1 and rx3v_stk2_1 drawn took 47 and 56 minutes against 60, and about 70 s of characterisation and 150 s of sign-off's own checks for each cell still to come, with rx3v_stk3_1's larger benches and the _4 receivers, project the ten-cell library far past the hour.
       The idle bench's 2 us of toggling alone took 1649 of the 4326 ngspice seconds of that run.
     - high
     - The benches were cut without dropping a row, corner, temperature or state.
       Dense breakpoints, which cut ngspice's order to one and its step to a tenth at every breakpoint and tripled the points, are gone; no worst pair moved by more than 1 mV and no rate by more than one bisection step.
       Fingers of one device merge into one instance whatever their junction sizes and orientation, which leaves the extracted receivers with as many MOS instances as their schematics.
       The stress bench reaches its states in six transients a corner instead of twenty (row 29), and the idle bench's 2 us run uses ngspice's own tolerances, which gave the same count there in all six cases.
       The budget tables measure each cell's and each bench's cost in one two-core CI run and project the ten-cell library from them.
     - The README's budget tables, written by ``python -m bltol.budget`` from the two-core CI run of commit 082756d (18 min 55 s), whose projection puts the ten-cell library at 2635 s against 3300 s (55 minutes); ``tests/test_budget.py``.
   * - 29
     - The stress and idle benches held PAD for 1, 10 and 100 us from the DC operating point, where nothing moves, so each hold repeated the first edge from a DC start.
       Every stress table of the sign-off runs showed the 0, 1, 10 and 100 us rows of one level equal to the millivolt.
     - medium
     - Each hold follows toggling in one run for each level and supply: from a DC start, the first edges, then 1, 10 and 100 us held, each followed by toggling.
       The stress bench's low run also carries the 24 cycles of steady toggling at the target rate.
     - ``stress_CELL`` and ``idle_CELL`` in ``signoff run``; ``tests/test_receivers.py`` (the chained stimulus, and missed cycles counted in each judged segment apart).
   * - 30
     - With ngspice's own tolerances on the idle bench's whole low run, the edge after 100 us of PAD held low missed 2 cycles for rx3v_stk3_1 at ss, against 7 with the project's tolerances, because the long hold was crossed in steps too coarse for the taps' slow decay.
     - medium
     - Only the 2 us run, which has no hold in it, uses ngspice's own tolerances; the holds run at the project's tolerances after 8 judged cycles from a DC start.
     - The comparison of the two settings on the idle bench (README, budget), and ``idle_rx3v_stk3_1`` in ``signoff run``.
   * - 31
     - The split divider's worst pair on the schematic was 11 to 16 mV inside the limit, and extraction adds capacitance to T4 at 10 to 16 mV per fF.
       With an estimate of each capacitor's plate parasitics and of the wiring on every inner node, the split divider with 300 fF across each device reaches 1.401 V (MN3 G-D, chain split_300_g3_15_estimate) and with 450 fF 1.353 V (split_450_estimate), on the first edges with VDD at 0 V.
       With a 6 um stack in 5 by 5 um wells it holds at 1.291 V but reaches 1.319 V with 5 fF more on T4 and on T2 (split_450_small_estimate_5f).
     - high
     - With equal capacitors T4 loses part of its share of each PAD edge to its parasitics, so its edge share falls below the share that the divider gives it at DC.
       C5 (T5 to T4) is 700 fF and the others 300 fF, so that T4 follows an edge at about its DC share; T4 and T2 sit on top plates only.
       The chain was sized with the estimate and with 5 fF more on T4 and on T2.
       With the estimate the stack's worst pair is 1.258 V, 1.246 V with 5 fF more on T4 and on T2, and 1.256 V with 10 fF more on T4, so added T4 capacitance no longer raises it (-0.24 mV per fF over 10 fF).
     - Chains final_estimate, final_estimate_t4_5f, final_estimate_t4_10f and final_estimate_5f (``doc/stk3_chains.csv``, shown in ``doc/receivers.md``); ``stress_rx3v_stk3_1`` in ``signoff run`` on the schematic.
       The drawn cell's extracted netlist replaces the estimate in ``signoff run`` (rows 40 to 43).
   * - 32
     - The MIM sets the cell's footprint and meets the block's power grid.
       The committed chain holds 1515 um2 of MIM in ten capacitors, which in a two-row cell is about 335 um wide and crosses nine TopMetal1 stripes, and in a four-row cell about 137 um wide, wider than the routed block's 130 um core.
     - high
     - The capacitors take one column as wide as the gap between two TopMetal1 stripes (32.3 um once TM1.b is kept from each stripe), 18 rows tall with the devices under the MIM.
       The block's power grid stays whole, no instance needs a blockage or a supply-drop study, and the block places the cell fixed in a gap between stripes, as it places rx3v_hv_1.
       Thin-oxide MOS capacitors were not taken up again, because the plan's schematic probe of them failed.
     - The footprint table of ``doc/receivers.md``, from ``bltol.receivers.chains.footprints`` with the rule table and the platform's ``pdn.tcl`` (``tests/test_chains.py`` checks it against a hand calculation).
       The drawn cell is 72 sites by 18 rows with its TopMetal1 inside 31.7 um (``tests/test_stk3_layout.py``, against the stripe gap less TM1.b on each side), and ``make block`` places u_rx_stk3 fixed at x 40.32 um between the stripes at 39.04 and 76.84 um; ``routed`` in ``signoff run`` passes the block's DRC and LVS with it.
   * - 33
     - With 100 fF from G2 to VSS and 100 fF from T2 to X (the plan's probe for lower distortion), four of the six stress points stop with "Timestep too small", each in a run with VDD at 0 V (chain final_g2_x_100f).
       One such run was examined while the chain was sized: the same two capacitors on an earlier chain (10 fF from T3 to G2, no capacitors on T6, with the estimate), the edge after 10 us of PAD held low, VDD at 0 V, tt.
       There the stall is at the start of a falling PAD edge, with X at 0.60 V against its ring on VDD (0 V) and T2 0.35 V above G2.
       On copies of that deck, run outside the benches, a looser reltol (1e-3), the trapezoidal method, itl4 = 100 and rshunt of 1e12 and 1e15 ohm all stalled at the same point, while leaving out the junction capacitance of the kit's dpwdnw (dincaparea) alone, or a gmin of 1e-10, let it finish.
     - medium
     - Cause: with VDD at 0 V nothing holds X or G2 (every device on them is off), so the capacitors drive MN1's and MN2's isolated p-wells above their rings, and ngspice fails to converge on the kit's isolated-well junction capacitance in forward bias.
       Fixed in the circuit: the committed chain puts no capacitor on X and none from G2 to VSS, and lifts G2 from T3 so that MN2's well follows its ring; no ngspice option is changed, and the stalled points of chain final_g2_x_100f stay failures in the table.
     - Chain final_g2_x_100f (its failed bench points); ``stress_rx3v_stk3_1`` in ``signoff run``, whose runs with VDD at 0 V complete on the committed schematic; the well excursions in ``doc/receivers.md``.
   * - 34
     - With MN3's isolation ring on T5 and MN2's on T3, which unload the gates, the wells' junctions rectify each PAD edge into the taps.
       The taps climb until T2 stays near 0.7 V with PAD at 0 V, X never falls, the rate at tt drops to 231 MHz, and one stress point (tt, 125 C) stops with "Timestep too small" (chain rings_on_taps_estimate).
     - high
     - The rings stay on G3, G2 and VDD, which are never below their wells by more than the excursions that the stress runs report.
     - Chain rings_on_taps_estimate; ``rate_rx3v_stk3_1`` and ``stress_rx3v_stk3_1`` in ``signoff run``.
   * - 35
     - T6, between the two weak top devices, has no capacitor of its own.
       With 3.7 fF of wiring and n-well to VSS it lags each PAD edge, and MD6B's gate-source pair reaches 1.758 V on the first edge with VDD at 0 V (chain final_no_t6_caps_estimate).
       The schematic alone shows nothing, because the kit models no n-well to substrate junction.
     - high
     - XC6A and XC6B (30 fF each) across the two top devices hold T6 at its share of each edge.
     - Chains final_no_t6_caps_estimate and final_estimate; ``stress_rx3v_stk3_1`` in ``signoff run``.
   * - 36
     - With C5 at 700 fF, T4 follows the first edge with VDD at 0 V, but G2, which carries MN2's isolation ring, lags T2, and MSMA's gate-source pair (T4 to G2) reaches 1.399 V (chain c5_700_estimate).
     - high
     - A 12.5 fF capacitor from T3 to G2 lifts G2 with T2 on rising edges (10 fF in chain c5_700_g2_estimate holds at 1.268 V).
       Because the capacitor also pulls G2 below VDD on falling edges, MS2A, which returns G2 to VDD, is 4 um (row 37).
     - Chains c5_700_estimate, c5_700_g2_estimate and final_estimate; ``stress_rx3v_stk3_1`` in ``signoff run``.
   * - 37
     - The capacitor from T3 to G2 pulls G2 below VDD on each falling edge, MN2 then discharges X slowly, and with a 1 um MS2A the first cycle after PAD is held low is missed at ss and 125 C.
     - medium
     - MS2A is 4 um, so G2 returns to VDD before X must fall.
     - Chains c5_700_g2_estimate and c5_700_g2_ms2a_estimate (missed cycles after idle); ``idle_rx3v_stk3_1`` in ``signoff run``.
   * - 38
     - The DC sweep of PAD that ``doc/receivers.md`` gives for each corner does not converge on the committed schematic at ss and -40 C with VDD on: from about 0.3 V to 1.5 V of PAD ngspice reports a singular matrix, with or without the pad-side fixture and with rshunt at 1e15 ohm.
       Removing MSMA, MSMB or MS3B, the devices on node M, lets the operating point at 0.8 V converge, so the cold subthreshold currents leave M's selectors nearly without conductance; the cause inside them is not found.
       The chain "previous" (the former schematic, rebuilt by the chain sweep with its instances in another order) also fails one DC state at ss and 25 C with a singular matrix.
     - medium
     - None yet. Every operating point and transient of the sign-off benches converges on the committed schematic, and the PAD current at ss -40 C comes from the current bench's operating point at 3.3 V and 3.6 V, which converges.
       The report leaves the cold ss sweep out and says why.
     - ``plan:check:stk3_dc_sweep_ss_cold`` in ``signoff/pending``; the PAD-current table of ``doc/receivers.md`` (``bltol.receivers.report.currents.stack_currents``).
   * - 39
     - With MN3 simply deleted and PAD at 3.3 V, the divider still holds T4 near 2.07 V and T2 near 1.03 V, so no stack pair comes near 1.32 V and a fault that only deletes the top device is never caught.
     - high
     - The planted fault removes MN3 and its isolbox from the layout, the schematic and the wells file, and joins PAD to MN2's drain where MN3 was, which makes a true two-high stack; its first lines say why.
       The stress row then runs on the faulted cell's extracted netlist.
     - The ``[[fault]]`` entry ``stk3_top_device_removed`` (``fails = "spec:rx3v_stk3_1_stress"``, ``build = "make gds"``) in ``signoff run``; its margin is in the README.
   * - 40
     - signoff's schematic reader has no isolbox among the kit's devices and Magic extracts none, so a schematic that holds the isolated wells' junctions cannot be compared or extracted, and a netlist without them leaves out about 28 fF from each p-well to its ring and 10 to 20 fF from each ring to the substrate.
     - high
     - The schematic and the extracted netlist hold no isolbox.
       The three isolboxes at their drawn outlines are in ``spice/rx3v_stk3_1_wells.sp``, and ``bltol.sim`` adds them inside the cell's subcircuit of every deck that the benches and the characteriser run.
       signoff's own re-simulations (``arcs``, ``logic``) run without them, and its ``arcs`` items of the rising edge differ from the Liberty by up to 82% in the two-core CI run of commit 7269e76 (at tt, 200 ps and 1 fF, 36.5 ps without the wells against the Liberty's 66.5 ps).
     - ``tests/test_stk3_layout.py`` (the wells file against the drawn rings and nBuLay), ``tests/test_merge.py`` (the lines go inside their own subcircuit, once), ``tests/test_characterise_receivers.py`` (the rising delay and the leakage of the Liberty against a deck written apart with the wells); the ``tool:`` row ``bltol:arcs:rx3v_stk3_1/*`` in ``signoff/pending``.
   * - 41
     - Two diodes of the kit's isolbox that stand only for junction capacitance (``dincaparea`` in ``dpwdnw`` and ``doutcapcorner`` in ``ddnwpsub``) stop ngspice with "Timestep too small" on pad edges with VDD at 0 V, on the extracted netlist at tt and ss 125 C; with either taken out the same runs finish.
     - high
     - ``isolbox_lc``, a copy written by ``bltol.sim.diodes``, holds those two as linear capacitors at their zero-bias values and keeps every current diode.
       On the stress runs of ``doc/receivers.md`` (tt and ss, at 25 C or -40 C and at 125 C), the copy moves the worst pair by -1.3 to +29.0 mV where the kit's own isolbox also runs, so it is the pessimistic side for stress, and the kit's model stops in 2 of the 40 runs.
     - ``tests/test_sim.py`` (the copy's capacitance at 0 V against the kit's and a hand calculation, 28.2 fF); the comparison in ``doc/receivers.md``.
   * - 42
     - On the first extracted netlist (rings on G3, G2 and VDD, 15 fF from PAD to G3) the wiring and the larger isolbox put about 45 fF on G3, and after PAD has been held low with VDD at 0 V, G3 lags the next rising edge: in a ``signoff sim`` run of the stress bench MN3's gate-drain pair reached 1.364 to 1.379 V at tt and ss where ngspice finished.
     - high
     - XCG3, from PAD to G3, is 25 fF instead of 15 fF.
       In probe runs of the same benches on copies of the extracted netlist (not kept), moving MN3's ring to T5 also cleared the stress but cut the rate to 1000 MHz at tt and 346 MHz at ss 125 C (row 34), and 15 fF from T5 or from T4 to G3 were the other changes tried.
     - ``stress_rx3v_stk3_1`` in ``signoff run`` on the extracted netlist.
   * - 43
     - With MN1's ring on VDD its isolbox puts about 28 fF of junction from X to VDD, and a ``signoff sim`` run of the rate bench on the extracted netlist gave 850 MHz at ss and -40 C against 1000.
     - high
     - MN1's ring is X, its own p-well, so that junction has no voltage across it; the ring's 10 to 20 fF to the substrate remains on X.
       MN1 keeps its own p-well, which removes its body effect.
     - ``rate_rx3v_stk3_1`` and ``headroom_rx3v_stk3_1`` in ``signoff run``.
   * - 44
     - The headroom bench finds the restorer and the first inverter by their nets, and on an extracted netlist, with one instance a finger, it found 12 inverter devices and stopped.
     - medium
     - It merges parallel fingers before it looks, and a miss says what it looked for.
     - ``tests/test_headroom.py`` (fingers as an extraction writes them), ``headroom_rx3v_stk3_1`` in ``signoff run``.
   * - 45
     - The runner took every "singular matrix" in an ngspice log for a failure, and the 2 us settling run of the idle bench at tt met one on the way to its first operating point, which gmin stepping then found; the run was complete.
     - medium
     - A singular matrix that a completed gmin or source stepping follows is no failure; any other error line after it still is.
       The tighter tolerances would have avoided it at four times the run's cost (109 s against 445 s).
     - ``tests/test_sim.py`` (a recovered log, one without the recovery, and one with a later error).
   * - 46
     - A narrow kit cell between two rx3v_stk3_1 keeps its tie's pSD alone under each inner VSS rail, below pSD.k (24 cases in ``abutment``).
     - medium
     - Short ptap1 ties run 1.2 um in from each side under every inner VSS rail, far enough from the isolboxes for NBL.f.
     - ``abutment`` in ``signoff run``.
   * - 47
     - An isolation ring opened on one side (the planted fault) is not seen by Magic's well extraction.
     - medium
     - The ring rule's isolation-ring section asks each NMOS gate over nBuLay to lie in the hole of a closed NWell ring whose whole hole is on nBuLay.
       ``signoff``'s LVS fails on the faulted cell too, and on the opened well's own net: it reports that the device at (14.58, 9.34) um reaches the rest of its net only through the well or substrate.
       That device is MN2's first finger, whose drain is T4, the net of MN3's p-well and its ptap1 ring, and it is the lowest device with a source or drain on that net.
       Magic gives the faulted cell the same devices and nets as the clean one, and netgen matches both.
       In copies of the layout, opening MN2's ring named MN1's first finger on T2 and opening MN1's ring named MPR on X, the open ring with its nBuLay cut back still failed, and the open side closed by a 0.1 um NWell strip passed, so the failure follows the NWell ring and not Magic's p-well.
     - The ``[[fault]]`` entries ``stk3_isolation_ring_open`` (``says = "ring.isolation"``) and ``stk3_isolation_ring_open_lvs`` (``fails = "lvs:rx3v_stk3_1"``), and ``tests/test_guard_ring.py``.
   * - 48
     - The isolbox's ptap1 ring was drawn with one pSD box over the whole ring, which made the stack NMOS p+ diffusion: LVS found 2 NMOS of 5.
     - medium
     - A closed ptap1 ring carries pSD on its four sides only.
     - ``lvs`` in ``signoff run``.
   * - 49
     - A LEF pin that holds only its label's Metal1 shape left the router no access point on grinv_2's A, on rx3v_hv_1's PAD and on rx3v_stk3_1's PAD, whose own Metal2 pads then lay in the obstruction.
       A pin that holds every shape of its net, on the other hand, gave rx3v_stk3_1's PAD its trunk, its tracks and its MIM plates, and the router's pin access took about two minutes in each of the global and the detailed routing, so the routed block took 314 s on two cores against 95 s before (two-core CI run of commit e0e286b).
     - medium
     - A one-row cell's pin keeps every shape of its net, as before.
       In a taller cell a signal pin holds the shapes that hold its label (the Metal1 pin, the vias on it and the Metal3 that leaves it), and the rest of the net is an obstruction; the block then took 99 s on two cores.
       The pins gain the kit's antenna figures, and a cell with MIM also obstructs Metal5 and TopMetal1 over the whole of it.
     - ``routed`` in ``signoff run``; ``tests/test_cells.py`` (the antenna figures), ``tests/test_stk3_layout.py`` (the obstruction over every MIM).
   * - 50
     - rx3v_hv_1 as drawn before (cascodes and 10 fF on XB, variant ``previous``) missed its rate target at tt (1043 MHz extracted), tt 125 C, ss -40 C and ss 125 C (471 to 716 MHz).
       A plain sg13_hv inverter fast enough for the targets puts 1.64 V on MP1's G-S (variant ``plain``), and clamps of XB in thin oxide, a keeper, the kit's rppd before the gates, and capacitors on the cascode nodes or from them to XB gave no variant that stays inside 1.32 V and is faster than ``previous`` at every point.
     - high
     - The least MIM (2.2 fF) from P1 to N1, a cancelling coupling between the cascode nodes (variant ``previous_cancel_2f``), MNC 4 um and MNH 2 um, and the LV inverter at 4 and 2 um in place of the capacitor on XB.
       Extracted: 1804 MHz at tt, 1521 at tt -40 C, 1260 at tt 125 C and 894 at ss 125 C, all met, and 669 at ss -40 C, still a miss; the stress row passes at 1.316 V.
     - ``rx3v_hv_1_rate_tt``, ``rx3v_hv_1_rate`` and ``rx3v_hv_1_stress`` in ``signoff run``; ``bltol:spec:rx3v_hv_1_rate`` holds the cold ss miss.
   * - 51
     - The chosen rx3v_hv_1's worst pair is MP1's G-S on the first falling edge from a DC start with PAD high, 1.316 V at tt 125 C extracted (1.306 V on the schematic), 4 mV inside the limit: after the long high state P1 sits at 0.33 V, and the pull-up starts late.
     - medium
     - None kept: every variant that lowered it cost more rate than its few mV (``chosen_c1_2f`` 3 mV for 5% at tt, ``chosen_lv_6_3`` 5 mV for 11%), and a hold on P1 would draw current through MPC whenever PAD is high.
     - ``rx3v_hv_1_stress`` in ``signoff run``.
   * - 52
     - The planted fault ``rx3v_hv_1_no_cascode`` is caught at 1.344 V, at tt 125 C and at 3 of the 6 points, against 1.544 V on the earlier schematic: the shorted cascodes' diffusions and the larger inverter's gates now load XB.
     - low
     - None: the fault still fails the stress row, 24 mV past the limit, and the design is not made weaker to widen that.
     - The ``[[fault]]`` entry ``rx3v_hv_1_no_cascode``.
   * - 53
     - rx3v_stk2_1 reached 272 MHz extracted at ss -40 C against 1200 (variant ``previous``, 370 on the schematic): X settles about 30 mV above the first inverter's trip point.
       A lower trip point and a stronger restorer moved that rate by at most 27 MHz on the schematic.
     - high
     - The least MIM (2.2 fF) from PAD to X feeds each edge past the trip point (variant ``feed_forward``), and MN4 at 3 um keeps XB's overshoot on MN3 and every pair but MN2's no higher than before.
       Extracted: 2585, 2721, 2456, 1396 and 1614 MHz at tt, tt -40 C, tt 125 C, ss -40 C and ss 125 C, all met; MN3 1.266 V against 1.277 V before, MN1 1.299 V as before, the others 1.314 V against 1.383 V; MN2 3.352 V from drain to source with VDD at 0 V.
     - ``rx3v_stk2_1_rate`` and ``rx3v_stk2_1_stress`` in ``signoff run``; ``bltol:spec:rx3v_stk2_1_stress`` holds MN2.
   * - 54
     - A feed-forward capacitor of 1 to 2 fF is below the kit's least MIM: MIM.a (1.14 um) and MIM.f (1.3 um2) give at least 1.15 by 1.15 um, 2.2 fF with the model's edge term.
     - low
     - sg13_hv NMOS capacitors of 0.3 and 0.6 um (gate on PAD) stand for smaller values in the search and gave 440 and 828 MHz at ss -40 C on the schematic, so the least MIM was chosen.
     - ``doc/rival_variants.csv`` (variants ``hv_mos_0p3`` and ``hv_mos_0p6``).
   * - 55
     - With XCX over MPH, rx3v_hv_1's TopMetal1 at its old place in the routed block (x 67.2 um) lay under the PDN's stripe at 75.74 to 77.94 um, and the block's LVS joined N1 to VDD.
     - high
     - The block places rx3v_hv_1 at x 48.0 um, where its TopMetal1 (x 2.5 to 12.16 um in the cell) lies between two stripes with TM1.b to spare; ``flow/tapcell.tcl`` gives each receiver plate's span.
     - ``routed`` in ``signoff run``.
   * - 56
     - The characteriser's tests took the committed rx3v_hv_1 schematic as their stand-in, and the new cell's PAD capacitances differ by 1.4% between the edges, under the 6% at which the 3% comparisons with ngspice would show a swap of the two (``test_pad_capacitances_of_the_two_edges_differ`` failed).
     - medium
     - The stand-in is a fixed copy of the earlier CDL in ``tests/cases/characterise_receivers``, so the tests' figures no longer follow the cell; the assertion is unchanged.
     - ``tests/test_characterise_receivers.py``.
   * - 57
     - The chain search's readers of ``stress.txt`` took only a worst pair at a time, so MN2's of rx3v_stk2_1, at the operating point of a DC state, stopped the variant search.
     - low
     - Both a time and an operating point's point are read, and a search can ask for the worst pair of every device but one.
     - ``tests/test_chains.py``.
   * - 58
     - rx3v_stk3_1 extracted at ss, 1.08 V and -40 C, toggled at its 1000 MHz target from a DC start with PAD high, reaches the high rail late in cycle 5 and misses it in cycles 6 and 7, while the locked after-idle row judged only tt at 25 C and ss at 125 C.
     - high
     - The limits file gains an after-idle row at -40 C for every receiver (``RECEIVER_after_idle_cold``), judged from the same idle bench at tt and ss.
       The cell is not changed in this step.
       Extracted, in the sign-off run of the two-core CI run of commit 6d25784, rx3v_stk3_1 misses 14 cycles at ss -40 C (2 from the DC start with PAD high, 3, 4 and 5 after 1, 10 and 100 us of PAD held high) and rx3v_hv_1 68 (800 MHz is above its 669 MHz rate there), while rx3v_stk2_1 misses none, and no receiver misses one at tt -40 C.
     - ``RECEIVER_after_idle_cold`` in ``signoff run`` (the two-core CI run of commit 6d25784, and the idle table of ``doc/receivers.md`` from it); pending, ``bltol:spec:rx3v_stk3_1_after_idle_cold`` and ``bltol:spec:rx3v_hv_1_after_idle_cold``.
   * - 59
     - The routed block's timing-driven global placement runs ``remove_buffers``, which removed all eight sg13g2_buf_1 of the lanes ("Removed 8 buffers", no ``u_buf_z`` in ``6_final.v``), and grbuf_4 (Y = A) would go the same way.
       ``bltol.block`` read only the source netlist, the tap script and the configuration, and the flow's 35 port buffers are sg13g2_buf_1 as well, so a count by kind would still have passed.
     - medium
     - ``flow/keep.tcl``, the flow's ``POST_PDN_TCL``, marks every instance whose Liberty function is a buffer dont_touch (the lanes' sg13g2_buf_1 and the three receivers), after the PDN so that global connection still joins their rails to VDD and VSS (row 26), and the flow now logs "Removed 0 buffers".
       ``python -m bltol.block final`` fails unless the final netlist holds every row cell, lane cell and tap cell and every instance of the source under its own name and master.
     - ``python -m bltol.block final`` in ``make block``, with ``tests/test_block.py`` (a final netlist whose lane buffers were replaced by port buffers, one below the source's count, one without a row cell, a missing and a garbled file), and ``routed`` in ``signoff run`` for the block's LVS with the kept buffers.
   * - 60
     - ``make chains`` stopped on every chain whose edits carried their own isolbox lines (the 8 um stacks, the 5 by 5 um wells and rings_on_taps_estimate), because every deck gets the drawn cell's wells from ``spice/rx3v_stk3_1_wells.sp`` and a subcircuit that already holds them is refused.
       The committed chain table predated the drawn cell.
     - medium
     - A chain's wells are edits of a copy of the drawn cell's wells file, in ``isolbox_lc`` as the drawn cell's are, which the benches of rx3v_stk3_1 take with ``--wells`` through the configuration's ``stk3_wells``; no chain's schematic holds an isolbox.
       The table was made again on the drawn cell's schematic (``make chains`` on the tree of commit 60d5d39, six cores, 581 s), with a chain ``committed`` for the committed chain without the estimate.
       Against the table before, every chain's worst pair but final_g2_x_100f's (5 mV lower) is the same or higher, by up to 64 mV (final_estimate 1.311 V against 1.259 V, MSMA G-S and MN2 G-D at ss 25 C).
       Every rate at tt and ss 125 C is higher, and every rate at ss -40 C lower but those of rings_on_taps_estimate and final_g2_x_100f (final_estimate 641 against 1176 MHz).
       No chain stops ngspice any more, where previous, rings_on_taps_estimate and final_g2_x_100f had 1, 1 and 4 failed bench points.
       The new runs differ in the wells' size, in the isolbox copy and in the committed schematic beneath every chain's edits; which of these moves each figure was not separated.
     - ``tests/test_chains.py`` (a chain's wells, a well that the drawn cell lacks, no isolbox in any chain's schematic, the command's ``-D stk3_wells``) and ``tests/test_receivers.py`` (``--wells``); ``doc/stk3_chains.csv``, whose header names its run.
   * - 61
     - The comparison of the isolated wells' two models in ``doc/receivers.md`` covered stress only, though the linear copy that every bench uses changes the rate as well.
     - medium
     - ``make receivers`` runs the rate bench of the extracted rx3v_stk3_1 with the kit's isolbox beside ``isolbox_lc``, at tt and at ss at -40 C and 125 C.
       The kit's model gives 2141, 1137 and 1217 MHz against 2178, 1043 and 1270 MHz with the copy, so the copy is 8.9% slower at ss -40 C and 1.7% and 4.2% faster at tt and at ss 125 C, and both meet every rate target there.
       The rows stay judged with the copy, because the kit's model stops ngspice on pad edges with VDD at 0 V (row 41).
     - The isolated wells' section of ``doc/receivers.md`` (``bltol.receivers.report.models``), with ``tests/test_receivers.py``.
   * - 62
     - On the drawn cell's schematic, with its wells in ``isolbox_lc`` and no wiring, the committed rx3v_stk3_1 puts 1.341 V on MSMA's gate-source pair (chain ``committed``, in the run from PAD low with VDD at 0 V, tt 25 C), outside the window.
       The plate and wiring estimate brings it to 1.311 V (final_estimate), each added fF on T4 lowers it by about 3.5 mV over the first 10 fF, and the extracted netlist that sign-off judges gives 1.303 V.
       On the same schematic a first inverter with a 1.6 or 2 um PMOS and a 3 um NMOS gives 850 and 814 MHz at ss -40 C against 741 MHz, with less distortion and the same worst pair.
     - medium
     - None in this step, which changes no cell: the stress row judges the extracted netlist and passes there, and the margin rests on the capacitance that extraction finds on T4, which the chain search shows helps rather than harms.
       The faster first inverter is a candidate for the stack's next sizing, with its own extracted rate and after-idle runs.
     - Chains ``committed``, ``final_estimate`` to ``final_estimate_5f`` and ``final_first_inverter_1p6`` and ``_2`` in ``doc/stk3_chains.csv``; ``stress_rx3v_stk3_1`` in ``signoff run`` on the extracted netlist.
   * - 63
     - rx3v_stk3_1 falls up to 21% slower after PAD held high 10 ns than its Liberty's 2 ns history; rx3v_hv_1 8.5% from DC.
     - high
     - Tables take each entry's slowest history; datasheets state the fastest.
     - ``RECEIVER_*_history`` rows; ``tests/test_history.py``.
   * - 64
     - rx3v_stk3_1 put 1.344 V on MN3 (ss -40 C, VDD off) after a burst, PAD held high.
     - medium
     - Upper divider pair 0.7 um, lower four 0.26 um, MPU L 0.18 um: 1.312 V; cold idle misses 15 (was 14).
     - ``rx3v_stk3_1_stress``.
