* both pairs under the sequencer
.include $ROOT/benches/macro.spice
.include $ROOT/benches/sequencer_pads.spice

xsequencer clock reset_n enable target_a1 target_a0 target_b1 target_b0 negative_a negative_b
+ run select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_on_b vddl 0
+ sequencer_io dwell={dwell_cycles} release_time={release_cycles}
