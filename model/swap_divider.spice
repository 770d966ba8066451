* Divider on transistors

* Divider
xprescaler vdd 0 osc_clock mc pre prescaler
cw_pre pre 0 4f
cw_mc mc 0 4f
xcounter vdd 0 pre p0 p1 p2 p3 p4 s mc fb_pfd counter
cw_fb fb_pfd 0 10f

* Set P = 16 and S = 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 {vdd}
vs s 0 0
