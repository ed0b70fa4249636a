well junctions of an isolated p-well
xpw pwell dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
xdn 0 dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
.end
