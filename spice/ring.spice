* Ring oscillator with band bank

.subckt ring vdd vss ctrl b0 b1 b2 b3 ib bias_bypass osc

* Bias diode
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 uA ib_ring at 3.3 uA/um, |VGS| near 1.32 V

* Temper the bias current
* The constant-gm current rises by about a third from -40 to 125 C, and half the ring current is its copy.
* It is scaled here by the ratio of a res_xhigh_po, flat over temperature in the kit's model, to an N+
* diffusion resistor that rises by a quarter. xmtd and xmto run at one current density so that their VGS cancel.
xmtm tgate ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of xmref, 10 uA
xmtd tgate tgate ta vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrta ta vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 50 kOhm, 0.4 V across it
xmto pb tgate tb vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 22 uA at tt
xrtb tb vss vss sky130_fd_pr__res_generic_nd w=0.5 l=80 $ about 20 kOhm
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ diode for the copy below

* Filter the bias gate
* The filter sets a 100 kHz corner on the bias copy so that the reference's noise stays out of the ring.
* bias_bypass shorts the resistor at power-up, because the 1.6 us time constant would otherwise hold the ring slow.
xrfilt pb pbf vss sky130_fd_pr__res_high_po_0p35 l=170 $ about 160 kOhm at 325 ohm/sq
xcfilt vdd pbf sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, corner 100 kHz with the resistor
xmbyn pb bias_bypass pbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, settles the 10 pF within 50 ns
xmbyp pb bypass_b pbf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ completes the pair, although at pbf near 0.5 V the NMOS carries most of the current
xmbip bypass_b bias_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbin bypass_b bias_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Copy the filtered bias
* The copy sits after the filter, so its own noise reaches the ring: L 1 halves its flicker noise.
xmcopy vbn pbf vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2:1 with xmpb, 44 uA, about half the mid-tap ring current

* Convert ctrl to current
* The V-to-I carries about half the ring current at mid tap, not a quarter, because the frequency rises only
* about half as fast as the current near the top band. The low-threshold device keeps it conducting near the
* 0.45 V bottom of the control window.
xmvi nvi ctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.4 uA/um at mid tap, VGS near VT so the degeneration sets the slope
* N+ diffusion for the degeneration: its +1.4e-3/K offsets most of the rise that the falling threshold
* of xmvi gives the current, where res_high_po left a 20 % rise from -40 to 125 C.
xrvi nvs vss vss sky130_fd_pr__res_generic_nd w=2 l=73 $ about 4 kOhm, 44 uA at ctrl = 0.83 V
* The pair is as large as the pole at nvi allows (near 90 MHz). Its noise at 1 MHz is then mostly thermal.
xmvd nvi nvi vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 0.35 uA/um, |VGS| near 1.09 V keeps the V-to-I saturated at the top of the window
xmvm vbn nvi vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 1:1 copy into the sum

* Sum the currents
* Nothing filters the summing diode's noise, so it gets 80 times the gate area of a short device.
* Its long channel no longer matches the starving devices, and it runs at a higher VGS than they
* need: the starving widths are set for the stage current at that VGS, which keeps the gain from ctrl.
xmsum vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 94 uA at mid tap (54 to 152 uA over the window), VGS near 1.12 V, pole of vbn near 50 MHz
xmpm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 into the PMOS diode, VDS about 0.1 V above its saturation voltage at mid tap
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA/um, |VGS| near 1.21 V leaves xmpm its drain headroom

* Stage 1
* The stages, banks and bias currents are twice the first cut. That halves the share of each
* node that the wiring takes, which the drawn ring needs to reach 1.0 GHz cold at ss, and halves
* the relative noise power of the stage and bias currents.
xmps1 pt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 5.6 x the PMOS diode, near 580 uA at mid tap, |VDS| above 0.3 V
xmpi1 n1 n3 pt1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch at minimum L for speed, wide for the weak PMOS
xmni1 n1 n3 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch at minimum L for speed
xmns1 nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ at VGS near 1.12 V, near 580 uA at mid tap

* Stage 2
xmps2 pt2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as stage 1
xmpi2 n2 n1 pt2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni2 n2 n1 nb2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmns2 nb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.552 as=2.552 pd=18.18 ps=18.18

* Stage 3
xmps3 pt3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as stage 1
xmpi3 n3 n2 pt3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni3 n3 n2 nb3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmns3 nb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.3 ad=2.552 as=2.552 pd=18.18 ps=18.18

* Bank on node 1
* Each plate gets a keeper because an open switch leaves it floating, and its junction then
* pumps it for microseconds, which moved the frequency by 1.2 % over 2 us.
* The switches are kept narrow. An open switch still loads the ring node through its plate with
* its drain junction and gate overlap, and at twice these widths the open bank was a third of the node.
xc1_0 n1 k1_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3 $ unit of 12 fF, about 15 % of the bare node
xc1_1 n1 k1_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6
xc1_2 n1 k1_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xc1_3 n1 k1_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=12
xs1_0 k1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 kOhm on the unit, 18 ps, width scales with the bit
xs1_1 k1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_2 k1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_3 k1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk1_0 k1_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 $ about 100 kOhm: holds an open plate at vss without loading it at 1 GHz
xrk1_1 k1_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk1_2 k1_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk1_3 k1_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* Bank on node 2
xc2_0 n2 k2_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xc2_1 n2 k2_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6
xc2_2 n2 k2_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xc2_3 n2 k2_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=12
xs2_0 k2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1 k2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_2 k2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_3 k2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk2_0 k2_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_1 k2_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_2 k2_2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xrk2_3 k2_3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5

* Bank on node 3
xc3_0 n3 k3_0 sky130_fd_pr__cap_mim_m3_1 w=2 l=3
xc3_1 n3 k3_1 sky130_fd_pr__cap_mim_m3_1 w=2 l=6
xc3_2 n3 k3_2 sky130_fd_pr__cap_mim_m3_1 w=4 l=6
xc3_3 n3 k3_3 sky130_fd_pr__cap_mim_m3_1 w=4 l=12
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

.ends ring
