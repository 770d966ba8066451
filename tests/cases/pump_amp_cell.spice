* Two-stage cell with a replica loop
.subckt cell vdd vss ctrl out
xin1 m rep t vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
xin2 g ctrl t vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
xl1 m m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xl2 g m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
xrep rep g vdd vdd sky130_fd_pr__pfet_01v8 w=7
+ l=5.6
xsink rep vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=8
xcc g rep sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xout out g vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6
.ends cell
