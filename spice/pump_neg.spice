* negative pump, mirror of pump_pos

.subckt pump_neg phase_a phase_b vdd tap_n1 tap_n2 vss
* The stage-1 input PMOS have their n-well at vdd, outside the deep n-well. At vss it
* forward-biased by 1.5 V while a flying node rose above vss at the first edges.
xstage1 phase_a phase_b vss tap_n1 fly1a fly1b vdd well1a well1b pump_xneg

* second-stage plates swing tap_n1 to vss, driven from the stage-1 flying nodes
xdrive fly1b fly1a plate2a plate2b vss tap_n1 tap_n1 tap_n1 pump_drive
xstage2 plate2a plate2b tap_n1 tap_n2 fly2a fly2b vss well2a well2b pump_xneg

* wells
* Every output NMOS has its own isolated p-well, 5 x 3 um with its two selectors, held at
* the lower of its flying node and the tap. The driver NMOS share a 4 x 4 um p-well at
* tap_n1. The five p-wells stand in a row 1 um apart over one deep n-well at vss, about
* 30.1 x 6.1 um, 1.03 um beyond them on every side. The stage-2 input PMOS n-well belongs
* to the deep n-well, the stage-1 one at vdd is 5 x 2.4 um.
xwell1a well1a vss well_pw2nd area=15 perim=16
xwell1b well1b vss well_pw2nd area=15 perim=16
xwell2a well2a vss well_pw2nd area=15 perim=16
xwell2b well2b vss well_pw2nd area=15 perim=16
xwell_drive tap_n1 vss well_pw2nd area=16 perim=16
xdeep vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=183.6 perim=72.4
xnwell_input vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=12 perim=14.8
.ends pump_neg
