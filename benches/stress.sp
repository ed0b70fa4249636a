stress: idle pump, minimum-dwell ramp, a one-cycle reset, hold, release and reselect, enable low and high
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/rated.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=0 release_cycles=0

* The pump is charged and idle with both pairs released until 8 ms (3.465 V and 0 C
* give the idle stress). Both pairs then ramp at the shortest dwell, a reset pulse of
* one clock period falls in the ramp at 12 ms, and both ramp again to tap_p3. Pair a
* steps down to tap_p1 at 28 ms, enable is low from 36 ms to 44 ms, and the run ends
* in the ramp after the restart.
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl} 12.05m {vddl} 12.05002m 0 12.25m 0 12.25002m {vddl})
venable enable_source 0 pwl(0 {vddl} 36m {vddl} 36.00002m 0 44m 0 44.00002m {vddl})
vta1 target_a1_source 0 pwl(0 0 8m 0 8.00002m {vddl} 28m {vddl} 28.00002m 0)
vta0 target_a0_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vtb1 target_b1_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vtb0 target_b0_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vna negative_a_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vnb negative_b_source 0 pwl(0 0 8m 0 8.00002m {vddl})

.tran 1u 50m 0 20u
.control
* Only the node voltages that the ratings read are saved: save all also keeps three
* internal body nodes of each transistor, and wrote over 1 GB a run.
* ngspice lowers the case of a control line, though not of a value that setcs sets
setcs rating_script = '$ROOT/scripts/stress.py'
save `python3 $rating_script --netlist run.sp --saves`
run
write stress.raw
.endc
.end
