* pad-side fixture of a receiver: Dp from PAD to the ESD bus, Dn from VSS to PAD and the bus capacitance

* The diodes are the kit's primary pad diodes (sg13g2_DCPDiode and sg13g2_DCNDiode, two 1.26 by 27.78 um
* diodes each). The ESD bus serves a ring of pads and its clamp, so it carries 5 pF and is tied to no supply.
* dantenna_tt0 is the kit's dantenna with its transit time set to 0, written by bltol.sim.diodes, because
* the shipped model stops ngspice with "Timestep too small" on pad edges.
.subckt pad_esd PAD ESDBUS VSS
xdp0 PAD ESDBUS dpantenna l=1.26u w=27.78u
xdp1 PAD ESDBUS dpantenna l=1.26u w=27.78u
xdn0 VSS PAD dantenna_tt0 l=1.26u w=27.78u
xdn1 VSS PAD dantenna_tt0 l=1.26u w=27.78u
cbus ESDBUS VSS 5p
.ends pad_esd
