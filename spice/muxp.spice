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
* through D1 and forward-biased the drain of S_P1. That hold is on the supply.
* node2 has no hold at tap_p2, whose hold input is tied off, because a static switch
* there joins tap_p2 to an electrode still below it through D2 and D3 at the step to
* select 3, with no limiter between them. Cell 2 keeps running under select 3, so it
* holds node2 at tap_p2 by its own charge per cycle.
* The NMOS of cell 2 sit in the substrate, so its stack nodes are kept at vdd, not at
* tap_p2, to stay within 5.5 V of their body.
xlimit1 phi1 phi2 sel1 node1 vss vdd vss sel2_d1b vdd mp_limiter
xlimit2 fly1a fly1b sel2 node2 vdd tap_p2 vss tap_p2 vdd mp_limiter
xlimit3 fly2a fly2b sel3 node3 tap_p2 tap_p3 tap_p2 tap_p3 tap_p3 mp_limiter
* C_H, 12 x 12 um, about 0.3 pF: each dump of cell 3 steps node3 and D2's well on the
* pump edge, before cell 2 dumps, and D2's well capacitor carries the step onto node2.
* Without C_H node2 rose 0.34 V above tap_p2 in the stress run at tt (0.63 V in the
* limiter bench), and with it at most 0.14 V. Its bottom plate is on vdd, because
* node2 spans 0 to tap_p2 and so stays within one VDD of vdd, where a plate on tap_p2
* would see up to 6.9 V once node2 has followed a released electrode down.
xhold2 node2 vdd sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* blocking chain
* The first dump of cell 2 lifts node2 past node1 by up to a threshold within a few
* ns, where neither cross-coupled selector conducts. D1's well is therefore tied to
* tap_p2 while select 2 is up, so it stands above node2 before cell 2 dumps, and to
* vdd otherwise through a switch gated by node2, which lets the well down no further
* than a threshold above node2 after a hold. Its cathode selector is gated by the
* same rail, so it never conducts from the tied well into node2.
* D2 keeps its cross-coupled selectors (rail and top on node2), with its tie held off
* and its rail driver unused. D3 carries only the electrode's leakage in a hold, far
* below a threshold, so its n-well sits on node3 itself. The electrode stood above
* node3 by at most 0.16 V under the other pair's ramp and 0.22 V over the whole
* muxp_actuate run at ff_hot, on the schematic.
xblock1 node1 node2 well1 rail1 rail1 vdd tap_p2 sel2b rail1 tap_p2 sel2b vss mp_diode
xblock2 node2 node3 well2 node2 spare2 vdd tap_p2 tap_p2 node2 tap_p3 tap_p3 vss mp_diode
xblock3 node3 electrode mp_diode_tied

xrelease rel relb phi1 phi2 electrode vdd vss mp_release

.ends

.subckt muxp select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode
xcore select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss electrode
+ well1 well2 node3 muxp_core
xwells vss vdd vddl tap_p2 tap_p3 well1 well2 node3 muxp_wells
.ends

.subckt muxp_wells vss vdd vddl tap_p2 tap_p3 well1 well2 node3
* well junctions of the drawn core, which extraction does not produce
* Each is the sum over the leaves' drawn wells of one net, area in um2 and perimeter
* in um. A deep n-well counts with its n-well ring, 0.55 um outside it. ps2dn is the
* nearest kit model of an n-well or deep n-well to the substrate.

* n-wells at vdd: four input shifters, cell 1 and the release drivers
xnwell1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=91.72 perim=129.9
* n-wells at vddl: the input inverters of the four input shifters
xnwell_vddl vss vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=16.2 perim=34.16
* n-wells at tap_p2: cell 2, the PMOS of xup2 and xup3a, and 2.85 x 2 um each for the
* tie of D1 and the rail drivers of D1 and D2
xnwell2 vss tap_p2 sky130_fd_pr__model__parasitic__diode_ps2dn area=340.7 perim=275.1
* deep n-wells at tap_p3 under cell 3 (34 x 10.82) and xup3b (50.9 x 10.67), and the
* 2.85 x 2 um n-well of the tie of D2
xnwell3 vss tap_p3 sky130_fd_pr__model__parasitic__diode_ps2dn area=916.68 perim=222.48
* their p-wells at tap_p2, 8.81 x 2.05 under cell 3's NMOS and 4.94 x 2.05 under the
* keepers of xup3b
xwell3 tap_p2 tap_p3 well_pw2nd area=28.19 perim=35.7
* blocking elements, one n-well each, 5.32 x 5 um for D1 and D2 and 2.85 x 2 um for D3
xwellblock1 vss well1 sky130_fd_pr__model__parasitic__diode_ps2dn area=26.6 perim=20.64
xwellblock2 vss well2 sky130_fd_pr__model__parasitic__diode_ps2dn area=26.6 perim=20.64
xwellblock3 vss node3 sky130_fd_pr__model__parasitic__diode_ps2dn area=5.7 perim=9.7

.ends
