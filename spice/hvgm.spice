* hvgm analog top: both pumps, their clocks and two electrode pairs
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_pos.spice
.include $ROOT/spice/pump_neg.spice
.include $ROOT/spice/muxp.spice
.include $ROOT/spice/muxn.spice
.include $ROOT/spice/pair_core.spice

.subckt hvgm clock run
+ select_a1 select_a2 select_a3 release_a ground_a negative_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_b
+ pair_a_pos pair_a_neg pair_b_pos pair_b_neg vdd vddl vss

* clocks and pumps
xclock clock run phase_a phase_b phi1 phi2 vdd vddl vss clock_gen
xpump_pos phase_a phase_b vdd tap_p2 tap_p3 fly1a fly1b fly2a fly2b vss pump_pos
xpump_neg phase_a phase_b vdd tap_n1 tap_n2 vss pump_neg

* pair a
* The drawn core holds no well junction, so its wells get theirs here.
xpair_a select_a1 select_a2 select_a3 release_a phi1 phi2 fly1a fly1b fly2a fly2b ground_a negative_a
+ vdd vddl vss tap_p2 tap_p3 tap_n1 tap_n2 pair_a_pos pair_a_neg well1_a well2_a node3_a block_well_a pair_core
xpositive_wells_a vss vdd vddl tap_p2 tap_p3 well1_a well2_a node3_a muxp_wells
xnegative_wells_a vss tap_n1 tap_n2 block_well_a muxn_wells

* pair b
xpair_b select_b1 select_b2 select_b3 release_b phi1 phi2 fly1a fly1b fly2a fly2b ground_b negative_b
+ vdd vddl vss tap_p2 tap_p3 tap_n1 tap_n2 pair_b_pos pair_b_neg well1_b well2_b node3_b block_well_b pair_core
xpositive_wells_b vss vdd vddl tap_p2 tap_p3 well1_b well2_b node3_b muxp_wells
xnegative_wells_b vss tap_n1 tap_n2 block_well_b muxn_wells

* estimated wire loads of the pump outputs
* These are the routes from the pumps to both cores, which are not drawn yet. The
* wiring inside each core comes from its extraction.
cwire_p2 tap_p2 vss 0.2p
cwire_p3 tap_p3 vss 0.2p
cwire_n1 tap_n1 vss 0.2p
cwire_n2 tap_n2 vss 0.2p
cwire_fly1a fly1a vss 0.1p
cwire_fly1b fly1b vss 0.1p
cwire_fly2a fly2a vss 0.1p
cwire_fly2b fly2b vss 0.1p
.ends
