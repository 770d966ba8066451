* Filter model
* R, C1 and C2 as measured at the corner. C2 is the whole capacitance on ctrl: the ripple MIM and
* the loads of pump, ladder, ring and wires. The bypass switch is a conductance while cal is high
* (umbrack_bypass in model/filter.va, compiled into ring.osdi).
.subckt model_filter vdd ctrl cal
+ params: supply=1.8 r=12k c1=51p c2=1.47p r_switch=400

rzero ctrl mid {r}
nbypass ctrl mid cal bypass_device
.model bypass_device umbrack_bypass supply={supply} r_switch={r_switch}
cintegrate mid 0 {c1}
cripple ctrl 0 {c2}

.ends model_filter
