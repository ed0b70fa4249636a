muxn wells: pair b held negative, pair a switched negative and ramped, then enable low
.include $ROOT/benches/hvgm_bench.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=16 release_cycles=0
.param t_ramp=20m t_low=26m t_stop=30m
.csparam t_ramp={t_ramp}

* the actuate sequence, with enable low at the end so both pairs return to ground
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 pwl(0 {vddl} {t_low} {vddl} {t_low+20n} 0)
vta1 target_a1_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vta0 target_a0_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vtb1 target_b1_source 0 {vddl}
vtb0 target_b0_source 0 {vddl}
vna negative_a_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vnb negative_b_source 0 {vddl}

.tran 1u {t_stop} 0 20u
.control
save pair_a_neg pair_b_neg xhvgm.tap_n1 xhvgm.tap_n2
+ xhvgm.xmuxn_a.block_well xhvgm.xmuxn_a.xcore.sink_drain xhvgm.xmuxn_a.xcore.sink_source xhvgm.xmuxn_a.xcore.sink_gate
+ xhvgm.xmuxn_a.xcore.release_gate xhvgm.xmuxn_a.xcore.xdrive_sink.pull_down xhvgm.xmuxn_a.xcore.xdrive_release.pull_down
+ xhvgm.xmuxn_a.xcore.sink_on xhvgm.xmuxn_a.xcore.sink_off xhvgm.xmuxn_a.xcore.xdown_sink.set xhvgm.xmuxn_a.xcore.xdown_sink.reset
+ xhvgm.xmuxn_a.xcore.ground_n1 xhvgm.xmuxn_a.xcore.ground_n1b xhvgm.xmuxn_a.xcore.xdown_ground.set xhvgm.xmuxn_a.xcore.xdown_ground.reset
+ xhvgm.xmuxn_a.xcore.negative_n1 xhvgm.xmuxn_a.xcore.negative_n1b xhvgm.xmuxn_a.xcore.xdown_negative.set xhvgm.xmuxn_a.xcore.xdown_negative.reset
+ xhvgm.xmuxn_b.block_well xhvgm.xmuxn_b.xcore.sink_drain xhvgm.xmuxn_b.xcore.sink_source xhvgm.xmuxn_b.xcore.sink_gate
+ xhvgm.xmuxn_b.xcore.release_gate xhvgm.xmuxn_b.xcore.xdrive_sink.pull_down xhvgm.xmuxn_b.xcore.xdrive_release.pull_down
+ xhvgm.xmuxn_b.xcore.sink_on xhvgm.xmuxn_b.xcore.sink_off xhvgm.xmuxn_b.xcore.xdown_sink.set xhvgm.xmuxn_b.xcore.xdown_sink.reset
+ xhvgm.xmuxn_b.xcore.ground_n1 xhvgm.xmuxn_b.xcore.ground_n1b xhvgm.xmuxn_b.xcore.xdown_ground.set xhvgm.xmuxn_b.xcore.xdown_ground.reset
+ xhvgm.xmuxn_b.xcore.negative_n1 xhvgm.xmuxn_b.xcore.negative_n1b xhvgm.xmuxn_b.xcore.xdown_negative.set xhvgm.xmuxn_b.xcore.xdown_negative.reset

* forward bias of a p-well over an n+ node, worst over the run, and the larger of two
define forward(well, node) vecmax(well - node)
define higher(first, second) (first + second + abs(first - second)) / 2

* known answers before any waveform: 0.5 V at the first or at the last point, the
* swapped sign, and the larger of two in both orders
let probe_well = -1 - vector(3)
let probe_node = -1.5 + 0.5 * vector(3)
let probe_late = -1 - 1.25 * vector(3)
let probe_error = abs(forward(probe_well, probe_node) - 0.5) + abs(forward(probe_well, probe_late) - 0.5)
+ + abs(forward(probe_node, probe_well) - 2.5) + abs(higher(0.2, 0.5) - 0.5) + abs(higher(0.5, 0.2) - 0.5)
+ + abs(higher(-0.3, -0.1) + 0.1)
if probe_error > 1e-9
  echo "error: well forward-bias measure failed its known answers ($&probe_error)"
  quit 1
end

run

* the first 200 us follow the charged initial conditions, not an operating state
let window = time ge 200u
let well_a = v(xhvgm.xmuxn_a.block_well) * window - 9 * (1 - window)
let well_b = v(xhvgm.xmuxn_b.block_well) * window - 9 * (1 - window)

* blocking elements against the electrode, sink_drain and the deep n-well at vss
let block_a_v = higher(higher(forward(well_a, v(pair_a_neg)),
+ forward(well_a, v(xhvgm.xmuxn_a.xcore.sink_drain))), vecmax(well_a))
let block_b_v = higher(higher(forward(well_b, v(pair_b_neg)),
+ forward(well_b, v(xhvgm.xmuxn_b.xcore.sink_drain))), vecmax(well_b))
echo "block_a_forward_v = $&block_a_v"
echo "block_b_forward_v = $&block_b_v"

* p-wells at tap_n2: S1, its drive and its shifter
let tap_n2 = v(xhvgm.tap_n2) * window - 9 * (1 - window)
let tap_n1 = v(xhvgm.tap_n1) * window - 9 * (1 - window)
let sink_a_v = higher(forward(tap_n2, v(xhvgm.xmuxn_a.xcore.sink_drain)), forward(tap_n2, v(xhvgm.xmuxn_a.xcore.sink_source)))
let sink_b_v = higher(forward(tap_n2, v(xhvgm.xmuxn_b.xcore.sink_drain)), forward(tap_n2, v(xhvgm.xmuxn_b.xcore.sink_source)))
let drive_sink_a_v = higher(forward(tap_n2, v(xhvgm.xmuxn_a.xcore.sink_gate)), forward(tap_n2, v(xhvgm.xmuxn_a.xcore.xdrive_sink.pull_down)))
let drive_sink_b_v = higher(forward(tap_n2, v(xhvgm.xmuxn_b.xcore.sink_gate)), forward(tap_n2, v(xhvgm.xmuxn_b.xcore.xdrive_sink.pull_down)))
let shift_sink_a_v = higher(higher(forward(tap_n2, v(xhvgm.xmuxn_a.xcore.sink_on)), forward(tap_n2, v(xhvgm.xmuxn_a.xcore.sink_off))),
+ higher(forward(tap_n2, v(xhvgm.xmuxn_a.xcore.xdown_sink.set)), forward(tap_n2, v(xhvgm.xmuxn_a.xcore.xdown_sink.reset))))
let shift_sink_b_v = higher(higher(forward(tap_n2, v(xhvgm.xmuxn_b.xcore.sink_on)), forward(tap_n2, v(xhvgm.xmuxn_b.xcore.sink_off))),
+ higher(forward(tap_n2, v(xhvgm.xmuxn_b.xcore.xdown_sink.set)), forward(tap_n2, v(xhvgm.xmuxn_b.xcore.xdown_sink.reset))))
echo "sink_a_forward_v = $&sink_a_v"
echo "sink_b_forward_v = $&sink_b_v"
echo "drive_sink_a_forward_v = $&drive_sink_a_v"
echo "drive_sink_b_forward_v = $&drive_sink_b_v"
echo "shift_sink_a_forward_v = $&shift_sink_a_v"
echo "shift_sink_b_forward_v = $&shift_sink_b_v"

* p-wells at tap_n1: S0's drive and the ground and negative shifters
let drive_release_a_v = higher(forward(tap_n1, v(xhvgm.xmuxn_a.xcore.release_gate)), forward(tap_n1, v(xhvgm.xmuxn_a.xcore.xdrive_release.pull_down)))
let drive_release_b_v = higher(forward(tap_n1, v(xhvgm.xmuxn_b.xcore.release_gate)), forward(tap_n1, v(xhvgm.xmuxn_b.xcore.xdrive_release.pull_down)))
let shift_ground_a_v = higher(higher(forward(tap_n1, v(xhvgm.xmuxn_a.xcore.ground_n1)), forward(tap_n1, v(xhvgm.xmuxn_a.xcore.ground_n1b))),
+ higher(forward(tap_n1, v(xhvgm.xmuxn_a.xcore.xdown_ground.set)), forward(tap_n1, v(xhvgm.xmuxn_a.xcore.xdown_ground.reset))))
let shift_ground_b_v = higher(higher(forward(tap_n1, v(xhvgm.xmuxn_b.xcore.ground_n1)), forward(tap_n1, v(xhvgm.xmuxn_b.xcore.ground_n1b))),
+ higher(forward(tap_n1, v(xhvgm.xmuxn_b.xcore.xdown_ground.set)), forward(tap_n1, v(xhvgm.xmuxn_b.xcore.xdown_ground.reset))))
let shift_negative_a_v = higher(higher(forward(tap_n1, v(xhvgm.xmuxn_a.xcore.negative_n1)), forward(tap_n1, v(xhvgm.xmuxn_a.xcore.negative_n1b))),
+ higher(forward(tap_n1, v(xhvgm.xmuxn_a.xcore.xdown_negative.set)), forward(tap_n1, v(xhvgm.xmuxn_a.xcore.xdown_negative.reset))))
let shift_negative_b_v = higher(higher(forward(tap_n1, v(xhvgm.xmuxn_b.xcore.negative_n1)), forward(tap_n1, v(xhvgm.xmuxn_b.xcore.negative_n1b))),
+ higher(forward(tap_n1, v(xhvgm.xmuxn_b.xcore.xdown_negative.set)), forward(tap_n1, v(xhvgm.xmuxn_b.xcore.xdown_negative.reset))))
echo "drive_release_a_forward_v = $&drive_release_a_v"
echo "drive_release_b_forward_v = $&drive_release_b_v"
echo "shift_ground_a_forward_v = $&shift_ground_a_v"
echo "shift_ground_b_forward_v = $&shift_ground_b_v"
echo "shift_negative_a_forward_v = $&shift_negative_a_v"
echo "shift_negative_b_forward_v = $&shift_negative_b_v"

* tap_n2 and pair b's sink_drain while pair a switches negative
let t_before = t_ramp - 200u
let t_after = t_ramp + 5m
meas tran tap_n2_before avg v(xhvgm.tap_n2) from=$&t_before to=$&t_ramp
meas tran tap_n2_peak max v(xhvgm.tap_n2) from=$&t_ramp to=$&t_after
meas tran drain_b_before avg v(xhvgm.xmuxn_b.xcore.sink_drain) from=$&t_before to=$&t_ramp
meas tran drain_b_peak max v(xhvgm.xmuxn_b.xcore.sink_drain) from=$&t_ramp to=$&t_after
meas tran electrode_b_before avg v(pair_b_neg) from=$&t_before to=$&t_ramp
meas tran electrode_b_peak max v(pair_b_neg) from=$&t_ramp to=$&t_after
let tap_n2_rise_v = tap_n2_peak - tap_n2_before
let drain_b_rise_v = drain_b_peak - drain_b_before
let electrode_b_rise_mv = (electrode_b_peak - electrode_b_before) * 1e3
echo "tap_n2_rise_v = $&tap_n2_rise_v"
echo "drain_b_rise_v = $&drain_b_rise_v"
echo "electrode_b_rise_mv = $&electrode_b_rise_mv"
.endc
.end
