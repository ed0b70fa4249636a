* negative pump, mirror of pump_pos

.subckt pump_neg phase_a phase_b vdd tap_n1 tap_n2 vss
xstage1 phase_a phase_b vss tap_n1 fly1a fly1b vss pump_xneg

* second-stage plates swing tap_n1 to vss, driven from the stage-1 flying nodes
xdrive fly1b fly1a plate2a plate2b vss tap_n1 tap_n1 pump_drive
xstage2 plate2a plate2b tap_n1 tap_n2 fly2a fly2b vss pump_xneg

* wells
* the kit's 11 V p-well junction stands for p-well to deep n-well, with no series
* resistance, because the kit's pw2dn carries 900e-12 Ohm over the area and stalls the solver
* every NMOS sits in an isolated p-well over one deep n-well at vss; PMOS n-wells are at vss too
xwell1 tap_n1 vss sky130_fd_pr__diode_pw2nd_11v0 area=120 perim=44 rs_int=0
xwell2 tap_n2 vss sky130_fd_pr__diode_pw2nd_11v0 area=120 perim=44 rs_int=0
xwell_drive tap_n1 vss sky130_fd_pr__diode_pw2nd_11v0 area=60 perim=32 rs_int=0
xdeep vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=800 perim=120
.ends pump_neg
