* Ring supply regulator
.subckt regulator vdd vss en reg_bypass bias_bypass ib vbg vreg

* Control inverters
xbybn byb reg_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbybp byb reg_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbbn bbb bias_bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbbp bbb bias_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bbd follows bias_bypass one inverter after bbb, so that the filter's switches open before
* the start-up buffer turns off.
xbbdn bbd bbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbdp bbd bbb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Run when enabled and not bypassed
xrunn1 runb en rs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn2 rs byb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunp1 runb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunp2 runb byb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunin run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunip run runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter the reference
* About 2.3 MOhm and 22 pF, a 3 kHz corner. The bandgap's own noise near 1 MHz is large enough
* that a 6.5 kHz corner let 3.9 nV/rtHz of it reach vreg at ss.
* The capacitor is also what holds vref against o1, which follows vdd and couples in through
* the input device's gate-drain capacitance (about 25 fF against 22 pF).
xrf1 vbg rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ about 570 kOhm each
xrf2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xrf3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xrf4 rf3 vref vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ about 5.6 pF
xcfm vss vref vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ about 16 pF in inversion

* Start-up buffer
* While bias_bypass is high, a follower charges the filter from vbg, so that the bandgap sees
* only the follower's gate and settles as it would alone.
xfa fd vbg fs vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ large for matching, since the offset sits on vref while bypassed
xfb fo fo fs vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfla fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ low threshold and low density hold fd near vref, against systematic offset
xflb fo fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xft ft nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 x the bias, 100 uA, slews 22 pF by 1.2 V in 0.26 us
xfs fs bbd ft vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfu fd bbd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the load off

* Connect the buffer to the filter
* Both PMOS wells sit on vbg rather than vdd, so that no junction to a well on vdd touches
* the 2.3 MOhm node. Once bypass ends, xfh holds fo at vbg, so the open switches have no
* voltage across them and leak nothing into vref.
xbfp fo bbb vref vbg sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 kOhm, 0.1 V at the buffer's full current
xbfn fo bias_bypass vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the charge while vbg is still low
xfh fo bbd vbg vbg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy the constant-gm current
xbd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA sunk at ib, 1 uA/um keeps |VGS| low at 1.71 V
xbm bm ibf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
xbs bm run nb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so xbm stays saturated at 1.71 V
xbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo nb runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off

* Filter the copy's gate
* The copy's gate is filtered against vdd, because the bias block's noise and its ripple from
* vdd otherwise reach vreg through the tail. The resistors sit in an n-well on vdd, since their
* capacitance to vss moved the gate against vdd. bias_bypass shorts them, so that the tail
* starts with ib.
xbr1 ib br1 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100 $ about 570 kOhm each
xbr2 br1 br2 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr3 br2 br3 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr4 br3 br4 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr5 br4 br5 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr6 br5 br6 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr7 br6 br7 vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbr8 br7 ibf vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
xbc vdd ibf vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 2 pF, a 17 kHz corner, kept small because ib must charge it at start-up
xbbp ib bbb ibf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbn ib bias_bypass ibf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts once ib has fallen a VSG below vdd, where the pfet hardly does

* Error amplifier
* L 2 on the pair for its flicker noise, which set vreg's noise at 1 MHz with L 0.5.
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 25 x the bias, 500 uA, for the pair's thermal noise
xinf da fb tail vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ feedback side
xinr o1 vref tail vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ gm near 1.8 mS at 200 uA
xld da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low threshold keeps o1 near 1.05 V, off the pair's drain floor
xlo o1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gain near 25
xoff o1 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the driver off

* Drive the pass gate
* The driver is a current chain: xdp on vdd, a mirror on vss, and xdd, a diode on vdd that
* the pass device copies 10:1. Every node that sets a current is thus held to the rail its
* device's source sits on, and the pass gate follows vdd through xdd.
xdp dn o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of the load, 50 uA in balance
xdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pole of dn above 1 GHz
xds gate dn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 x xdn
xdd dd gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ a tenth of the pass device
xdw dd byb gate vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ held in triode, since in saturation it would move dd with vdd

* Clamp the gate
xgu1 gate en gu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgu2 gu reg_bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off when en is low, unless bypassed
xgd gate reg_bypass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fully on in bypass, xdw then opens xdd's path

* Pass device
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.35 ad=290 as=290 pd=2000.58 ps=2000.58 $ VDSAT near 0.2 V at 4 mA at ss, L 0.35 for its output resistance at 0.31 V

* Feedback divider, 1.2 / 1.4
xr1 vreg fb vss sky130_fd_pr__res_high_po_1p41 l=4.3 $ about 1 kOhm, whose thermal noise reaches vreg at full weight
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ about 6 pF, cancels the pole of the pair's gate on fb
xr2a fb r2a vss sky130_fd_pr__res_high_po_1p41 l=4.3
xr2b r2a r2b vss sky130_fd_pr__res_high_po_1p41 l=4.3
xr2c r2b r2c vss sky130_fd_pr__res_high_po_1p41 l=4.3
xr2d r2c r2d vss sky130_fd_pr__res_high_po_1p41 l=4.3
xr2e r2d r2e vss sky130_fd_pr__res_high_po_1p41 l=4.3
xr2f r2e vss vss sky130_fd_pr__res_high_po_1p41 l=4.3

* Decouple vreg
* About 1 nF of thin-oxide MOS and 240 pF of MIM above it, in about 0.12 mm2. The capacitance sets
* the dominant pole, and this much keeps the loop's crossing at 4 mA near 50 to 65 MHz, below the
* amplifier's output pole, while the loop gain still gives 40 dB of rejection at ss.
xcm1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm12 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm13 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm14 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm15 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm16 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm17 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm18 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm19 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm20 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm21 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm22 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm23 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcm24 vreg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcs1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs6 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs7 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs8 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs9 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs10 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs11 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs12 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs13 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs14 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs15 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs16 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs17 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs18 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs19 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs20 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs21 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs22 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs23 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58
xcs24 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=500 l=10 ad=145 as=145 pd=1000.58 ps=1000.58

* Wire loads
cw_vref vref vss 5f
cw_fb fb vss 5f
cw_tail tail vss 5f
cw_da da vss 5f
cw_o1 o1 vss 5f
cw_dn dn vss 5f
cw_gate gate vss 50f
cw_dd dd vss 5f
cw_nb nb vss 2f
cw_ibf ibf vss 2f
cw_fd fd vss 5f
cw_fo fo vss 5f
cw_fs fs vss 2f
cw_bbd bbd vss 2f

.ends regulator
