* positive electrode multiplexer: limiter cells, blocking chain, release path

.subckt muxp select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode

* selects and release to vdd level
xshift1 select1 sel1 sel1b vddl vdd vss mp_shift_in
xshift2 select2 sel2_d1 sel2_d1b vddl vdd vss mp_shift_in
xshift3 select3 sel3_d1 sel3_d1b vddl vdd vss mp_shift_in
xshiftr release rel relb vddl vdd vss mp_shift_in

* static selects up to their own domains
* domain-2 NMOS sit in the substrate, because a p-well at vdd over a deep n-well at tap_p2
* is forward-biased while tap_p2 starts below vdd
xup2 sel2_d1 sel2_d1b sel2 sel2b vss vdd tap_p2 vss vss mp_shift_up
xup3a sel3_d1 sel3_d1b sel3_d2 sel3_d2b vss vdd tap_p2 vss vss mp_shift_up
xup3b sel3_d2 sel3_d2b sel3 sel3b vdd tap_p2 tap_p3 vss tap_p2 mp_shift_up

* limiter cells, clocked in their own domains
xlimit1 phi1 phi2 sel1 node1 vss vdd vss mp_limiter
xlimit2 fly1a fly1b sel2 node2 vdd tap_p2 vss mp_limiter
xlimit3 fly2a fly2b sel3 node3 tap_p2 tap_p3 tap_p2 mp_limiter

* blocking chain
xblock1 node1 node2 vss mp_diode
xblock2 node2 node3 vss mp_diode
xblock3 node3 electrode vss mp_diode

xrelease rel phi1 phi2 electrode vdd vss mp_release

* wells of the stacked domains
* domain 2 n-well at tap_p2, 20 x 15 um, ps2dn as the nearest kit model of n-well to substrate
xnwell2 vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70
* domain 3 p-well at tap_p2, 15 x 12 um, over a deep n-well at tap_p3, 25 x 20 um
* pw2nd_11v0 stands for the p-well to deep n-well junction. rs_int is zeroed, because the kit's
* near-zero series resistance makes ngspice lose precision on nodes fed from the pump
xwell3 tap_p2 tap_p3 sky130_fd_pr__diode_pw2nd_11v0 area=180 perim=54 rs_int=0
xdeep3 vss tap_p3 sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90

.ends
