* pair b held at tap_p3 and tap_n2 by static levels through the vddl buffers, as the
* sequencer holds it, so that it can start from a settled charge
vhold_b hold_b_source 0 {vddl}
rhold_b hold_b_source hold_b 1k
vopen_b open_b_source 0 0
ropen_b open_b_source open_b 1k
xbuffer_sb1 hold_b select_b1 vddl 0 buffer_vddl
xbuffer_sb2 hold_b select_b2 vddl 0 buffer_vddl
xbuffer_sb3 hold_b select_b3 vddl 0 buffer_vddl
xbuffer_nb hold_b negative_on_b vddl 0 buffer_vddl
xbuffer_rb open_b release_b vddl 0 buffer_vddl
xbuffer_gb open_b ground_b vddl 0 buffer_vddl
