negpeak: muxn pad current, ground to negative and back, against a charged pump
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/pump_neg.spice
.include $ROOT/spice/muxn.spice

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 10

* the negative pump at 5 kHz, taps charged at the start
vclock clock_source 0 pulse(0 {vddl} 100u 20n 20n 100u 200u)
rclock clock_source clock_in 1k
xbuffer_clock clock_in clock vddl 0 buffer_vddl
xbuffer_run vddl run vddl 0 buffer_vddl
xclock clock run phase_a phase_b phi1 phi2 vdd vddl 0 clock_gen
xpump phase_a phase_b vdd tap_n1 tap_n2 0 pump_neg
cplates_a phase_a 0 5p
cplates_b phase_b 0 5p
cwire_n1 tap_n1 0 0.2p
cwire_n2 tap_n2 0 0.2p
.ic v(tap_n1)={-vdd} v(tap_n2)={-2*vdd} v(electrode)=0

* sequencer outputs, one 5 kHz period with neither asserted at each change
* negative is held 3 ms so the taps recover before the release
vground ground_source 0 pwl(0 {vddl} 800u {vddl} 800.02u 0 4200u 0 4200.02u {vddl})
rground ground_source ground_in 1k
xbuffer_ground ground_in ground vddl 0 buffer_vddl
vnegative negative_source 0 pwl(0 0 1000u 0 1000.02u {vddl} 4000u {vddl} 4000.02u 0)
rnegative negative_source negative_in 1k
xbuffer_negative negative_in negative vddl 0 buffer_vddl

xmuxn ground negative vdd vddl 0 tap_n1 tap_n2 pad muxn

* pad current probe, electrode and its route
vpad pad electrode 0
celectrode electrode 0 10p
croute electrode 0 0.5p

.save i(vpad) v(electrode) v(tap_n2)
* steps of at most 0.5 us read both peaks within 0.5 % of 0.2 us steps, and higher,
* in 0.4 of the time
.tran 0.2u 4500u 0 0.5u

.control
run
let pad_ua = abs(i(vpad)) * 1e6
meas tran peak_to_negative max pad_ua from=980u to=4000u
meas tran peak_to_ground max pad_ua from=4000u to=4500u
meas tran bound find pad_ua at=1050u

* first time within 90 % of tap_n2 while negative is held, the whole hold if never
let settle_error = v(electrode) - 0.9 * v(tap_n2)
let settled = (settle_error le 0) and (time ge 1000u) and (time le 4000u)
let settle_at = vecmin(time + (1 - settled) * 4000u)
let peak = max(peak_to_negative, peak_to_ground)
let settle = (settle_at - 1000u) * 1e6
echo "peak_ua = $&peak"
echo "dc_bound_ua = $&bound"
echo "settle_us = $&settle"
.endc
.end
