* Loop filter
.subckt lpf vdd vss ctrl cal

* Zero resistor
* 12 kOhm, 325 ohm/sq body, 230 ohm per um length at 1.41 um width
xr ctrl mid vss sky130_fd_pr__res_high_po_1p41 l=50.9

* Integrating capacitor
* 4 x 12.75 pF = 51.0 pF in plates of about 80 um a side
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7

* Ripple capacitor
* C2 is trimmed so that ctrl carries 1.47 pF in all: 63 fF of this block's switch and wire,
* 324 fF measured from pump, ladder, drawn ring and top wire at ctrl = 0.85 V (ctrl_cap bench, tt)
xc2 ctrl vss sky130_fd_pr__cap_mim_m3_1 w=23.12 l=23.12

* Bypass switch across R
* the pair is weakest near ctrl = 1.05 V, where both channels have little overdrive (380 ohm at tt)
xmn ctrl cal mid vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* twice the nfet width for the lower hole mobility
xmp ctrl calb mid vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Switch complement
* minimum inverter, it only drives the 60 fF pfet gate on a slow control bit
xmin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cw_ctrl ctrl vss 20f
cw_mid mid vss 15f
cw_calb calb vss 2f

.ends lpf
