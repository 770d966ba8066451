* Detector and pump on transistors

* Detector
xpfd vdd 0 ref_pfd fb_pfd up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f

* Pump
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump

* Set pump code 16
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}

* Enable the pump
* The detector's latches power up in an unknown state, so the pump is held off
* until the first aligned pair of edges has reset them.
.param t_loop = 1
vloop loop_en 0 pwl(0 0 {t_loop} 0 {t_loop + 100p} {vdd})
