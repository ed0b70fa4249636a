* supplies with their source resistance, pump taps charged at the start
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 10
.ic v(xhvgm.tap_p2)={2*vdd} v(xhvgm.tap_p3)={3*vdd} v(xhvgm.tap_n1)={-vdd} v(xhvgm.tap_n2)={-2*vdd}
