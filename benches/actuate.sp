actuate: pair b held at tap_p3, pair a ramps from released to tap_p3 at 5 kHz
.include $ROOT/benches/hvgm_bench.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=16 release_cycles=0
.param t_ramp=20m t_stop=36m
.csparam t_ramp={t_ramp} t_stop={t_stop}

* pair b is brought up and settled first, then pair a is asked for tap_p3
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vta0 target_a0_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vtb1 target_b1_source 0 {vddl}
vtb0 target_b0_source 0 {vddl}
vna negative_a_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+20n} {vddl})
vnb negative_b_source 0 {vddl}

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

* pair b holds the reference level over the cycle before the ramp
let t_before = t_ramp - 200u
meas tran start_b avg diff_b from=$&t_before to=$&t_ramp

* pair a: from the target change to 90 % of the held level of pair b
let level = 0.9 * start_b
meas tran cross_a when diff_a=$&level rise=1
let ramp_ms = (cross_a - t_ramp) * 1e3
let t_last = t_stop - 1m
meas tran final_a avg diff_a from=$&t_last to=$&t_stop

* pair b: largest fall below its level while pair a ramps. Pair b is still settling
* upward in this run, so its rise is printed apart and not counted as disturbance.
meas tran high_b max diff_b from=$&t_ramp to=$&t_stop
meas tran low_b min diff_b from=$&t_ramp to=$&t_stop
let settle_rise_mv = (high_b - start_b) * 1e3
let disturbance_mv = (start_b - low_b) * 1e3
if disturbance_mv < 0
  let disturbance_mv = 0
end
echo "settle_rise_mv = $&settle_rise_mv"
echo "held_b_v = $&start_b"
echo "final_a_v = $&final_a"
echo "ramp_ms = $&ramp_ms"
echo "disturbance_mv = $&disturbance_mv"
.endc
.end
