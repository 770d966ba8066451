* Ring oscillator with band bank

.subckt ring vdd vss vreg ctrl b0 b1 b2 b3 ib bias_bypass osc

* Bias diode
xmref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 uA ib_ring at 3.3 uA/um, |VGS| near 1.32 V

* Temper the bias current
* The constant-gm current rises by about a third from -40 to 125 C, and 40 % of the ring current is its copy.
* It is scaled here by the ratio of a res_xhigh_po, flat over temperature in the kit's model, to an N+
* diffusion resistor that rises by a quarter. xmtd and xmto run at one current density so that their VGS cancel.
* Every current from here to the sum must ignore vdd, because vdd no longer moves the stages with it.
* Both resistors carry 0.2 V rather than 0.4 V, which lowers tgate enough for xmtm to stay saturated at 1.71 V.
xmtm tgate ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 10 uA, L 4 changes least with vdd of the lengths tried
xmtd tgate tgate ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, lowers tgate with xrta
xrta ta vss vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ about 20 kOhm, 0.2 V across it
xmto nto tgate tb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 19 uA at tt
xmtk pb vreg nto vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode on vreg, holds xmto's drain near 0.65 V whatever vdd
xrtb tb vss vss sky130_fd_pr__res_generic_nd w=0.5 l=55 $ about 14 kOhm
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ low threshold, leaves xmtk and xmto 0.3 V each at 1.71 V

* Filter the bias gate
* The filter sets a 100 kHz corner on the bias copy so that the reference's noise stays out of the ring.
* bias_bypass shorts the resistor at power-up, because the 1.6 us time constant would otherwise hold the ring slow.
xrfilt pb pbf vss sky130_fd_pr__res_high_po_0p35 l=170 $ about 160 kOhm at 325 ohm/sq
xcfilt pbf vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF, corner 100 kHz with the resistor, top plate on pbf
xmbyn pb bias_bypass pbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, settles the 10 pF within 50 ns
xmbyp pb bypass_b pbf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ completes the pair, and at pbf near 1.0 V carries most of the current
xmbip bypass_b bias_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbin bypass_b bias_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Copy the filtered bias
* The copy sits after the filter, so its own noise reaches the ring: L 1 halves its flicker noise.
* Its cascode's gate on ib follows vdd, so xmcopy's drain keeps a fixed drop from vdd.
xmcopy ncc pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2:1 with xmpb, 39 uA, 40 % of the mid-tap ring current
xmcc vbn ib ncc vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, xmcopy's drain about 0.5 V below vdd

* Convert ctrl to current
* The V-to-I carries about 60 % of the ring current at mid tap, not a quarter, because the frequency rises only
* about half as fast as the current near the top band. The low-threshold device keeps it conducting near the
* 0.45 V bottom of the control window.
xmvi nvd ctrl nvs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 uA/um at mid tap, VGS near VT so the degeneration sets the slope
* N+ diffusion for the degeneration: its +1.4e-3/K offsets most of the rise that the falling threshold
* of xmvi gives the current, where res_high_po left a 20 % rise from -40 to 125 C.
xrvi nvs vss vss sky130_fd_pr__res_generic_nd w=2 l=60 $ about 3.3 kOhm, 57 uA at ctrl = 0.85 V
xmvk nvi vreg nvd vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode on vreg, so that nvi may follow vdd
* The pair is as large as the pole at nvi allows (near 90 MHz). Its noise at 1 MHz is then mostly thermal.
* Low threshold lifts nvi by 0.45 V, the room that xmvk needs.
xmvd nvi nvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 0.45 uA/um, |VGS| near 0.57 V at the top of the window at ss
xmvm nvc nvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 1:1 copy into the sum
xmvc vbn ib nvc vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode, L 1 halves the change with vdd against L 0.5

* Sum the currents
* The diode must stay near 0.8 V at the top of the window at ss, because the two cascodes above it
* need 0.9 V from vdd. At that low VGS a long diode no longer tracks the short starving devices over
* temperature, so the diode and its copy share their threshold type and nearly their length.
* The small gate raises their flicker noise, which nothing after them filters.
xmsum vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 96 uA at mid tap (56 to 151 uA over the window), L 0.5 against the starving devices' 0.3
xmpm vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 into the PMOS diode, VDS 0.29 V above its saturation voltage at the top of the window at ss
xmpd vbp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ low threshold on vreg, |VGS| near 0.77 V at the top of the window at ss

* Stage 1
* The stages, banks and bias currents are twice the first cut. That halves the share of each
* node that the wiring takes, which the drawn ring needs to reach 1.0 GHz cold at ss, and halves
* the relative noise power of the stage and bias currents.
xmps1 pt1 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 5.6 x the PMOS diode, L 0.35 the type's shortest
* The PMOS switches on vreg have low threshold. A standard device at 1.40 V is slow when cold,
* and the ring then ran far faster hot than cold at ss, more than the band drift could follow.
xmpi1 n1 n3 pt1 vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch at the type's shortest L
xmni1 n1 n3 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ switch at minimum L for speed
xmns1 nb1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide for the low VGS of vbn, near 580 uA at mid tap

* Stage 2
xmps2 pt2 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as stage 1
xmpi2 n2 n1 pt2 vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni2 n2 n1 nb2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmns2 nb2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Stage 3
xmps3 pt3 vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as stage 1
xmpi3 n3 n2 pt3 vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmni3 n3 n2 nb3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmns3 nb3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58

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
xmop1 nout n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low threshold, because the standard device on vreg left osc high in band 0 at ss and -40 C
xmon1 nout n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5:1 centres the duty at 50 % on the slow ring edges
xmop2 osc nout vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the prescaler clock, the dcc input and the osc wire
xmon2 osc nout vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decouple both rails beside the stages
xcdreg vss vreg vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 $ about 3.4 pF, takes the stages' edge current off the regulator's wiring
xcdvdd vss vdd vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 $ about 3.4 pF, for the bias mirrors and the second inverter

.ends ring
