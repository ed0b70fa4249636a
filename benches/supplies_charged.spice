* supplies with their source resistance, pump taps charged at the start
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 10
.ic v(xhvgm.tap_p2)={2*vdd} v(xhvgm.tap_p3)={3*vdd} v(xhvgm.tap_n1)={-vdd} v(xhvgm.tap_n2)={-2*vdd}

* Flying capacitors charged as the parked phases leave them (phase_a low, phase_b
* high), so the first edge moves no more charge than a running pump does, and no
* capacitor starts beyond one VDD.
.ic v(xhvgm.fly1a)={vdd} v(xhvgm.fly1b)={2*vdd} v(xhvgm.fly2a)={2*vdd} v(xhvgm.fly2b)={3*vdd}
.ic v(xhvgm.xpump_pos.plate2a)={vdd} v(xhvgm.xpump_pos.plate2b)={2*vdd}
.ic v(xhvgm.xpump_neg.fly1a)={-vdd} v(xhvgm.xpump_neg.fly1b)=0
.ic v(xhvgm.xpump_neg.fly2a)={-2*vdd} v(xhvgm.xpump_neg.fly2b)={-vdd}
.ic v(xhvgm.xpump_neg.plate2a)={-vdd} v(xhvgm.xpump_neg.plate2b)=0
