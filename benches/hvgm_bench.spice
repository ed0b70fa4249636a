* whole macro under its sequencer, for the latch, wake, actuate and stress decks
* each deck includes its supplies, drives the *_source nodes and sets dwell_cycles
* and release_cycles
.include $ROOT/spice/hvgm.spice
.include $ROOT/benches/sequencer_io.spice


* pads, 1 kOhm drivers
rclock clock_source clock 1k
rreset reset_source reset_n 1k
renable enable_source enable 1k
rta1 target_a1_source target_a1 1k
rta0 target_a0_source target_a0 1k
rtb1 target_b1_source target_b1 1k
rtb0 target_b0_source target_b0 1k
rna negative_a_source negative_a 1k
rnb negative_b_source negative_b 1k
cpads clock 0 0.1p

* logic
xsequencer clock reset_n enable target_a1 target_a0 target_b1 target_b0 negative_a negative_b
+ run select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_on_b vddl 0
+ sequencer_io dwell={dwell_cycles} release_time={release_cycles}

* the macro
xhvgm clock_buffered run
+ select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_on_b
+ pair_a_pos pair_a_neg pair_b_pos pair_b_neg vdd vddl 0 hvgm
xclock_buffer clock clock_buffered vddl 0 buffer_vddl

* electrodes, 10 pF each and their route to the pad
cpair_a_pos pair_a_pos 0 10.5p
cpair_a_neg pair_a_neg 0 10.5p
cpair_b_pos pair_b_pos 0 10.5p
cpair_b_neg pair_b_neg 0 10.5p
