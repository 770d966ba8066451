* Ladder model
* The buffer drives ctrl towards the chosen tap while cal is high, with the small-signal
* conductance and the current limit that fit the transistor ladder's step into the whole filter.
* t0 alone selects tap A, t1 alone tap B, and neither or both the mid tap.
.subckt model_ladder vdd cal t0 t1 bias ctrl
+ params: mid=0.85 tap_a=0.6 tap_b=1.1 g=1m i_max=100u

bselect tap 0 v = mid + v(t0)/v(vdd)*(1 - v(t1)/v(vdd))*(tap_a - mid) + v(t1)/v(vdd)*(1 - v(t0)/v(vdd))*(tap_b - mid)
bbuffer 0 ctrl i = v(cal)/v(vdd)*v(bias)/v(vdd)*i_max*tanh(g*(v(tap) - v(ctrl))/i_max)

.ends model_ladder
