wake: reset, then enable from zero at 5 kHz, both targets 3 and negative
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/rated.spice
.include $ROOT/benches/supplies_from_zero.spice
.param dwell_cycles=16 release_cycles=0
.param t_enable=500u t_stop=40m
.csparam t_enable={t_enable} t_stop={t_stop}

vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddl})
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable+20n} {vddl})
vta1 target_a1_source 0 {vddl}
vta0 target_a0_source 0 {vddl}
vtb1 target_b1_source 0 {vddl}
vtb0 target_b0_source 0 {vddl}
vna negative_a_source 0 {vddl}
vnb negative_b_source 0 {vddl}

* Steps of at most 5 us: with 20 us the run at tt stopped with a timestep too small at
* 0.6 ms; with 5 us tt, ss_hot and ff_hot run through, and ss_cold and ff_cold stop.
.tran 1u 40m 0 5u
* the stop time is written out, because the stress measurement reads it from .tran
.control
* Only the node voltages that the ratings read are saved: save all also keeps three
* internal body nodes of each transistor, and wrote over 1 GB a run.
* ngspice lowers the case of a control line, though not of a value that setcs sets
setcs rating_script = '$ROOT/scripts/stress.py'
save `python3 $rating_script --netlist run.sp --saves` v(run) v(pair_a_pos) v(pair_a_neg) v(pair_b_pos) v(pair_b_neg)
run
write wake.raw

* the sequencer must have raised run, or the co-simulation did not load
meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"
let diff_a = v(pair_a_pos) - v(pair_a_neg)
let diff_b = v(pair_b_pos) - v(pair_b_neg)
let t_last = t_stop - 1m
let t_before = t_last - 1m
meas tran final_a avg diff_a from=$&t_last to=$&t_stop
meas tran final_b avg diff_b from=$&t_last to=$&t_stop
meas tran before_a avg diff_a from=$&t_before to=$&t_last
meas tran before_b avg diff_b from=$&t_before to=$&t_last
let final = final_a
if final_b < final
  let final = final_b
end
let level = 0.9 * final
meas tran cross_a when diff_a=$&level rise=1
meas tran cross_b when diff_b=$&level rise=1
let cross = cross_a
if cross_b > cross
  let cross = cross_b
end
let t90_ms = (cross - t_enable) * 1e3

* The electrodes settle last through the limiter, whose time constant at 5 kHz is
* about C_E / (f C_P) = 2 ms, and the pump behind it. A pair still moving by more
* than 30 mV/ms over the last millisecond can move its final level by more than
* 0.15 V (1 % of the level) in the following 5 ms, so no t90 is given then.
let slope_a = abs(final_a - before_a) * 1e3
let slope_b = abs(final_b - before_b) * 1e3
let slope_mv_per_ms = slope_a
if slope_b > slope_mv_per_ms
  let slope_mv_per_ms = slope_b
end
echo "final_diff_v = $&final"
echo "final_slope_mv_per_ms = $&slope_mv_per_ms"
* a run that never charged the electrodes has no 90 % level to cross
if final < 1
  echo "wake: the electrodes end below 1 V of differential, so no t90 is given"
else
  if slope_mv_per_ms le 30
    echo "t90_ms = $&t90_ms"
  else
    echo "wake: a pair still moves by more than 30 mV/ms at the end, so no t90 is given"
  end
end
.endc
.end
