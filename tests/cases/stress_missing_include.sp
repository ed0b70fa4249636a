a deck whose cells file is not there
.include stress_no_such_cells.spice
xhvgm vdd 0 hvgm
.tran 1u 2m
.end
