second_negative: both pairs grounded on a running pump, pair b's negative asked a cycle after pair a's
.include $ROOT/benches/sequenced.spice
.include $ROOT/benches/supplies_charged.spice
.param dwell_cycles=16 release_cycles=0

* Both pairs are released and grounded by 7 ms. negative_a rises at 8.0 ms and
* negative_b one clock period later, so with no wait between them the two negative
* switches would close on successive edges. Each electrode is read 4 ms after pair b's
* switch has closed.
.param t_negative=8m t_stop=20m
.csparam t_stop={t_stop}
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
vreset reset_source 0 pwl(0 0 500u 0 500.02u {vddl})
venable enable_source 0 {vddl}
vta1 target_a1_source 0 0
vta0 target_a0_source 0 0
vtb1 target_b1_source 0 0
vtb0 target_b0_source 0 0
vna negative_a_source 0 pwl(0 0 {t_negative} 0 {t_negative+20n} {vddl})
vnb negative_b_source 0 pwl(0 0 {t_negative+200u} 0 {t_negative+200.02u} {vddl})

.tran 1u {t_stop} 0 20u
.control
save v(run) v(negative_on_a) v(negative_on_b) v(pair_a_neg) v(pair_b_neg) v(xhvgm.tap_n1) v(xhvgm.tap_n2) v(vdd)
run

* the sequencer must have raised run, or the co-simulation did not load
meas tran run_rise when v(run)=0.9 rise=1
let run_ms = run_rise * 1e3
echo "run_ms = $&run_ms"

meas tran close_a when v(negative_on_a)=0.9 rise=1
meas tran close_b when v(negative_on_b)=0.9 rise=1
let close_a_ms = close_a * 1e3
let close_b_ms = close_b * 1e3
echo "close_a_ms = $&close_a_ms"
echo "close_b_ms = $&close_b_ms"

* a read past the stop time would keep a stale value
let t_read = close_b + 4m
if t_read > t_stop
  echo "second_negative: pair b's switch closed too late to be read 4 ms after"
else
  meas tran negative_a_v find v(pair_a_neg) at=$&t_read
  meas tran negative_b_v find v(pair_b_neg) at=$&t_read
  meas tran tap_n1_v find v(xhvgm.tap_n1) at=$&t_read
  meas tran tap_n2_v find v(xhvgm.tap_n2) at=$&t_read
  meas tran vdd_v find v(vdd) at=$&t_read
  echo "negative_a_v = $&negative_a_v"
  echo "negative_b_v = $&negative_b_v"
  echo "tap_n1_v = $&tap_n1_v"
  echo "tap_n2_v = $&tap_n2_v"
  let level = negative_a_v
  if negative_b_v > level
    let level = negative_b_v
  end
  let level_vdd = level / vdd_v
  echo "level_vdd = $&level_vdd"
end
.endc
.end
