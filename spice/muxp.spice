* positive electrode multiplexer: limiter cells, blocking chain, release path

.subckt muxp_core select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode
+ well1 well2 node3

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
* Cell 1 dumps in phi2, about 50 ns after cells 2 and 3 dump on the pump edge, so
* node1 is held at vdd whenever select 2 is up. Left floating, it rose with node2
* through D1 and forward-biased the drain of S_P1.
* The NMOS of cell 2 sit in the substrate, so its stack nodes are kept at vdd, not at
* tap_p2, to stay within 5.5 V of their body.
xlimit1 phi1 phi2 sel1 node1 vss vdd vss sel2_d1b vdd mp_limiter
xlimit2 fly1a fly1b sel2 node2 vdd tap_p2 vss tap_p2 vdd mp_limiter
xlimit3 fly2a fly2b sel3 node3 tap_p2 tap_p3 tap_p2 tap_p3 tap_p3 mp_limiter

* blocking chain
* D1 and D2 either block a whole VDD or carry the leakage of every well downstream, so
* their cross-coupled selectors hold the well in a hold. D3 carries only the electrode's
* leakage in a hold, far below a threshold, so its n-well sits on node3 itself. The
* electrode stood above node3 by at most 0.16 V under the other pair's ramp and 0.22 V
* over the whole muxp_actuate run at ff_hot, on the schematic.
xblock1 node1 node2 well1 mp_diode
xblock2 node2 node3 well2 mp_diode
xblock3 node3 electrode mp_diode_tied

xrelease rel relb phi1 phi2 electrode vdd vss mp_release

.ends

.subckt muxp select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode
xcore select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode
+ well1 well2 node3 muxp_core

* well junctions of the drawn core, which extraction does not produce
* wells, drawn from the kit's rules: diffusion in an n-well by 0.33 um, n-diffusion 0.34 um
* from an n-well, deep n-well at least 3 um wide with its n-well ring 1.03 um inside and
* 0.4 um outside its edge, a device 1 um longer than its gate for source and drain.
* ps2dn is the nearest kit model of an n-well or deep n-well to the substrate.

* domain 1, n-well at vdd, 28 x 3.2 um: input shifters, cell 1, release drivers
xnwell1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=89.6 perim=62.4
* domain 2, n-well at tap_p2, 24 x 6.2 um: cell 2 and the PMOS of xup2 and xup3a
xnwell2 vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=148.8 perim=60.4
* domain 3, n-well at tap_p3, 22 x 5 um for the PMOS of cell 3 and xup3b, abutting the
* ring of a 18.6 x 3.7 um deep n-well at tap_p3 (ring outline 19.4 x 4.5 um), whose
* 16.5 x 1.6 um p-well at tap_p2 holds the NMOS of cell 3 and the keepers of xup3b
xnwell3 vss tap_p3 sky130_fd_pr__model__parasitic__diode_ps2dn area=197.3 perim=63
xwell3 tap_p2 tap_p3 well_pw2nd area=26.4 perim=36.2
* blocking elements, one n-well each, 5.8 x 5.4 um for D1 and D2 and 2.2 x 2.4 um for D3
xwellblock1 vss well1 sky130_fd_pr__model__parasitic__diode_ps2dn area=31.3 perim=22.4
xwellblock2 vss well2 sky130_fd_pr__model__parasitic__diode_ps2dn area=31.3 perim=22.4
xwellblock3 vss node3 sky130_fd_pr__model__parasitic__diode_ps2dn area=5.3 perim=9.2

.ends
