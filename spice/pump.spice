* Steered charge pump

.subckt pump vdd vss up upb dn dnb loop_en c0 c1 c2 c3 c4 ib ctrl

* Mirror ib
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=4 ad=7.83 as=7.83 pd=54.58 ps=54.58  ; 10 uA from the bias
xmnb vgn ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58  ; 5.55 uA, six down units at 0.925 uA
xmnd0 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd2 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd3 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd4 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd5 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Gate code bits with loop_en
xen0p1 en0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0p2 en0b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0n1 en0b c0 en0x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0n2 en0x loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0p3 en0 en0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen0n3 en0 en0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p1 en1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p2 en1b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1n1 en1b c1 en1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1n2 en1x loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1p3 en1 en1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1n3 en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p1 en2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p2 en2b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2n1 en2b c2 en2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2n2 en2x loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2p3 en2 en2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2n3 en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p1 en3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p2 en3b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3n1 en3b c3 en3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3n2 en3x loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3p3 en3 en3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen3n3 en3 en3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4p1 en4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4p2 en4b loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4n1 en4b c4 en4x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4n2 en4x loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4p3 en4 en4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen4n3 en4 en4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switch bank gates
* A bit is turned off at its gates, not by a series switch, to keep the 0.46 V above ctrl at ss
* for one source and one steering switch.
xgp0n vgp en0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0p vgp en0b gp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp0o gp0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0n vgn en0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0p vgn en0b gn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0o gn0 en0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1n vgp en1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1p vgp en1b gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1o gp1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1n vgn en1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1p vgn en1b gn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1o gn1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2n vgp en2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2p vgp en2b gp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2o gp2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2n vgn en2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2p vgn en2b gn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2o gn2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3n vgp en3 gp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3p vgp en3b gp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3o gp3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3n vgn en3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3p vgn en3b gn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3o gn3 en3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4n vgp en4 gp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4p vgp en4b gp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4o gp4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4n vgn en4 gn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4p vgn en4b gn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4o gn4 en4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Up bank
* Bits are repeated unit devices so that the up and down ratios match at every code.
xmup0_0 pu gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; 0.925 uA at gm/ID 11.6, WL 39 um2
xmup1_0 pu gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup1_1 pu gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup2_0 pu gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup2_1 pu gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup2_2 pu gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup2_3 pu gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_0 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_1 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_2 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_3 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_4 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_5 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_6 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_7 pu gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_0 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_1 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_2 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_3 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_4 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_5 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_6 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_7 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_8 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_9 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_10 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_11 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_12 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_13 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_14 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_15 pu gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Down bank
xmdn0_0 pd gn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 0.925 uA at gm/ID 12.7, L doubled for WL 24 um2 because the lone unit at code 1 sets the match
xmdn1_0 pd gn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn1_1 pd gn1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_0 pd gn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_1 pd gn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_2 pd gn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_3 pd gn2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_0 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_1 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_2 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_3 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_4 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_5 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_6 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_7 pd gn3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_0 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_1 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_2 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_3 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_4 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_5 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_6 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_7 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_8 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_9 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_10 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_11 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_12 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_13 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_14 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_15 pd gn4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Steer into ctrl or dummy
xsu1 ctrl upb pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; under 40 mV at 57 uA
xsu2 dummy up pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd1 ctrl dn pd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 dummy dnb pd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica branch
xmrp0 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; eight units hold 7.4 uA, so 1/gm stays well under xrz1
xmrp1 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp2 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp3 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp4 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp5 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp6 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmrp7 rpu vgp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsrp rep vss rpu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrn rep vdd rpd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn0 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn1 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn2 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn3 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn4 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn5 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn6 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn7 rpd vgn vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Match amplifier
* Both input pairs are used because ctrl spans 0.45 to 1.25 V and neither pair alone covers it.
xa1nt a1nt vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.5 uA tail
xa1n1 a1nm rep a1nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; weak inversion for the lowest VGS
xa1n2 vgp ctrl a1nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa1nm1 a1nm a1nm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1nm2 vgp a1nm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1pt a1pt ib vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=4 ad=1.957 as=1.957 pd=14.08 ps=14.08  ; 2.5 uA tail
xa1p1 a1pm rep a1pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; weak inversion for the lowest VSG
xa1p2 vgp ctrl a1pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa1pm1 a1pm a1pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1pm2 vgp a1pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller compensation with a nulling resistor
* vgp carries up to 7 pF of bank gates, so a bare capacitor leaves too little phase at code 31.
* The resistor must stay above 1/gm of the replica (11.5 kOhm) and well under 50 kOhm, where
* code 1 crosses over near the pole of rep.
xrz1 vgp a1z vss sky130_fd_pr__res_high_po_0p35 l=32.31  ; 33 kOhm at tt, 39 kOhm at ss
xcc1 rep a1z sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73  ; 3 pF, bottom plate on a1z to keep rep light
cw_a1z a1z vss 2f

* Dummy buffer input stage
xa2nt a2nt vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.5 uA tail
xa2n1 a2nm dummy a2nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; weak inversion for the lowest VGS
xa2n2 a2o ctrl a2nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa2nm1 a2nm a2nm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2nm2 a2o a2nm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2pt a2pt ib vdd vdd sky130_fd_pr__pfet_01v8 w=6.75 l=4 ad=1.957 as=1.957 pd=14.08 ps=14.08  ; 2.5 uA tail
xa2p1 a2pm dummy a2pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; weak inversion for the lowest VSG
xa2p2 a2o ctrl a2pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa2pm1 a2pm a2pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2pm2 a2o a2pm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Dummy buffer output stage
* The sink is a copy of the down bank at 1.25 times its current, so the buffer can take or give
* the whole pump current at any code for as long as one switch pair points at ctrl.
xa2o dummy a2o vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=4 ad=17.4 as=17.4 pd=122.3 ps=122.3  ; sources up to 300 uA with a2o above 0.8 V
xa2b dummy vgn vss vss sky130_fd_pr__nfet_01v8 w=32.4 l=4 nf=8 ad=9.396 as=9.396 pd=69.44 ps=69.44  ; 20 uA floor keeps the output pole well above the buffer's band
xa2s0 dummy gn0 vss vss sky130_fd_pr__nfet_01v8 w=1.875 l=4 ad=0.5437 as=0.5437 pd=4.33 ps=4.33
xa2s1 dummy gn1 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=4 nf=2 ad=1.087 as=1.087 pd=8.66 ps=8.66
xa2s2 dummy gn2 vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=4 ad=2.175 as=2.175 pd=17.32 ps=17.32
xa2s3 dummy gn3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 nf=8 ad=4.35 as=4.35 pd=34.64 ps=34.64
xa2s4 dummy gn4 vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=16 ad=8.7 as=8.7 pd=69.28 ps=69.28
xcc2 a2o dummy sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcl2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Wire loads
cw_ib ib vss 3f
cw_vgn vgn vss 10f
cw_vgp vgp vss 10f
cw_pu pu vss 8f
cw_pd pd vss 8f
cw_dummy dummy vss 8f
cw_rep rep vss 2f
cw_rpu rpu vss 2f
cw_rpd rpd vss 2f
cw_a1nt a1nt vss 1f
cw_a1nm a1nm vss 1f
cw_a1pt a1pt vss 1f
cw_a1pm a1pm vss 1f
cw_a2nt a2nt vss 1f
cw_a2nm a2nm vss 1f
cw_a2pt a2pt vss 1f
cw_a2pm a2pm vss 1f
cw_a2o a2o vss 2f
cw_gp0 gp0 vss 1f
cw_gn0 gn0 vss 1f
cw_en0 en0 vss 1f
cw_en0b en0b vss 1f
cw_en0x en0x vss 0.5f
cw_gp1 gp1 vss 2f
cw_gn1 gn1 vss 2f
cw_en1 en1 vss 1f
cw_en1b en1b vss 1f
cw_en1x en1x vss 0.5f
cw_gp2 gp2 vss 3f
cw_gn2 gn2 vss 3f
cw_en2 en2 vss 1f
cw_en2b en2b vss 1f
cw_en2x en2x vss 0.5f
cw_gp3 gp3 vss 4f
cw_gn3 gn3 vss 4f
cw_en3 en3 vss 1f
cw_en3b en3b vss 1f
cw_en3x en3x vss 0.5f
cw_gp4 gp4 vss 5f
cw_gn4 gn4 vss 5f
cw_en4 en4 vss 1f
cw_en4b en4b vss 1f
cw_en4x en4x vss 0.5f

.ends pump
