* positive pump, two cross-coupled doubler stages

.subckt pump_pos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b vss
xstage1 phase_a phase_b vdd tap_p2 fly1a fly1b vss pump_xpos

* second-stage plates swing vdd to tap_p2, driven from the stage-1 flying nodes
* driver NMOS stay in the substrate, because a p-well at vdd would forward-bias into the deep n-well while tap_p2 starts below vdd
xdrive fly1b fly1a plate2a plate2b tap_p2 vdd vss pump_drive
xstage2 plate2a plate2b tap_p2 tap_p3 fly2a fly2b tap_p2 pump_xpos

* wells
* the kit's 11 V p-well junction stands for p-well to deep n-well, with no series
* resistance, because the kit's pw2dn carries 900e-12 Ohm over the area and stalls the solver
* stage-2 switch p-well and its deep n-well both at tap_p2
xwell_switch tap_p2 tap_p2 sky130_fd_pr__diode_pw2nd_11v0 area=120 perim=44 rs_int=0
xdeep vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60
* kit has no n-well to substrate model, so ps2dn stands in for the PMOS n-wells
xnwell1 vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
xnwell2 vss tap_p3 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
xnwell_drive vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
.ends pump_pos
