* Umbrack core
.subckt umbrack_core vdd vss ref_in en cal loop_en bias_bypass t0 t1 b0 b1 b2 b3
+ c0 c1 c2 c3 c4 p0 p1 p2 p3 p4 s reg_bypass clk_p clk_n ref fb up dn

* bias
xbias vdd vss en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
cw_ib_pump ib_pump vss 5f
cw_ib_ring ib_ring vss 8f
cw_ib_ladder ib_ladder vss 5f
cw_ib_dcc ib_dcc vss 8f
cw_ib_reg ib_reg vss 5f

* ring supply
xref vdd vss en vbg reference
xreg vdd vss en reg_bypass bias_bypass ib_reg vbg vreg regulator
cw_vbg vbg vss 5f
cw_vreg vreg vss 20f

* reference path
xrefrx vdd vss ref_in ref refrx
cw_ref ref vss 15f

* detector and pump
xpfd vdd vss ref fb up upb dn dnb pfd
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
xpump vdd vss up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump

* filter, ladder and control net
xlpf vss ctrl ctrl_mid lpf
xladder vdd vss cal t0 t1 ib_ladder ctrl_mid ladder
cw_ctrl_mid ctrl_mid vss 10f
cw_ctrl ctrl vss 20f

* oscillator
xring vdd vss vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
cw_osc osc vss 10f

* divider
xprescaler vdd vss osc mc pre prescaler
cw_pre pre vss 4f
cw_mc mc vss 4f
xcounter vdd vss pre p0 p1 p2 p3 p4 s mc fb counter
cw_fb fb vss 10f

* corrector and output buffer
xdcc vdd vss osc ib_dcc clk_p clk_n diff_p diff_n dcc
cw_diff_p diff_p vss 4f
cw_diff_n diff_n vss 4f
xclkbuf vdd vss diff_p diff_n clk_p clk_n clkbuf

.ends umbrack_core
