* positive pump, two cross-coupled doubler stages

.subckt pump_pos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b vss
xstage1 phase_a phase_b vdd tap_p2 fly1a fly1b vss well1a well1b pump_xpos

* second-stage plates swing vdd to tap_p2, driven from the stage-1 flying nodes
* driver NMOS stay in the substrate, because a p-well at vdd would forward-bias into the deep n-well while tap_p2 starts below vdd
* The stage-2 input NMOS sit in a p-well held at the lower of vdd and tap_p2 (body2). At
* tap_p2 it was forward-biased by up to 0.8 V whenever a flying node dipped below tap_p2
* at the first edges from zero.
xdrive fly1b fly1a plate2a plate2b tap_p2 vdd vss body2 pump_drive
xstage2 plate2a plate2b tap_p2 tap_p3 fly2a fly2b body2 well2a well2b pump_xpos

* wells, drawn from the kit's rules as in muxp
* stage-2 NMOS and the body2 selectors of xdrive in an 8 x 2.2 um p-well over a
* 10.1 x 4.3 um deep n-well at tap_p2 (ring outline 10.9 x 5.1 um)
xwell_switch body2 tap_p2 well_pw2nd area=17.6 perim=20.4
xdeep vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=55.6 perim=32
* Every output PMOS sits in its own n-well, 5 x 3 um with its two selectors, held at the
* higher of its flying node and the tap. A well tied to the tap forward-biased into the
* flying node by over 1 V at the first edges after a start from zero.
xnwell1a vss well1a sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=16
xnwell1b vss well1b sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=16
xnwell2a vss well2a sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=16
xnwell2b vss well2b sky130_fd_pr__model__parasitic__diode_ps2dn area=15 perim=16
* plate drivers at tap_p2, 4 x 5.4 um
xnwell_drive vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=21.6 perim=18.8
.ends pump_pos
