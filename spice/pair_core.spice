* drawn core of one pair: muxp_core and muxn_core side by side, one vss

.subckt pair_core select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b ground negative
+ vdd vddl vss tap_p2 tap_p3 tap_n1 tap_n2 positive_electrode negative_electrode well1 well2 node3 block_well
xpositive select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b vdd tap_p2 tap_p3 vddl vss
+ positive_electrode well1 well2 node3 muxp_core
xnegative ground negative vdd vddl vss tap_n1 tap_n2 negative_electrode block_well muxn_core
.ends
