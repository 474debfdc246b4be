CIRCUITS = {
    "rx3v_hv_1": [
        "rx3v_hv_1 takes the pad on the gates of a cascoded sg13_hv inverter on VDD: MPH (16 um) and MNH (2 um) "
        "have their gates on PAD, and the cascodes MPC (24 um, gate at VSS) and MNC (4 um, gate at VDD) sit between "
        "them and the output node XB. The least MIM capacitor (cap_cmim, 1.15 by 1.15 um, 2.2 fF) joins the two "
        "cascode nodes P1 and N1, and an sg13_lv inverter (4 um and 2 um) drives Y.",
        "The cascodes are there because a plain sg13_hv inverter does not keep its sg13_lv load inside the window. "
        "Each pad edge couples through the gate-drain capacitance of the input devices into XB, up to 0.44 V outside "
        "the rails (variant plain below, 1.639 V on MP1's gate-source pair). With the cascodes the input devices' drains P1 and N1 take that coupling, and "
        "what reaches XB comes through the cascodes as they conduct. The capacitor from P1 to N1 is a cancelling "
        "coupling: on a rising edge N1 falls as soon as MNH turns on, while P1 is still being lifted through MPH, and on "
        "a falling edge P1 rises while N1 is being pulled down, so each node's early swing offsets the other's kick. It "
        "replaced the 10 fF that the cell loaded XB with before (variant previous), and the larger inverter's gates load "
        "XB in its place and drive Y harder. The variant search below chose these sizes."],
    "rx3v_stk2_1": [
        "rx3v_stk2_1 passes the pad through two sg13_lv NMOS in series (MN2 at the pad and MN1, 6 um each) with their "
        "gates at VDD, so X rises to VDD less a threshold. The first inverter is skewed low (0.6 um PMOS, 4 um NMOS) "
        "so that it trips on that level, a weak PMOS restorer (0.3 by 0.5 um, gate on XB) lifts X to VDD, and a second "
        "inverter (2 um and 3 um) drives Y. The least MIM capacitor (1.15 by 1.15 um, 2.2 fF) feeds each pad edge "
        "forward from PAD to X: cold at ss, X settles only about 30 mV above the first inverter's trip point, and the "
        "capacitor's step carries X past it. The larger NMOS of the second inverter loads XB, which keeps XB's "
        "overshoot on the first inverter's NMOS no higher than before. MN2's bulk is the substrate, so 3.3 V on PAD lies "
        "across it by construction, and with VDD at 0 V the capacitor's step adds to it (table of variants below). The "
        "variant search below chose these sizes."],
    "rx3v_stk3_1": [
        "rx3v_stk3_1 passes the pad through three sg13_lv NMOS in series (MN3 at the pad, MN2, MN1, 6 um each), each in "
        "its own isolated p-well tied to its source, in the kit's isolbox form (7.245 by 6.38 um with a 1.05 um NWell ring). A split divider of diode-connected sg13_lv PMOS, each "
        "n-well on its source, hangs from PAD: two devices of 0.7 by 1 um from PAD to T5, one strong device (2 by "
        "0.13 um) from T5 to T4 and four of 0.26 by 1 um below. The strong device keeps T5 0.2 to 0.4 V above T4, so MN3 "
        "stays in deep subthreshold while it follows G3, and the long ones set the PAD current. The upper pair is the "
        "stronger so that T4 keeps its share when, cold and with VDD at 0 V, the lower four and the wells draw more than "
        "it gives after PAD rises. The taps are the "
        "stack's middle nodes: MN3's source is T4 and MN2's is T2. MIM capacitors across the divider devices carry the "
        "edges, 300 fF each but C5 (T5 to T4), which is 700 fF so that T4 takes on an edge the share of PAD that the "
        "divider gives it at DC. T4 and T2 sit on top plates only.",
        "MN2's gate G2 is max(VDD, T2), M is max(G2, T4) and MN3's gate G3 is max(M, T5), built from PMOS selectors "
        "with their n-wells on their outputs. With VDD at 0 V the selectors alone are too slow on a first edge, so 25 fF "
        "from PAD to G3 and MPU, a 12 um diode-connected PMOS from T5, 0.18 um long so that it leaks little back into T5 "
        "when hot, lift G3, and 12.5 fF from T3 to G2 lift G2 so that "
        "M, which follows T4, never runs ahead of G2 by more than the window. MS2A (4 um) returns G2 to VDD after each "
        "falling edge. MN1's gate is VDD. The rings of MN3's and MN2's isolated wells sit on G3 and G2, and the stress "
        "runs give each well's excursion above its ring (table below). MN1's ring is X, its own well, so that X carries "
        "no junction to VDD. X goes to a skewed first inverter (1.2 um PMOS, 4 um NMOS) with a weak restorer (0.3 by 0.5 um), and a "
        "second inverter drives Y. The divider is inside the cell, so only PAD is routed."],
}


def circuit_section(cells):
    lines = ["## Circuits", ""]
    for cell in cells:
        for paragraph in CIRCUITS[cell]:
            lines += [paragraph, ""]
    return lines
