* Duty-cycle corrector

.subckt dcc vdd vss osc ib clk_p clk_n dp dn

* Copy the bias current
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA ib_dcc, L 1 for mirror accuracy
xmcopy nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA copy
xmnbias nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA diode
xmfloorn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 3 uA floor
xmfloorp vbp nb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 3 uA

* Divide the supply
xrtop vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=69.3 $ 66 kOhm over 114 kOhm, 10 uA
xrbottom vmid vss vss sky130_fd_pr__res_high_po_0p35 l=119.7 $ vmid at 0.63 vdd leaves the tail device 0.25 V at ss, 1.71 V, -40 C

* Steer a bias copy between the edge references
* The pair splits a fixed 20 uA between the pull-up and pull-down references, so
* their sum (30 to 36 uA with the floors) holds at every corner and at -40 C.
* With vctl at a rail a stage can still stop toggling at 1 GHz, but the output then
* rests at the level that drives vctl back towards balance.
xmsteer vtail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, four times the 5 uA diode in one device to save simulation time
xrsc sc vtail vss sky130_fd_pr__res_high_po_0p35 l=3.15 $ 3 kOhm widens the pair's linear range
xrsm sm vtail vss sky130_fd_pr__res_high_po_0p35 l=3.15
xmvc vbp vctl sc vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low gate voltage, higher vctl gives more pull-up
xmvm vm vmid sm vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmd vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so vm keeps xmvm saturated when cold
xmmc vbn vm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up reference, heads copy it five times
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down reference shared by all three feet, four times the area for matching, L 0.3 centres the adjust range

* Average the buffer outputs
xrp clk_p fp vss sky130_fd_pr__res_high_po_0p35 l=43 $ 40 kOhm and 0.5 pF average over 20 ns
xcp fp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrn clk_n fn vss sky130_fd_pr__res_high_po_0p35 l=43
xcn fn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Integrate the difference
* clk_p goes to the output side of the pair because a higher vctl lengthens
* the high time of dp. Comparing clk_p with clk_n is the same as comparing
* each with vdd/2, and needs no mid-supply reference.
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail sets the 2.5 V/us slew on 4 pF
xmin1 o1 fn tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 4, low gm/ID keeps the integrator slow, W 2 keeps the offset small
xmin2 vctl fp tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 2 for output resistance
xmload2 vctl o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci vctl vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, the 1 GHz loop stays well inside the 8 MHz averaging pole

* Buffer the input
xmpin a0 osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the ring's output
xmnin a0 osc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Adjust duty, first stage
xmha heada vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5x copy, up to about 150 uA
xmpa a1 a0 heada vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, the head and foot set the edges
xmna a1 a0 foota vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfa foota vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5x copy
xmpia a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p/n 2 for a mid-supply threshold
xmnia a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Adjust duty, second stage
xmhb headb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpb a3 a2 headb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb a3 a2 footb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfb footb vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpib a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnib a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Adjust duty, third stage
xmhc headc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc a5 a4 headc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc a5 a4 footc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfc footc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpic x a5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnic x a5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Split, true side
xmtgn xt vdd x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate stands in for the complement side's inverter delay
xmtgp xt vss x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdp dp xt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 2 into clkbuf's first stage
xmndp dp xt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Split, complement side
xmpxc xc x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnxc xc x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdn dn xc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndn dn xc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Align the crossings
xmpkn dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ under half the drivers, so it aligns and never latches
xmnkn dn dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnkp dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_ib ib vss 5f
cw_nb nb vss 1f
cw_vbp vbp vss 4f
cw_vbn vbn vss 4f
cw_vmid vmid vss 2f
cw_vtail vtail vss 2f
cw_sc sc vss 1f
cw_sm sm vss 1f
cw_vm vm vss 2f
cw_tail tail vss 1f
cw_fp fp vss 2f
cw_fn fn vss 2f
cw_o1 o1 vss 1f
cw_vctl vctl vss 3f
cw_a0 a0 vss 1f
cw_heada heada vss 0.5f
cw_foota foota vss 0.5f
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_headb headb vss 0.5f
cw_footb footb vss 0.5f
cw_a3 a3 vss 1f
cw_a4 a4 vss 1f
cw_headc headc vss 0.5f
cw_footc footc vss 0.5f
cw_a5 a5 vss 1f
cw_x x vss 2f
cw_xt xt vss 1f
cw_xc xc vss 1f
cw_dp dp vss 3f
cw_dn dn vss 3f

.ends dcc
