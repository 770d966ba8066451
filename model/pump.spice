* Pump model
* Current per code from the transistor pump's held currents at the corner, each direction on its own
* line i = a + b code. The net charge per cycle that the transistor detector and pump give at zero
* phase error enters as a steady offset current, so the model settles at their static phase error.
* Both sources fold back within 0.15 to 0.45 V of a rail, where the transistor pump's sources and
* switches leave saturation.
.subckt model_pump vdd up dn c0 c1 c2 c3 c4 loop_en bias ctrl
+ params: up_a=0 up_b=1.85u dn_a=0 dn_b=1.85u offset=0 enabled=1

bcode code 0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4))/v(vdd)
bheadroom_up hu 0 v = min(max((v(vdd) - v(ctrl) - 0.15)/0.3, 0), 1)
bheadroom_dn hd 0 v = min(max((v(ctrl) - 0.15)/0.3, 0), 1)
bon on 0 v = enabled*v(loop_en)/v(vdd)*v(bias)/v(vdd)
bpump 0 ctrl i = v(on)*((up_a + up_b*v(code))*v(up)/v(vdd)*v(hu) - (dn_a + dn_b*v(code))*v(dn)/v(vdd)*v(hd) + offset)

.ends model_pump
