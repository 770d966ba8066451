* Phase-frequency detector

.subckt pfd vdd vss ref fb up upb dn dnb

.subckt pfd_inv a y vdd vss
* minimum inverter, p twice n for the mobility ratio
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_inv

.subckt pfd_release a y vdd vss
* strong n so that the reset lets go one short stage after the reset gate
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_release

.subckt pfd_drv a y vdd vss
* drives one pump switch gate of about 15 fF in under 60 ps, or rstd's four gates
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_drv

.subckt pfd_tg a y vdd vss
* always-on pass gate, sized like the inverter it stands in for
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_tg

.subckt pfd_nand2 a b y vdd vss
* series n doubled to match the inverter
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss
* series n tripled to match the inverter
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_nand3

.subckt pfd_nand4 a b c d y vdd vss
* series n quadrupled to match the inverter
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pfd_nand4

* Invert inputs
* The NAND detector acts on falling edges, so both inputs are inverted to make it act on rising edges.
xiref ref refb vdd vss pfd_inv
xifb fb fbb vdd vss pfd_inv

* Reference side
xg1 refb ub ra vdd vss pfd_nand2
xg2 ra rc rb vdd vss pfd_nand2
xg3 rb rstd rc vdd vss pfd_nand2
xg4 ra rb rstd ub vdd vss pfd_nand3

* Feedback side
xg6 fbb db fa vdd vss pfd_nand2
xg7 fa fc fbd vdd vss pfd_nand2
xg8 fbd rstd fc vdd vss pfd_nand2
xg9 fa fbd rstd db vdd vss pfd_nand3

* Reset gate
xg5 ra rb fa fbd rst vdd vss pfd_nand4

* Buffer reset
* No delay element is added. The reset gate and these two stages give an overlap pulse of about
* 230 ps at ff and 310 ps at ss, and every stage also counts in the time after a late edge during
* which the next edge is lost, so the release edge is made fast and rstd is driven hard.
xd1 rst rsta vdd vss pfd_release
xd2 rsta rstd vdd vss pfd_drv

* Balance outputs
xu1 ub ua vdd vss pfd_inv
xu2 ua upb vdd vss pfd_drv
xu3 ub ut vdd vss pfd_tg
xu4 ut up vdd vss pfd_drv
xn1 db da vdd vss pfd_inv
xn2 da dnb vdd vss pfd_drv
xn3 db dt vdd vss pfd_tg
xn4 dt dn vdd vss pfd_drv

* Wire loads
cw_refb refb vss 1f
cw_fbb fbb vss 1f
cw_ra ra vss 2f
cw_rb rb vss 2f
cw_rc rc vss 1f
cw_fa fa vss 2f
cw_fbd fbd vss 2f
cw_fc fc vss 1f
cw_ub ub vss 2f
cw_db db vss 2f
cw_rst rst vss 1f
cw_rsta rsta vss 1f
cw_rstd rstd vss 3f
cw_ua ua vss 1f
cw_ut ut vss 1f
cw_da da vss 1f
cw_dt dt vss 1f

.ends pfd
