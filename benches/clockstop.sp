clockstop: both pairs held at tap_p3 and tap_n2, then the clock stops with the pairs held
.include $ROOT/benches/macro.spice
.include $ROOT/benches/supplies_charged.spice
.include $ROOT/benches/hold_both.spice
.option trtol=1

* Gear as in the other rated benches, but no device bypass, because the figure is the
* time that leakage takes to move the taps
.option method=gear

* 2 kHz until 10 ms, then the clock stays low for the rest of the run
vclock clock_source 0 pulse(0 {vddl} 250u 20n 20n 250u 500u 20)

.tran 1u 400m 0 100u
.control
save all
run
write stress.raw
.endc
.end
