* the wrong pad-side fixture, kept only to show it beside the right one: the ESD bus is tied to VDD

* With the bus on VDD, Dp conducts as soon as PAD rises a diode drop above VDD, so a 3.3 V pad is clamped
* near 1.9 V and its driver feeds VDD. No bench of the library uses this fixture for a figure that is judged.
.subckt pad_esd_tied PAD VDD VSS
xdp0 PAD VDD dpantenna l=1.26u w=27.78u
xdp1 PAD VDD dpantenna l=1.26u w=27.78u
xdn0 VSS PAD dantenna_tt0 l=1.26u w=27.78u
xdn1 VSS PAD dantenna_tt0 l=1.26u w=27.78u
.ends pad_esd_tied
