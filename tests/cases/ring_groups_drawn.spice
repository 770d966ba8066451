* Drawn ring cut down to one device of each kind, devices numbered as an extraction numbers them
.subckt ring vdd vss ctrl b0 b1 b2 b3 ib bias_bypass osc
X0 pt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3
X1 vbn nvi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
X2 nvs net_10_20 vss sky130_fd_pr__res_generic_nd w=2 l=14.6
X3 net_10_20 net_12_20 vss sky130_fd_pr__res_generic_nd w=2 l=14.6
X4 net_12_20 vss vss sky130_fd_pr__res_generic_nd w=2 l=14.6
X5 pb net_30_40 vss sky130_fd_pr__res_high_po_0p35 l=17
X6 net_30_40 pbf vss sky130_fd_pr__res_high_po_0p35 l=17
X7 n1 k1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
X8 vbn pbf vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1
X9 osc nout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 n1 vss 3.1f
.ends ring
