clockstop: both pairs held at tap_p3 and tap_n2, then the clock stops with the pairs held
.include $ROOT/benches/macro.spice
.include $ROOT/benches/supplies_charged.spice
.include $ROOT/benches/hold_b.spice

* the hold of the latch bench, static selects and run through the vddl buffers
vrun run_source 0 {vddl}
rrun run_source run_in 1k
xbuffer_run run_in run vddl 0 buffer_vddl
xbuffer_sa1 hold_b select_a1 vddl 0 buffer_vddl
xbuffer_sa2 hold_b select_a2 vddl 0 buffer_vddl
xbuffer_sa3 hold_b select_a3 vddl 0 buffer_vddl
xbuffer_na hold_b negative_on_a vddl 0 buffer_vddl
xbuffer_ra open_b release_a vddl 0 buffer_vddl
xbuffer_ga open_b ground_a vddl 0 buffer_vddl
.ic v(pair_a_pos)={3*vdd-2.2} v(pair_b_pos)={3*vdd-2.2}
.ic v(pair_a_neg)={-2*vdd+0.8} v(pair_b_neg)={-2*vdd+0.8}
.option trtol=1

* 2 kHz until 10 ms, then the clock stays low for the rest of the run
vclock clock_source 0 pulse(0 {vddl} 250u 20n 20n 250u 500u 20)

.tran 1u 400m 0 100u
.control
save all
run
write stress.raw
.endc
.end
