stress: idle pump with the electrodes released, minimum-dwell ramp, hold, release and reselect, enable low and high
.include $ROOT/benches/hvgm_bench.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=0 release_cycles=0

* pump charged and idle with both pairs released until 10 ms, ramp both at the shortest dwell,
* pair a down to tap_p1 at 20 ms, enable low at 28 ms and high again at 36 ms
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 pwl(0 0 500u 0 500.02u {vddl} 28m {vddl} 28.00002m 0 36m 0 36.00002m {vddl})
vta1 target_a1_source 0 pwl(0 0 10m 0 10.00002m {vddl} 20m {vddl} 20.00002m 0)
vta0 target_a0_source 0 pwl(0 0 10m 0 10.00002m {vddl})
vtb1 target_b1_source 0 pwl(0 0 10m 0 10.00002m {vddl})
vtb0 target_b0_source 0 pwl(0 0 10m 0 10.00002m {vddl})
vna negative_a_source 0 pwl(0 0 10m 0 10.00002m {vddl})
vnb negative_b_source 0 pwl(0 0 10m 0 10.00002m {vddl})

.tran 1u 45m 0 20u
.control
save all
run
write stress.raw
.endc
.end
