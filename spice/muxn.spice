.subckt muxn ground negative vdd vddl vss tap_n1 tap_n2 electrode

* ground path, S0 gate at tap_n1 while ground is asserted
xup_ground ground ground_vdd ground_vddb vddl vdd vss mn_shift_up
xdown_ground ground_vdd ground_vddb ground_n1 ground_n1b vdd vss tap_n1 vss mn_shift_down
xdrive_release ground_n1 release_gate vss tap_n1 vss mn_drive
xrelease release_gate electrode vss tap_n1 mn_release

* negative path, S1 gate at tap_n1 while negative is asserted
xup_negative negative negative_vdd negative_vddb vddl vdd vss mn_shift_up
xdown_negative negative_vdd negative_vddb negative_n1 negative_n1b vdd vss tap_n1 vss mn_shift_down

* S1's gate domain is referenced to tap_n2, the pump side of R_N, never to
* sink_source or the electrode. The gate then stays within VDD of tap_n2 and
* the drop across R_N stays below VDD - VTH at any electrode voltage.
xdown_sink negative_n1 negative_n1b sink_on sink_off vss tap_n1 tap_n2 vss mn_shift_down
xdrive_sink sink_off sink_gate tap_n1 tap_n2 vss mn_drive

xsink sink_gate sink_drain sink_source tap_n2 vss mn_sink
xblock electrode sink_drain block_well mn_block

* well junctions of the drawn cells, which extraction does not produce
* Every isolated p-well sits in its own deep n-well at vss. Its n-well ring reaches from
* 0.4 um outside to 1.03 um inside the deep n-well edge, and the devices stay 0.34 um
* inside the ring. Outlines are in um, the p-well inside the ring first.

* mn_block, p-well 20 x 14, deep n-well 22.1 x 16.1
xwell_block block_well vss well_pw2nd area=280 perim=68
xdeep_block vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=355.8 perim=76.4

* mn_sink, p-well 5 x 4, deep n-well 7.1 x 6.1
xwell_sink tap_n2 vss well_pw2nd area=20 perim=18
xdeep_sink vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=43.3 perim=26.4

* mn_drive, p-well 23 x 4, deep n-well 25.1 x 6.1
xwell_drive_sink tap_n2 vss well_pw2nd area=92 perim=54
xdeep_drive_sink vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=153.1 perim=62.4
xwell_drive_release tap_n1 vss well_pw2nd area=92 perim=54
xdeep_drive_release vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=153.1 perim=62.4

* mn_shift_down, p-well 13 x 5.5, deep n-well 15.1 x 7.6
xwell_down_sink tap_n2 vss well_pw2nd area=71.5 perim=37
xdeep_down_sink vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=114.8 perim=45.4
xwell_down_ground tap_n1 vss well_pw2nd area=71.5 perim=37
xdeep_down_ground vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=114.8 perim=45.4
xwell_down_negative tap_n1 vss well_pw2nd area=71.5 perim=37
xdeep_down_negative vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=114.8 perim=45.4

.ends
