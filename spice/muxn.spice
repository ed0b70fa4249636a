.subckt muxn ground negative vdd vddl vss tap_n1 tap_n2 electrode
xcore ground negative vdd vddl vss tap_n1 tap_n2 electrode block_well muxn_core
xwells vss tap_n1 tap_n2 block_well muxn_wells
.ends

.subckt muxn_wells vss tap_n1 tap_n2 block_well
* well junctions of the drawn core, which extraction does not produce
* The core has one deep n-well at vss, its n-well covering all but three isolated
* p-wells, each at least 1.03 um inside its edge. Outlines are in um.

* deep n-well 55.2 x 42.25
xdeep vss vss sky130_fd_pr__model__parasitic__diode_ps2dn area=2332.2 perim=194.9

* p-well of mn_block, 12.81 x 13.2
xwell_block block_well vss well_pw2nd area=169.09 perim=52.02

* p-well at tap_n2 (mn_sink, mn_drive and mn_shift_down of the sink gate), 40.25 x 3.2
xwell_sink tap_n2 vss well_pw2nd area=128.8 perim=86.9

* p-well at tap_n1 (both mn_shift_down to tap_n1 and the release mn_drive), 51.5 x 3.2
xwell_ground tap_n1 vss well_pw2nd area=164.8 perim=109.4

.ends

.subckt muxn_core ground negative vdd vddl vss tap_n1 tap_n2 electrode block_well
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
.ends
