* Reference receiver
.subckt refrx vdd vss ref_in ref

* Schmitt input stage
* thresholds 0.70 and 1.08 V at tt, even about mid-supply so both edges of ref_in see the same delay
* 1 um stacks are enough, as the 0.5 ns pad edge and not this stage sets the timing
xmn1 nlow ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 trig ref_in nlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback device sets the upper threshold against xmn1
xmn3 vdd trig nlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.5 times the nfet width to centre the thresholds on mid-supply
xmp1 nhigh ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xmp2 trig ref_in nhigh vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
* feedback device sets the lower threshold against xmp1
xmp3 vss trig nhigh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output driver
* fanout of about 4 from the Schmitt stack into 40 fF of pfd, logic and wire
xmn4 ref trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 ref trig vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* Wire loads
cw_nlow nlow vss 1f
cw_nhigh nhigh vss 1f
cw_trig trig vss 2f

.ends refrx
