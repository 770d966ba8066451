* Ring oscillator with band bank

.subckt ring vdd vss ctrl b0 b1 b2 b3 ib bias_bypass osc

* Bias diode
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 40 uA ib_ring at 6.7 uA/um, |VGS| near 1.22 V from the tables

* Filter the bias gate
* The filter sets a 100 kHz corner on the bias copy so that the reference's noise stays out of the ring.
* bias_bypass shorts the resistor at power-up, because the 1.6 us time constant would otherwise hold the ring slow.
xrfilt ib pbf vss sky130_fd_pr__res_high_po_0p35 l=170 $ about 160 kOhm at 325 ohm/sq
xcfilt vdd pbf sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, corner 100 kHz with the resistor
xmbyn ib bias_bypass pbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, settles the 10 pF within 50 ns
xmbyp ib bypass_b pbf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ completes the pair, although at pbf of 0.5 to 0.6 V the NMOS carries most of the current
xmbip bypass_b bias_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbin bypass_b bias_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Copy the filtered bias
xmcopy vbn pbf vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ 25 uA, about half the mid-tap ring current

* Convert ctrl to current
* The V-to-I carries about half the ring current at mid tap, not a quarter, because the frequency rises only
* about half as fast as the current near the top band. The low-threshold device keeps it conducting near the
* 0.45 V bottom of the control window.
xmvi nvi ctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.4 uA/um at mid tap, VGS near VT so the degeneration sets the slope
xrvi nvs vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 8 kOhm, 24 uA at ctrl = 0.85 V
xmvd nvi nvi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.5 uA/um, |VGS| near 1.1 V keeps the V-to-I saturated at the top of the window
xmvm vbn nvi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy into the sum

* Sum the currents
xmsum vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 49 uA at mid tap (27 to 76 uA over the window), 39 uA/um at VGS near 1 V from the tables
xmpm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1:1 into the PMOS diode
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 uA/um, |VGS| near 1.27 V from the tables

* Stage 1
xmps1 pt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 6 x the PMOS diode, 290 uA at mid tap, |VDS| above 0.3 V
xmpi1 n1 n3 pt1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch at minimum L for speed, wide for the weak PMOS
xmni1 n1 n3 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch at minimum L for speed
xmns1 nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 6 x the NMOS diode

* Stage 2
xmps2 pt2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as stage 1
xmpi2 n2 n1 pt2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmni2 n2 n1 nb2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmns2 nb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Stage 3
xmps3 pt3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as stage 1
xmpi3 n3 n2 pt3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmni3 n3 n2 nb3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmns3 nb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Bank on node 1
* Each plate gets a keeper because an open switch leaves it floating, and its junction then
* pumps it for microseconds, which moved the frequency by 1.2 % over 2 us.
xc1_0 n1 k1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5 $ unit of 6 fF, about 15 % of the bare node
xc1_1 n1 k1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xc1_2 n1 k1_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xc1_3 n1 k1_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xs1_0 k1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 kOhm on the unit, 9 ps, width scales with the bit
xs1_1 k1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_2 k1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_3 k1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk1_0 k1_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 $ about 100 kOhm: holds an open plate at vss without loading it at 1 GHz
xrk1_1 k1_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk1_2 k1_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk1_3 k1_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* Bank on node 2
xc2_0 n2 k2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xc2_1 n2 k2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xc2_2 n2 k2_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xc2_3 n2 k2_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xs2_0 k2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1 k2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_2 k2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_3 k2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk2_0 k2_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_1 k2_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_2 k2_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_3 k2_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* Bank on node 3
xc3_0 n3 k3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
xc3_1 n3 k3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xc3_2 n3 k3_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=3
xc3_3 n3 k3_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xs3_0 k3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_1 k3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_2 k3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3_3 k3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk3_0 k3_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk3_1 k3_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk3_2 k3_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk3_3 k3_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* Output buffer
xmop1 nout n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, keeps node 3 close to the other two
xmon1 nout n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5:1 centres the duty at 50 % on the slow ring edges
xmop2 osc nout vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the prescaler clock, the dcc input and the osc wire
xmon2 osc nout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cw_pbf pbf vss 2f
cw_bypass_b bypass_b vss 1f
cw_nvi nvi vss 2f
cw_nvs nvs vss 1f
cw_vbn vbn vss 6f
cw_vbp vbp vss 6f
cw_pt1 pt1 vss 2f
cw_pt2 pt2 vss 2f
cw_pt3 pt3 vss 2f
cw_nb1 nb1 vss 2f
cw_nb2 nb2 vss 2f
cw_nb3 nb3 vss 2f
cw_n1 n1 vss 12f
cw_n2 n2 vss 12f
cw_n3 n3 vss 12f
cw_k1_0 k1_0 vss 0.5f
cw_k1_1 k1_1 vss 0.5f
cw_k1_2 k1_2 vss 1f
cw_k1_3 k1_3 vss 1f
cw_k2_0 k2_0 vss 0.5f
cw_k2_1 k2_1 vss 0.5f
cw_k2_2 k2_2 vss 1f
cw_k2_3 k2_3 vss 1f
cw_k3_0 k3_0 vss 0.5f
cw_k3_1 k3_1 vss 0.5f
cw_k3_2 k3_2 vss 1f
cw_k3_3 k3_3 vss 1f
cw_nout nout vss 2f

.ends ring
