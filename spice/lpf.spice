* Loop filter
.subckt lpf vss ctrl mid

* Zero resistor
* 12 kOhm, 325 ohm/sq body, 230 ohm per um length at 1.41 um width
xr ctrl mid vss sky130_fd_pr__res_high_po_1p41 l=50.9

* Integrating capacitor
* 4 x 12.75 pF = 51.0 pF in plates of about 80 um a side
* mid is a port because the ladder's buffer drives it during calibration
xc1a mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1b mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1c mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7
xc1d mid vss sky130_fd_pr__cap_mim_m3_1 w=79.7 l=79.7

* Ripple capacitor
* C2 is trimmed so that ctrl carries 1.47 pF in all: this block's resistor end and wire, and
* 139 fF measured from pump, drawn ring and top wire at ctrl = 0.85 V (ctrl_cap bench, tt)
xc2 ctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.08 l=25.08

* Wire loads
cw_ctrl ctrl vss 20f
cw_mid mid vss 15f

.ends lpf
