* Behavioural loop

* Loop values
.param ndiv = 32
.param fref = 31.25meg
.param tref = {1/fref}
.param code = 16
.param iunit = 3.7u
.param icp = {code*iunit}
.param f0 = {ndiv*fref}
.param kvco = 450meg
.param vlock = 0.85

* Run and phase step
.param tstep = {4*tref + 20n}
.param phase_step = 1n
.param tstop = 5u

* Detector delays
* up and dn overlap for t_reset + t_clk = 300 ps, as the transistor detector's reset pulse
.param t_gate = 10p
.param t_clk = 50p
.param t_reset = 250p
.param t_div = 100p

* Digital levels
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_gate} fall_delay={t_gate})
.model drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={t_gate} t_fall={t_gate})
.model high d_pullup(load=0)
.model low d_pulldown(load=0)

vdd vdd 0 {vdd}
vcal cal 0 0

* Reference with its step
* The oscillator starts at x = 1, so its first rising edge comes three quarters of a
* cycle later. Delay the reference by that and by the divider to start in lock.
* Both pulses are low when the select switches, so the step adds no extra edge.
.param tdelay = {0.75/f0 + t_div}
vref_early ref_early 0 pulse(0 1 {tdelay - 0.5p} 1p 1p {tref/2 - 1p} {tref})
vref_late ref_late 0 pulse(0 1 {tdelay - 0.5p + phase_step} 1p 1p {tref/2 - 1p} {tref})
bref ref_a 0 v = time < tstep ? v(ref_early) : v(ref_late)
aref [ref_a] [ref] sense

* Tri-state detector
* up = D flip-flop on ref, dn = D flip-flop on fb, both cleared by up AND dn
aone one high
azero zero low
aup one ref zero reset up upb dff
adn one fb zero reset dn dnb dff
areset [up dn] reset resetgate
.model dff d_dff(clk_delay={t_clk} set_delay={t_clk} reset_delay={t_clk} rise_delay={t_gate} fall_delay={t_gate} ic=0)
.model resetgate d_and(rise_delay={t_reset} fall_delay={t_gate})

* Charge pump
* i(ctrl) = icp (up - dn)
aup_a [up] [up_a] drive
adn_a [dn] [dn_a] drive
bpump 0 ctrl i = icp*(v(up_a) - v(dn_a))

* Loop filter on kit devices
xlpf vdd 0 ctrl cal lpf

* Oscillator frequency offset
* df = f - f0 = kvco (ctrl - vlock), held in units of 10 MHz
bdf df 0 v = kvco*(v(ctrl) - vlock)/10meg

* Oscillator phase
* The phasor (x, y) turns at 2 pi df, and the output is cos(2 pi f0 t + phase).
* dx/dt = -2 pi df y + g x (1 - r^2), dy/dt = 2 pi df x + g y (1 - r^2)
* Turning only at the offset keeps the trapezoidal phase error negligible, and the
* bounded state keeps its accuracy where a growing phase node would not.
.param twopi = 6.283185307179586
.param cq = 1p
.param wq = {twopi*10meg}
.param gq = {twopi*1meg}
cx x 0 {cq}
cy y 0 {cq}
bx 0 x i = cq*(-wq*v(df)*v(y) + gq*v(x)*(1 - v(x)^2 - v(y)^2))
by 0 y i = cq*(wq*v(df)*v(x) + gq*v(y)*(1 - v(x)^2 - v(y)^2))
.ic v(x)=1 v(y)=0 v(ctrl)={vlock} v(xlpf.mid)={vlock}

* Oscillator output
* The bridge places an edge at the first time point past the crossing. A square wave
* about 20 ps wide on a 1 pF capacitor, whose charge is far above chgtol, makes the
* step shrink at each crossing, so edges land within a few picoseconds.
bosc osc 0 v = 0.5 + 0.5*tanh(8*(v(x)*cos(twopi*f0*time) - v(y)*sin(twopi*f0*time)))
cosc osc 0 1p
aosc [osc] [osc_d] sense

* Divider
afb osc_d fb divider
.model divider d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay={t_div} fall_delay={t_div})

.option method=trap
.tran 20p {tstop} 0 20p

* Figures
.csparam tref = {tref}
.csparam tstep = {tstep}
.csparam tstop = {tstop}

.control
run
eprint ref fb > loop_behavioural_edges.txt
let window_start = tstop - 32*tref
meas tran ctrl_mean avg v(ctrl) from=$&window_start to=$&tstop
meas tran ctrl_pp pp v(ctrl) from=$&window_start to=$&tstop
echo "t_ref = $&tref"
echo "t_step = $&tstep"
echo "ctrl_mean_v = $&ctrl_mean"
echo "ctrl_pp_v = $&ctrl_pp"
.endc
