* TSPC divide-by-2/3 prescaler

.subckt prescaler vdd vss osc mc pre

* invert mode control
xmc_p mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control, minimum
xmc_n mcb mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate first flop input
* The flop holds the complement of the first state bit in q1, so the next
* state S1 = not(S1 or S2 and mc) is the pull-down q1 and (s2b or mcb).
xf1a_p1 f1u q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series with the clock device
xf1a_p2 f1v s2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three in series on the swallow path
xf1a_p3 f1u mcb f1v vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xf1a_p4 x1 osc f1u vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ shared by both pull-up paths
xf1a_n1 x1 q1 f1w vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, lvt for speed
xf1a_n2 f1w s2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf1a_n3 f1w mcb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge first flop
xf1b_p y1 osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge only
xf1b_n1 y1 x1 f1x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ two in series, discharges y1 in the clock high phase
xf1b_n2 f1x osc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* drive first flop output
xf1c_p q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives s1 and its own input gate
xf1c_n1 q1 osc f1y vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ two in series
xf1c_n2 f1y y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* restore first state bit
xs1_p s1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ fanout 3: second flop, output buffer
xs1_n s1 q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sample first state bit
xf2a_p1 f2u s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two in series with the clock device
xf2a_p2 x2 osc f2u vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xf2a_n x2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ single device

* precharge second flop
xf2b_p y2 osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge only
xf2b_n1 y2 x2 f2x vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ two in series
xf2b_n2 f2x osc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* drive second flop output
xf2c_p s2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the first flop input gate
xf2c_n1 s2b osc f2y vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ two in series
xf2c_n2 f2y y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* buffer output
xob1_p preb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ fanout 3 into the last stage
xob1_n preb s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xob2_p pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ counter clock buffer and wire, about 20 fF
xob2_n pre preb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cw_osc osc vss 3f
cw_mcb mcb vss 1f
cw_f1u f1u vss 0.5f
cw_f1v f1v vss 0.5f
cw_f1w f1w vss 0.5f
cw_x1 x1 vss 1f
cw_f1x f1x vss 0.5f
cw_y1 y1 vss 1f
cw_f1y f1y vss 0.5f
cw_q1 q1 vss 1.5f
cw_s1 s1 vss 1.5f
cw_f2u f2u vss 0.5f
cw_x2 x2 vss 1f
cw_f2x f2x vss 0.5f
cw_y2 y2 vss 1f
cw_f2y f2y vss 0.5f
cw_s2b s2b vss 1.5f
cw_preb preb vss 1f
cw_pre pre vss 3f

.ends prescaler
