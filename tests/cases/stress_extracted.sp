* a deck as the sign-off writes it around an extracted core, with its wells at the level above
.include stress_extracted_cells.spice
.subckt core_schematic select vdd vss tap electrode well
xleaf select vdd vss leaf_not_supplied
.ends
.subckt wells vss well
xnwell vss well sky130_fd_pr__model__parasitic__diode_ps2dn area=26.6 perim=20.64
.ends
.subckt hvgm select_a select_b vdd vss electrode_a electrode_b
xpair_a select_a vdd vss tap electrode_a well_a core
xwells_a vss well_a wells
xpair_b select_b vdd vss tap electrode_b well_b core
xwells_b vss well_b wells
cwire tap vss 0.2p
.ends
xhvgm select_a select_b vdd 0 electrode_a electrode_b hvgm
vvdd vdd 0 3.3
.tran 1u 2m
.end
