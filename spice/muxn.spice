.subckt muxn ground negative vdd vddl vss tap_n1 tap_n2 electrode

* ground path, S0 gate at tap_n1 while ground is asserted
xup_ground ground ground_vdd ground_vddb vddl vdd vss mn_shift_up
xdown_ground ground_vdd ground_vddb ground_n1 ground_n1b vdd vss tap_n1 vss mn_shift_down
xdrive_release ground_n1 release_gate vss tap_n1 vss mn_drive
xrelease release_gate electrode vss mn_release

* negative path, S1 gate at tap_n1 while negative is asserted
xup_negative negative negative_vdd negative_vddb vddl vdd vss mn_shift_up
xdown_negative negative_vdd negative_vddb negative_n1 negative_n1b vdd vss tap_n1 vss mn_shift_down

* S1's gate domain is referenced to tap_n2, the pump side of R_N, never to
* sink_source or the electrode. The gate then stays within VDD of tap_n2 and
* the drop across R_N stays below VDD - VTH at any electrode voltage.
xdown_sink negative_n1 negative_n1b sink_on sink_off vss tap_n1 tap_n2 vss mn_shift_down
xdrive_sink sink_off sink_gate tap_n1 tap_n2 vss mn_drive

xsink sink_gate sink_drain sink_source tap_n2 vss mn_sink
xblock electrode sink_drain vss mn_block

.ends
