* Filter model
* R, C1 and C2 as measured at the corner. C2 is the whole capacitance on ctrl: the ripple MIM and
* the loads of pump, ring and wires. The ladder's buffer drives mid through the port drive.
.subckt model_filter ctrl drive
+ params: r=12k c1=51p c2=1.47p

rzero ctrl mid {r}
cintegrate mid 0 {c1}
cripple ctrl 0 {c2}

* Tie drive to mid with a 0 V source, so that mid stays a node of this subcircuit and the
* decks' initial conditions on xfilter.mid still apply.
vdrive drive mid 0

.ends model_filter
