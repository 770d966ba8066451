* Output clock buffer

.subckt clkbuf vdd vss dp dn clk_p clk_n

* Drive clk_p
xmp1 bp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 4 into the output stage
xmn1 bp dp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp2 clk_p bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sized for 100 fF under 100 ps at ss, p/n 2 for equal edges
xmn2 clk_p bp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Drive clk_n
xmp3 bn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn3 bn dn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp4 clk_n bn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 clk_n bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire loads
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_clk_p clk_p vss 5f
cw_clk_n clk_n vss 5f

.ends clkbuf
