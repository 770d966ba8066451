* Corrector input load on the clock

* Load the clock as the corrector does
* a copy of the corrector's input inverter, with the osc wire
xload_p osc_load osc_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n osc_load osc_clock 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_osc osc_clock 0 10f
cw_osc_load osc_load 0 2f
