* well junctions that a drawn cell leaves to the level above

* p-well to deep n-well, and n+ to p-well at 11 V. The kit's own subcircuit carries a
* series resistance of about 1e-9 Ohm over the area, which loses all precision in the
* reverse current, so the kit's rs-free card is called directly.
.subckt well_pw2nd anode cathode area=1 perim=1
d1 anode cathode sky130_fd_pr__diode_pw2nd_11v0__no_rs area={area} pj={perim}
.ends well_pw2nd
