* Ring oscillator in the loop

* Oscillator
xring vdd 0 ctrl b0 b1 b2 b3 ib_ring bias_bypass osc_clock ring

* Select band 1
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* Release the bias filter
vbypass bias_bypass 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* Preset the filter
.ic v(ctrl)={vlock} v(xlpf.mid)={vlock}
