* Constant-gm bias
.subckt bias vdd vss en ib_pump ib_ring ib_ladder ib_dcc ib_reg

* Enable inverter
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Beta multiplier core
* gm/ID near 16 at 1.25 uA/um, so the mirrors stay saturated on 0.19 V of drain
xn1 n1 gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 4 as four copies of xn1, so the ratio holds against narrow-width shifts
xn2a nc gn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b nc gn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c nc gn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d nc gn src vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 1 for mirror accuracy, W 16 keeps vsg near 1 V at 10 uA so the core runs at 1.71 V
xp1 pc gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Rs sets 10 uA at tt
xrs src vss vss sky130_fd_pr__res_high_po_0p35 l=4.77

* Core cascodes
* Without them the drains of xn2 and xp1 follow vdd and the current rises about 17 %/V.
xn1c gn vcn n1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ density of the output cascodes, so n1 sits where their sources do
xnc gp vcnc nc vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L 4 lets nc move only 5 mV/V of vdd
xpc gn gp pc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, so xp1 keeps 0.3 V of drain at tt

* Cascode gate bias
* The resistor drops set vcn a little above nb, which follows gn, and vcnc a further
* 0.1 V up, so xn2 runs deeper in saturation than the mirrors can afford to.
xpb pb gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xpbc vcnc gp pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds xpb's drain, or vcn moves 6 mV/V
xrb2 vcnc vcn vss sky130_fd_pr__res_high_po_0p35 l=36
xrb vcn nb vss sky130_fd_pr__res_high_po_0p35 l=18 $ keeps mirrors and ring cascode 0.055 V above saturation at the corners
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of xn1

* Start-up
* The pull-up is kept near 1 uA and loses to xsn once the core runs, so the start-up
* branch costs about 2 uW. L 8 because the pfet at L 20 has no valid slow-corner model.
xsp ns enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 2 so ns falls below xsk's threshold at ff, 1.89 V, -40 C with the resistor high.
* Its gate is nb, not gn, because gn rises with no current while the cascodes are off.
xsn ns nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xsk sinks gp to ground, not to gn, so it cannot hold the core at the current of
* two diodes in series when cold. L 1 keeps the kick and its overshoot small.
xsk gp ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Shutdown clamps
xdn gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds ns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output mirrors
* copies of xn1, 10 uA each
xop np gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xol nl gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xod nd gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkp ib_pump vcn np vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um, saturated from about 0.1 V
xkl ib_ladder vcn nl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkd ib_dcc vcn nd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four copies of xn1 for 40 uA
xora nr gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xorb nr gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xorc nr gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xord nr gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ib_ring sits a VSG below vdd and follows it one for one, and a plain cascode still
* let 0.4 %/V through at the mirror's low drain. Its gate comes from the amplifier below.
xkra ib_ring vgr nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xkrb ib_ring vgr nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two copies for the regulator's 20 uA
xoga ng gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xogb ng gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkg ib_reg vcn ng vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Ring cascode amplifier
* Holds nr at n1, so the ring mirror copies xn1 at every vdd.
* pfet inputs, because nr and n1 sit near 0.2 V. The cascode gates' capacitance sets the dominant pole.
xgat ga gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA tail
xga1 vgr nr ga vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xga2 gd n1 ga vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xga3 gd gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xga4 vgr gd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
cw_gn gn vss 6f
cw_gp gp vss 3f
cw_src src vss 2f
cw_ns ns vss 1f
cw_enb enb vss 2f
cw_n1 n1 vss 1f
cw_nc nc vss 1f
cw_pc pc vss 2f
cw_pb pb vss 1f
cw_vcn vcn vss 3f
cw_vcnc vcnc vss 2f
cw_nb nb vss 1f
cw_np np vss 1f
cw_nl nl vss 1f
cw_nd nd vss 1f
cw_nr nr vss 2f
cw_ng ng vss 1f
cw_ga ga vss 1f
cw_gd gd vss 1f
cw_vgr vgr vss 2f

.ends bias
