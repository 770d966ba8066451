* Ladder model
* The buffer drives the filter's mid node towards the chosen tap while cal is high, with the
* small-signal conductance and the current limit that fit the transistor ladder's step into the filter.
* t0 alone selects tap A, t1 alone tap B, and neither or both the mid tap (umbrack_ladder in
* model/ladder.va, compiled into ring.osdi).
.subckt model_ladder vdd cal t0 t1 bias out
+ params: supply=1.8 mid=0.85 tap_a=0.6 tap_b=1.1 g=1m i_max=100u

nladder cal t0 t1 bias out ladder_device
.model ladder_device umbrack_ladder supply={supply} mid={mid} tap_a={tap_a} tap_b={tap_b} g={g} i_max={i_max}

.ends model_ladder
