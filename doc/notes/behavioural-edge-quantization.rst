Oscillator edges quantized by the time step
===========================================

The adc_bridge places an edge at the first accepted time point past its threshold, so an edge can land up to one step late. A reference pulse with 20 ps ramps showed this first, as a constant 6.8 ps offset before the phase step, and its ramps were cut to 1 ps so that the breakpoints at both ends of the ramp fix the edge. With those reference edges, the pump off and ctrl fixed, the fb period then scattered by up to 20 ps. The oscillator output was a tanh square wave with a gain of 40 on a 1 fF capacitor, whose charge is below the default chgtol of 1e-14 C, so the step control never saw the edge. A gain of 8 (an edge about 20 ps wide) on a 1 pF capacitor makes the step shrink at every crossing. The open-loop fb period then stayed within 5 ps of 32 ns, and the locked loop's detector offsets stayed within 0.7 ps of their mean.
