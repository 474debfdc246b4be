* rx3v_stk3_1 isolated p-wells
* The kit's isolbox of each stack device at its drawn outline (NWell ring 1.05 um wide), in the copy in which two
* junction capacitances are linear (bltol.sim.diodes). Magic's extraction leaves the wells' junctions out and signoff's
* schematic reader has no isolbox, so the cell's schematic and extracted netlists hold none; bltol.sim adds these
* lines inside the cell's subcircuit of every deck.
XISO3 T4 G3 VSS isolbox_lc l=7.245u w=6.38u
XISO2 T2 G2 VSS isolbox_lc l=7.245u w=6.38u
XISO1 X X VSS isolbox_lc l=7.245u w=6.38u
