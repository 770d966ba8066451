* Constant-gm bias
.subckt bias vdd vss en ib_pump ib_ring ib_ladder ib_dcc

* Enable inverter
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Beta multiplier core
* gm/ID about 15 at 2.5 uA/um, so the mirrors keep saturation down to 0.3 V of drain
xn1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 as four copies of xn1, so the ratio holds against narrow-width shifts
xn2a gp gn src vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b gp gn src vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c gp gn src vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d gp gn src vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 1 for mirror accuracy, W 16 keeps vsg near 1 V at 10 uA so the core runs at 1.71 V
xp1 gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Rs sets 10 uA at tt
xrs src vss vss sky130_fd_pr__res_high_po_0p35 l=6.1

* Start-up
* The pull-up is kept near 1 uA and loses to xsn once the core runs, so the start-up
* branch costs about 2 uW. L 8 because the pfet at L 20 has no valid slow-corner model.
xsp ns enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 2 so ns falls below xsk's threshold at ff, 1.89 V, -40 C with the resistor high.
xsn ns gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xsk sinks gp to ground, not to gn, so it cannot hold the core at the current of
* two diodes in series when cold. L 1 keeps the kick and its overshoot small.
xsk gp ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Shutdown clamps
xdn gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds ns enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output mirrors
* copies of xn1, 10 uA each
xop ib_pump gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xol ib_ladder gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xod ib_dcc gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of xn1 for 40 uA
xora ib_ring gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xorb ib_ring gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xorc ib_ring gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xord ib_ring gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire loads
cw_gn gn vss 6f
cw_gp gp vss 3f
cw_src src vss 2f
cw_ns ns vss 1f
cw_enb enb vss 2f

.ends bias
