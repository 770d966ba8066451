* Behavioural oscillator into the divider

* Bridge the oscillator edges
aosc_edge [osc_d] [osc_edge] edge_drive
cw_osc_edge osc_edge 0 2f

* Buffer the clock
* sized as the ring's last stage, so the prescaler sees the same drive
xclock_p osc_clock osc_edge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock_n osc_clock osc_edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
