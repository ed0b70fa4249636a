stress_reset: both pairs held, then reset held for 60 ms with the clock running, then released
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=0 release_cycles=0

* Both pairs ramp at the shortest dwell from 8 ms and hold at tap_p3 by 20 ms. Reset
* is held from 20 ms to 80 ms: the sequencer opens every switch, grounds and releases
* both pairs with the clock running, and stops the pump while reset stays low. The run
* ends after the restart.
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl} 20.05m {vddl} 20.05002m 0 80.05m 0 80.05002m {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vta0 target_a0_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vtb1 target_b1_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vtb0 target_b0_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vna negative_a_source 0 pwl(0 0 8m 0 8.00002m {vddl})
vnb negative_b_source 0 pwl(0 0 8m 0 8.00002m {vddl})

.tran 1u 86m 0 20u
.control
save all
run
write stress.raw
.endc
.end
