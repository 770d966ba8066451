* Oscillator and divider model
.subckt model_oscillator ctrl fb
+ params: f0=1g f_at=1g v_at=0.85 k1=900meg k2=0 v_low=0.65 v_high=1.05 ndiv=32 vdd=1.8

* Frequency offset
* f = f_at + k1 (c - v_at) + k2 (c - v_at)^2, fitted to the ring in one band, with c the
* control voltage held inside the fitted range. df = f - f0 is held in units of 10 MHz.
.param twopi = 6.283185307179586
bc c 0 v = min(max(v(ctrl), v_low), v_high) - v_at
bdf df 0 v = (f_at - f0 + k1*v(c) + k2*v(c)^2)/10meg

* Divided phase
* The phasor (x, y) turns at 2 pi df / ndiv, which is the phase of the oscillator divided by
* ndiv, modulo 2 pi. Turning only at the offset keeps the trapezoidal phase error negligible,
* and the bounded state keeps its accuracy where a growing phase node would not.
.param cq = 1p
.param wq = {twopi*10meg/ndiv}
.param gq = {twopi*1meg}
cx x 0 {cq}
cy y 0 {cq}
bx 0 x i = cq*(-wq*v(df)*v(y) + gq*v(x)*(1 - v(x)^2 - v(y)^2))
by 0 y i = cq*(wq*v(df)*v(x) + gq*v(y)*(1 - v(x)^2 - v(y)^2))
.ic v(x)=1 v(y)=0

* Feedback clock
* fb = -cos(2 pi f0 t / ndiv + phase) squared up, low at the operating point, with edges about
* 50 ps wide. The 1 pF capacitor makes the time step shrink at each edge.
bfb fb 0 v = vdd*(0.5 - 0.5*tanh(200*(v(x)*cos(twopi*f0*time/ndiv) - v(y)*sin(twopi*f0*time/ndiv))))
cfb fb 0 1p

.ends model_oscillator
