stress_reset: both pairs held, then reset held for 60 ms with the clock running, then released
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/rated.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=0 release_cycles=0

* Both pairs ramp at the shortest dwell from power-up and hold at tap_p3 from 14.5 ms.
* Reset is held from 18.65 ms to 78.65 ms: the sequencer opens every switch, grounds
* and releases both pairs, and keeps the pump running while reset is held. The run
* ends after both pairs have stepped up again.
* The clock drops to 2 kHz, the latch frequency, for most of the reset, because each
* clock edge costs about 45 timepoints. The three pulse trains follow each other in
* series with no overlap, and each ends after its last pulse, so it places no
* breakpoints later on.
vclock_fast clock_source clock_slow pulse(0 {vddl} 100u 20n 20n 100u 200u 130)
vclock_slow clock_slow clock_restart pulse(0 {vddl} 26.25m 20n 20n 250u 500u 104)
vclock_restart clock_restart 0 pulse(0 {vddl} 78.1m 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl} 18.65m {vddl} 18.65002m 0 78.65m 0 78.65002m {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 pwl(0 0 600u 0 600.02u {vddl})
vta0 target_a0_source 0 pwl(0 0 600u 0 600.02u {vddl})
vtb1 target_b1_source 0 pwl(0 0 600u 0 600.02u {vddl})
vtb0 target_b0_source 0 pwl(0 0 600u 0 600.02u {vddl})
vna negative_a_source 0 pwl(0 0 600u 0 600.02u {vddl})
vnb negative_b_source 0 pwl(0 0 600u 0 600.02u {vddl})

.tran 1u 85m 0 20u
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
