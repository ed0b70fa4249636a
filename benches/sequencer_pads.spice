* the sequencer's pads, 1 kOhm drivers; each deck places xsequencer and drives the *_source nodes
.include $ROOT/benches/sequencer_io.spice

rreset reset_source reset_n 1k
renable enable_source enable 1k
rta1 target_a1_source target_a1 1k
rta0 target_a0_source target_a0 1k
rtb1 target_b1_source target_b1 1k
rtb0 target_b0_source target_b0 1k
rna negative_a_source negative_a 1k
rnb negative_b_source negative_b 1k
