actuate: pair b held at tap_p3 and tap_n2, pair a ramps from released to tap_p3 at 5 kHz
.include $ROOT/benches/macro.spice
.include $ROOT/benches/supplies_charged.spice
.include $ROOT/benches/sequencer_pads.spice
.include $ROOT/benches/hold_b.spice
.param dwell_cycles=16 release_cycles=0

* pair a under the sequencer; pair b is held static from a charge near its settled
* level, so it settles while the sequencer releases pair a after reset
xsequencer clock reset_n enable target_a1 target_a0 target_b1 target_b0 negative_a negative_b
+ run select_a1 select_a2 select_a3 release_a ground_a negative_on_a
+ sequenced_b1 sequenced_b2 sequenced_b3 sequenced_release_b sequenced_ground_b sequenced_negative_b vddl 0
+ sequencer_io dwell={dwell_cycles} release_time={release_cycles}
* Pair b starts near its settled level at each locked corner, from 40 ms static holds
* and, at ss_cold and ff_cold, short runs of this bench. A held electrode settles
* against its own leakage with a time constant of tens of milliseconds, so a preload
* that suits tt left it moving by 2 to 9 mV/ms at the other corners. The corner is
* told apart by vdd and temperature, and the preload is switched onto the electrodes
* for the first microsecond only.
.param pos_cold={vdd < 3.2 ? 3*vdd-1.045 : vdd > 3.4 ? 3*vdd-1.62 : 3*vdd-1.2}
.param pos_hot={vdd < 3.2 ? 3*vdd-0.991 : 3*vdd-1.2}
.param neg_cold={-2*vdd+0.45}
.param neg_hot={vdd < 3.2 ? -2*vdd+0.27 : -2*vdd+0.45}
bpreload_pos preload_pos 0 v = temper > 35 ? {pos_hot} : {pos_cold}
bpreload_neg preload_neg 0 v = temper > 35 ? {neg_hot} : {neg_cold}
vpreload preload_on 0 pwl(0 1 1u 1 1.02u 0)
spreload_pos preload_pos pair_b_pos preload_on 0 preload
spreload_neg preload_neg pair_b_neg preload_on 0 preload
.model preload sw vt=0.5 vh=0.1 ron=100 roff=1e16

.param t_ramp=9m t_stop=29m
.csparam t_ramp={t_ramp} t_stop={t_stop}
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vta0 target_a0_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vtb1 target_b1_source 0 0
vtb0 target_b0_source 0 0
vna negative_a_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vnb negative_b_source 0 0

.tran 1u {t_stop} 0 20u
.control
save v(run) v(pair_a_pos) v(pair_a_neg) v(pair_b_pos) v(pair_b_neg) v(xhvgm.tap_p3) v(xhvgm.tap_n2)
run

* the sequencer must have raised run, or the co-simulation did not load
meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"
let diff_a = v(pair_a_pos) - v(pair_a_neg)
let diff_b = v(pair_b_pos) - v(pair_b_neg)

* pair b must be settled at the ramp start: its change over the last millisecond
let t_before = t_ramp - 1m
meas tran before_b find diff_b at=$&t_before
meas tran start_b find diff_b at=$&t_ramp
let slope_b_mv_per_ms = (start_b - before_b) * 1e3
echo "slope_b_mv_per_ms = $&slope_b_mv_per_ms"
meas tran before_b_pos find v(pair_b_pos) at=$&t_before
meas tran start_b_pos find v(pair_b_pos) at=$&t_ramp
let slope_b_pos_mv_per_ms = (start_b_pos - before_b_pos) * 1e3
echo "slope_b_pos_mv_per_ms = $&slope_b_pos_mv_per_ms"

* pair a: from the target change to 90 % of its own final level
let t_last = t_stop - 1m
meas tran final_a avg diff_a from=$&t_last to=$&t_stop
let level = 0.9 * final_a
meas tran cross_a when diff_a=$&level rise=1
let ramp_ms = (cross_a - t_ramp) * 1e3
echo "final_a_v = $&final_a"
echo "ramp_ms = $&ramp_ms"

* pair b: largest deviation either way from its level at the ramp start
meas tran high_b max diff_b from=$&t_ramp to=$&t_stop
meas tran low_b min diff_b from=$&t_ramp to=$&t_stop
let rise_mv = (high_b - start_b) * 1e3
let fall_mv = (start_b - low_b) * 1e3
let deviation_mv = rise_mv
if fall_mv > deviation_mv
  let deviation_mv = fall_mv
end
meas tran tap_p3_v avg v(xhvgm.tap_p3) from=$&t_before to=$&t_ramp
meas tran tap_n2_v avg v(xhvgm.tap_n2) from=$&t_before to=$&t_ramp
echo "tap_p3_v = $&tap_p3_v"
echo "tap_n2_v = $&tap_n2_v"
echo "held_b_v = $&start_b"
echo "rise_b_mv = $&rise_mv"
echo "fall_b_mv = $&fall_mv"
if abs(slope_b_mv_per_ms) le 1
  echo "disturbance_mv = $&deviation_mv"
else
  echo "actuate: pair b moves by more than 1 mV/ms before the ramp, so no disturbance is given"
end
.endc
.end
