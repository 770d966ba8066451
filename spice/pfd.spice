* Phase-frequency detector

.subckt pfd vdd vss ref fb up upb dn dnb

.subckt pfd_in a y vdd vss
* input inverter, p twice n for the mobility ratio
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_in

.subckt pfd_set a b y vdd vss
* input gate, series n doubled to match the inverter
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_set

.subckt pfd_hold a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_hold

.subckt pfd_clear a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_clear

.subckt pfd_nand3 a b c y vdd vss
* series n six times the inverter so that the late side's output reaches ground before reset,
* and a strong reset pull-up so that both sides let go together
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends pfd_nand3

.subckt pfd_rinv a y vdd vss
* keeps the reset gate's Miller charge off ub and db, which slowed the late side's set
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_rinv

.subckt pfd_rnand a b y vdd vss
* weak series n set the overlap pulse, strong p release the reset quickly to re-arm the latches
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_rnand

.subckt pfd_iso a y vdd vss
* strong p so that ui settles within the shortest pulse
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends pfd_iso

.subckt pfd_pre a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_pre

.subckt pfd_pretg a y vdd vss
* always-on pass gate, sized like the inverter it stands in for
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.420 ps=1.420
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.260 ps=2.260
.ends pfd_pretg

.subckt pfd_dly a y vdd vss
* delays the edge that turns a dummy switch off or a steering switch off
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_m m vss 0.5f
.ends pfd_dly

.subckt pfd_dlyd a y vdd vss
* faster for the down side, whose NOR gates are slower
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_m m vss 0.5f
.ends pfd_dlyd

.subckt pfd_snand a b y vdd vss
* fast rise through one p, late fall through the delayed input
xna x a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_snand

.subckt pfd_snor a b y vdd vss
* fast fall through one n, late rise through the delayed input
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pfd_snor

.subckt pfd_odrv a y vdd vss
* drives one pump switch gate of about 15 fF in under 60 ps
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_odrv

* Invert inputs
* The NAND detector acts on falling edges, so both inputs are inverted to make it act on rising edges.
xiref ref refb vdd vss pfd_in
xifb fb fbb vdd vss pfd_in

* Reference side
xg1 refb ub ra vdd vss pfd_set
xg2 ra rc rb vdd vss pfd_hold
xg3 rb rstd rc vdd vss pfd_clear
xg4 ra rb rstd ub vdd vss pfd_nand3

* Feedback side
xg6 fbb db fa vdd vss pfd_set
xg7 fa fc fbd vdd vss pfd_hold
xg8 fbd rstd fc vdd vss pfd_clear
xg9 fa fbd rstd db vdd vss pfd_nand3

* Reset from both outputs
* The reset is taken from ub and db through their own inverters, not from the latch nodes. The late
* side's output then falls at the same rate as the early side's, and the reset lets go after three
* stages, which shortens the time after a late edge in which the next edge is lost.
xr1 ub ur vdd vss pfd_rinv
xr2 db dr vdd vss pfd_rinv
xr3 ur dr rstd vdd vss pfd_rnand

* Make-before-break outputs
* Each steering switch turns on before its dummy switch turns off and the dummy turns on before the
* switch turns off, so pu and pd never float at the changeover. The delayed inputs of the output
* gates hold back the second edge of each pair.
xu0 ub ui vdd vss pfd_iso
xu1 ui uc vdd vss pfd_pre
xu2 ui ue vdd vss pfd_pretg
xu3 uc ucd vdd vss pfd_dly
xu4 ue ued vdd vss pfd_dly
xu5 uc ucd yu vdd vss pfd_snand
xu6 ue ued zu vdd vss pfd_snand
xu7 yu upb vdd vss pfd_odrv
xu8 zu up vdd vss pfd_odrv

xn0 db di vdd vss pfd_iso
xn1 di dg vdd vss pfd_pre
xn2 di df vdd vss pfd_pretg
xn3 df dfd vdd vss pfd_dlyd
xn4 dg dgd vdd vss pfd_dlyd
xn5 df dfd yd vdd vss pfd_snor
xn6 dg dgd zd vdd vss pfd_snor
xn7 yd dn vdd vss pfd_odrv
xn8 zd dnb vdd vss pfd_odrv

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
cw_rstd rstd vss 3f
cw_ui ui vss 1f
cw_uc uc vss 1f
cw_ue ue vss 1f
cw_ucd ucd vss 1f
cw_ued ued vss 1f
cw_yu yu vss 1f
cw_zu zu vss 1f
cw_di di vss 1f
cw_dg dg vss 1f
cw_df df vss 1f
cw_dgd dgd vss 1f
cw_dfd dfd vss 1f
cw_yd yd vss 1f
cw_zd zd vss 1f
cw_ur ur vss 1f
cw_dr dr vss 1f

.ends pfd
