* negative pump, mirror of pump_pos

.subckt pump_neg phase_a phase_b vdd tap_n1 tap_n2 vss
xstage1 phase_a phase_b vss tap_n1 fly1a fly1b vss pump_xneg

* second-stage plates swing tap_n1 to vss, driven from the stage-1 flying nodes
xdrive fly1b fly1a plate2a plate2b vss tap_n1 tap_n1 pump_drive
xstage2 plate2a plate2b tap_n1 tap_n2 fly2a fly2b vss pump_xneg

* wells
* every NMOS sits in an isolated p-well over one deep n-well at vss, and the PMOS n-wells
* are at vss too. The stage-1 and driver NMOS share a p-well at tap_n1, 12 x 4 um, and the
* stage-2 NMOS have their own at tap_n2, 6 x 4 um, with 1 um of n-well between them. The
* deep n-well is 21.1 x 6.1 um, 1.03 um beyond the p-wells on every side under the ring.
xwell1 tap_n1 vss well_pw2nd area=48 perim=32
xwell2 tap_n2 vss well_pw2nd area=24 perim=20
xdeep vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=128.7 perim=54.4
.ends pump_neg
