* Bandgap reference
.subckt reference vdd vss en vbg

* Enable inverter
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror, about 4.6 uA a branch
* Low threshold, so that the output copies and the sinks on vg stay saturated at 1.71 V
* L 4 so that the output copy, 0.5 V nearer its rail than xm1 and xm2, still matches them
xm1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Four copies drive vbg, so that its own pole stays near 70 ns with a 1 pF load
xm3a vbg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b vbg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3c vbg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3d vbg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Diodes, 1 to 8
* The 3.4 um model has 5 Ohm of emitter resistance against 219 Ohm in the 0.68 um one
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40

* Resistors
* r0 sets 2 uA of PTAT current, and r1a and r1b at about ten times r0 cancel its slope with VBE
xr0 vb ve vss sky130_fd_pr__res_high_po_0p35 l=26.6
xr1a va vss vss sky130_fd_pr__res_high_po_0p35 l=274
xr1b vb vss vss sky130_fd_pr__res_high_po_0p35 l=274
* r3 turns four times the branch current into 1.2 V
xr3 vbg vss vss sky130_fd_pr__res_high_po_0p35 l=66.4

* Amplifier, first stage
* Low-threshold pair, because the pfet_01v8 threshold near 1 V leaves the tail no room above VBE
xpa da va tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb o1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb o1 da vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail copies the mirror, so the amplifier starts with the core
xmt tail vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Dominant pole on o1
* rz puts a zero near the pole of vg's mirror gates, for about 90 degrees of margin
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz cz vss vss sky130_fd_pr__res_high_po_0p35 l=19.5

* Amplifier, second stage
* Four copies of xna at its current density, so o1 balances at the voltage of da and the
* amplifier has no systematic offset at any corner
xsa vg o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb vg o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc vg o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd vg o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two diodes at twice the branch current, to keep vg's pole well above the loop's crossover
xmda vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdb vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Start-up
* A replica of the output without its load, so that the kick ends within a few ns of the
* current. Sensing vbg itself let o1 run 0.2 V past its working point while vbg charged.
xmr vrep vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr vrep vss vss sky130_fd_pr__res_high_po_0p35 l=265.6
* The pull-up draws well under 1 uA and loses to xsn once vrep passes 0.3 to 0.5 V
xsp sense enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn sense vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xki kickb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp kickb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Raise o1, the amplifier's slow node, rather than vg, so that the amplifier takes over near
* its working point. A kick on vg alone let o1 creep and the core cycled around the sense level.
xsk o1 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Shutdown clamps
xdp vg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xds sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_va va vss 4f
cw_vb vb vss 4f
cw_ve ve vss 6f
cw_vg vg vss 5f
cw_vbg vbg vss 4f
cw_da da vss 2f
cw_tail tail vss 2f
cw_o1 o1 vss 2f
cw_cz cz vss 1f
cw_sense sense vss 1f
cw_kickb kickb vss 1f
cw_vrep vrep vss 2f
cw_enb enb vss 2f

.ends reference
