* supplies with their source resistance, ramped from zero with every node
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 10
vvddl vddl_source 0 pwl(0 0 10u {vddl})
rvddl vddl_source vddl 10
