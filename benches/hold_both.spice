* both pairs held at tap_p3 and tap_n2 with the clock running, with no acting logic:
* run, every select and both negative switches are held static through the vddl
* buffers as the sequencer holds them
.include $ROOT/benches/hold_b.spice

vrun run_source 0 {vddl}
rrun run_source run_in 1k
xbuffer_run run_in run vddl 0 buffer_vddl
xbuffer_sa1 hold_b select_a1 vddl 0 buffer_vddl
xbuffer_sa2 hold_b select_a2 vddl 0 buffer_vddl
xbuffer_sa3 hold_b select_a3 vddl 0 buffer_vddl
xbuffer_na hold_b negative_on_a vddl 0 buffer_vddl
xbuffer_ra open_b release_a vddl 0 buffer_vddl
xbuffer_ga open_b ground_a vddl 0 buffer_vddl

* The electrodes start below their settled levels at every corner and charge toward
* them, so a figure taken while every electrode still rises is a lower bound.
.ic v(pair_a_pos)={3*vdd-2.2} v(pair_b_pos)={3*vdd-2.2}
.ic v(pair_a_neg)={-2*vdd+0.8} v(pair_b_neg)={-2*vdd+0.8}
