* the macro, its clock pad and the four electrodes
.include $ROOT/spice/hvgm.spice

rclock clock_source clock 1k
cpads clock 0 0.1p
xclock_buffer clock clock_buffered vddl 0 buffer_vddl

xhvgm clock_buffered run
+ select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ select_b1 select_b2 select_b3 release_b ground_b negative_on_b
+ pair_a_pos pair_a_neg pair_b_pos pair_b_neg vdd vddl 0 hvgm

* electrodes, 10 pF each and their route to the pad
cpair_a_pos pair_a_pos 0 10.5p
cpair_a_neg pair_a_neg 0 10.5p
cpair_b_pos pair_b_pos 0 10.5p
cpair_b_neg pair_b_neg 0 10.5p
