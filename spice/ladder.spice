* Calibration ladder and buffer
.subckt ladder vdd vss cal t0 t1 ib out

* Reference diode
* L 1 and the same W as the bias output that feeds it, vsg near 1 V at 10 uA
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* String current source and sink
* 1:1 copies of xpd, so the spacing is the pump's reference times a matched res_high_po
xps tb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn nd ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns ta nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tap string
* 25 kOhm each, the width of the filter's R so that the ratio holds over corners
xrb tb tm vss sky130_fd_pr__res_high_po_1p41 l=107.35
xra tm ta vss sky130_fd_pr__res_high_po_1p41 l=107.35

* Mid-tap divider
* The same current enters at tb and leaves at ta, so the divider only sets the level.
* About 10 uA, so a 5 % source and sink mismatch moves the taps by about 20 mV.
xrt vdd tm vss sky130_fd_pr__res_high_po_0p35 l=89.6
xrm tm vss vss sky130_fd_pr__res_high_po_0p35 l=86 $ 0.49 of vdd, 0.84 V at ss: near the window's centre, so a band kept at one temperature end has room both ways at the other

* Tap decode
xi0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select A (t0 and not t1)
xan1 sa t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 sa t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1 sax t0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 sa t1 sax vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xain sab sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaip sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select B (t1 and not t0)
xbn1 sb t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 sb t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 sbx t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 sb t1b sbx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbin sbb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbip sbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Select mid (neither A nor B, so 11 also gives mid)
xmn1 sm sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 sm sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 smx sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 sm sb smx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip smb sm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tap mux
* minimum gates, the mux only drives the buffer's input gates
xtan ta sa tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap ta sab tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmn tm sm tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmp tm smb tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbn tb sb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp tb sbb tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer enable
xcin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer tails
* 30 uA each, three times the reference, with a series switch that opens when cal = 0
xpte pte calb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt pt ib pte vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnte nte cal vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnt nt nd nte vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Complementary input pairs
* The nfet pair covers the upper taps and the pfet pair the lower ones, since neither
* reaches 0.45 to 1.25 V alone at 1.71 V.
* gm/ID about 18 at 0.75 uA/um and L 0.3 from the tables, since settling rests on gm
xn1 gop tap nt vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2 d2n out nt vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L 0.15 for the lowest vsg (about 0.65 V at 0.75 uA/um), gm/ID about 15 from the tables
xp1 gon tap pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2 d2p out pt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Pfet diodes and cross mirror
* xp3 at 1.25 uA/um and L 0.5 keeps vsg under 1 V, which leaves the nfet pair in saturation at the top tap
xp3 gop gop vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp4 d2n d2n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp5 gon d2n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Nfet diodes and cross mirror
* gm/ID about 12 at 2.5 uA/um, 30 uA in xn3 at rest
xn3 gon gon vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn4 d2p d2p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn5 gop d2p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Push-pull output
* 8 times the diodes, 240 uA at rest and up to 480 uA of slew into the filter.
* out is the filter's node between R and C1, and ctrl follows it within R times C2 while the pump is off.
* L 0.5 and 1 hold the buffer's gain near 100, which keeps the A to B spacing error near 1 %.
xop out gop vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.5 ad=55.68 as=55.68 pd=384.58 ps=384.58
xon out gon vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* Output off clamps
xgp gop cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn gon calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cw_ib ib vss 3f
cw_nd nd vss 2f
cw_tb tb vss 3f
cw_tm tm vss 4f
cw_ta ta vss 3f
cw_tap tap vss 3f
cw_t0b t0b vss 1f
cw_t1b t1b vss 1f
cw_sa sa vss 1f
cw_sab sab vss 1f
cw_sax sax vss 0.5f
cw_sb sb vss 1f
cw_sbb sbb vss 1f
cw_sbx sbx vss 0.5f
cw_sm sm vss 1f
cw_smb smb vss 1f
cw_smx smx vss 0.5f
cw_calb calb vss 3f
cw_pte pte vss 1f
cw_pt pt vss 2f
cw_nte nte vss 1f
cw_nt nt vss 2f
cw_gop gop vss 3f
cw_gon gon vss 3f
cw_d2n d2n vss 1f
cw_d2p d2p vss 1f

.ends ladder
