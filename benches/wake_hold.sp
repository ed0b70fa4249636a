wake_hold: both pairs woken together from zero at 5 kHz, then held at 2 kHz
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/supplies_from_zero.spice
.param dwell_cycles=16 release_cycles=32
.param t_enable=500u t_slow=26.25m t_stop=42m
.csparam t_enable={t_enable} t_stop={t_stop}

* vdd and vddl ramp from zero in 10 us, reset is held to 0.5 ms, and enable then asks
* both pairs for tap_p3 and both negatives at once, as a power-up does. The clock runs
* at 5 kHz, the wake frequency, to 26.1 ms and at 2 kHz, the latch frequency, from
* 26.25 ms. The two pulse trains follow each other in series with no overlap.
vclock_fast clock_source clock_slow pulse(0 {vddl} 100u 20n 20n 100u 200u 130)
vclock_slow clock_slow 0 pulse(0 {vddl} {t_slow} 20n 20n 250u 500u)
vreset reset_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddl})
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddl})
vta1 target_a1_source 0 {vddl}
vta0 target_a0_source 0 {vddl}
vtb1 target_b1_source 0 {vddl}
vtb0 target_b0_source 0 {vddl}
vna negative_a_source 0 {vddl}
vnb negative_b_source 0 {vddl}

* Trapezoidal steps of at most 1 us, because this bench rates no device (the rated
* benches use Gear).
.tran 1u {t_stop} 0 1u
.control
save v(pair_a_pos) v(pair_a_neg) v(pair_b_pos) v(pair_b_neg) v(run)
save v(xhvgm.tap_p2) v(xhvgm.tap_p3)
run

* the sequencer must have raised run, or the co-simulation did not load
meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"

* held differential of each pair, the mean over the last millisecond
let diff_a = v(pair_a_pos) - v(pair_a_neg)
let diff_b = v(pair_b_pos) - v(pair_b_neg)
let t_last = t_stop - 1m
meas tran held_a avg diff_a from=$&t_last to=$&t_stop
meas tran held_b avg diff_b from=$&t_last to=$&t_stop
meas tran tap_p2_held avg v(xhvgm.tap_p2) from=$&t_last to=$&t_stop
meas tran tap_p3_held avg v(xhvgm.tap_p3) from=$&t_last to=$&t_stop
let held = held_a
if held_b < held
  let held = held_b
end
echo "held_a_v = $&held_a"
echo "held_b_v = $&held_b"
echo "tap_p2_v = $&tap_p2_held"
echo "tap_p3_v = $&tap_p3_held"
echo "held_diff_v = $&held"

* start-up: the later of the two pairs to reach 90 % of the lower held differential,
* from enable. A pair still rising at the end shows in the held row, not here.
if held < 1
  echo "wake_hold: the electrodes end below 1 V of differential, so no t90 is given"
else
  let level = 0.9 * held
  meas tran cross_a when diff_a=$&level rise=1
  meas tran cross_b when diff_b=$&level rise=1
  let cross = cross_a
  if cross_b > cross
    let cross = cross_b
  end
  let t90_ms = (cross - t_enable) * 1e3
  echo "t90_ms = $&t90_ms"
end
.endc
.end
