* Reference through the receiver

* Reference with its step
* Both pulses are low when the select switches, so the step adds no extra edge.
.param tdelay = 1n
.param t_edge = 300p
vref_early ref_early 0 pulse(0 {vdd} {tdelay - t_edge/2} {t_edge} {t_edge} {tref/2 - t_edge} {tref})
vref_late ref_late 0 pulse(0 {vdd} {tdelay - t_edge/2 + phase_step} {t_edge} {t_edge} {tref/2 - t_edge} {tref})
bref ref_source 0 v = time < tstep ? v(ref_early) : v(ref_late)

* Pad and receiver
rref ref_source ref_in 50
cpad ref_in 0 1p
xrefrx vdd 0 ref_in ref_pfd refrx
cw_ref ref_pfd 0 15f
