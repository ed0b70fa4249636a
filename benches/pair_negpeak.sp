pair_negpeak: pad current of pair_core's negative side, ground to negative and back
.include $ROOT/spice/wells.spice
.include $ROOT/spice/muxp.spice
.include $ROOT/spice/muxn.spice

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* Taps are ideal sources behind 10 kOhm, onto stacked 10 pF reservoirs as in the
* pumps. They are far stiffer than a pump at 5 kHz, which only raises the peak.
vtap_n1 tap_n1_source 0 {-vdd}
rtap_n1 tap_n1_source tap_n1 10k
vtap_n2 tap_n2_source 0 {-2 * vdd}
rtap_n2 tap_n2_source tap_n2 10k
creservoir_n1 0 tap_n1 10p
creservoir_n2 tap_n1 tap_n2 10p
vtap_p2 tap_p2_source 0 {2 * vdd}
rtap_p2 tap_p2_source tap_p2 10k
vtap_p3 tap_p3_source 0 {3 * vdd}
rtap_p3 tap_p3_source tap_p3 10k
creservoir_p2 tap_p2 vdd 10p
creservoir_p3 tap_p3 tap_p2 10p
.ic v(tap_n1)={-vdd} v(tap_n2)={-2 * vdd} v(tap_p2)={2 * vdd} v(tap_p3)={3 * vdd}
.ic v(negative_electrode)=0 v(positive_electrode)=0

* positive side released and idle, its limiter phases parked
vselect select_source 0 0
rselect1 select_source select1 1k
rselect2 select_source select2 1k
rselect3 select_source select3 1k
rrelease select_source release 1k
rphi1 select_source phi1 1k
rphi2 select_source phi2 1k
rfly1a vdd fly1a 1k
rfly1b tap_p2 fly1b 1k
rfly2a tap_p2 fly2a 1k
rfly2b tap_p3 fly2b 1k

* sequencer outputs, one 5 kHz period with neither asserted at each change
vground ground_source 0 pwl(0 {vddl} 800u {vddl} 800.02u 0 4200u 0 4200.02u {vddl})
rground ground_source ground 1k
vnegative negative_source 0 pwl(0 0 1000u 0 1000.02u {vddl} 4000u {vddl} 4000.02u 0)
rnegative negative_source negative 1k

xpair select1 select2 select3 release phi1 phi2 fly1a fly1b fly2a fly2b ground negative
+ vdd vddl 0 tap_p2 tap_p3 tap_n1 tap_n2 positive_pad negative_pad well1 well2 node3 block_well pair_core
xpositive_wells 0 vdd vddl tap_p2 tap_p3 well1 well2 node3 muxp_wells
xnegative_wells 0 tap_n1 tap_n2 block_well muxn_wells

* pad current probe, electrodes and their routes
vpad negative_pad negative_electrode 0
cnegative negative_electrode 0 10p
cnegative_route negative_electrode 0 0.5p
vpositive positive_pad positive_electrode 0
cpositive positive_electrode 0 10p
cpositive_route positive_electrode 0 0.5p

.save i(vpad) v(negative_electrode) v(tap_n2)
.tran 0.2u 4500u 0 0.5u

.control
run
let pad_ua = abs(i(vpad)) * 1e6
meas tran peak_to_negative max pad_ua from=980u to=4000u
meas tran peak_to_ground max pad_ua from=4000u to=4500u
let peak = max(peak_to_negative, peak_to_ground)
echo "peak_ua = $&peak"
.endc
.end
