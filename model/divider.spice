* Divider model
* Counts ring edges through N = 2P + S states. {p4..p0, s} read as one binary number is N,
* so a plain six-bit counter that clears where its next count equals N gives the pulse-swallow
* ratio. fb rises on the ring edge that clears the count and falls one ring cycle later.
.subckt model_divider clk p0 p1 p2 p3 p4 s fb

* next count
ai0 q0 i0 div_not
ai1 [q1 q0] i1 div_xor
ac2 [q1 q0] c2 div_and
ai2 [q2 c2] i2 div_xor
ac3 [q2 c2] c3 div_and
ai3 [q3 c3] i3 div_xor
ac4 [q3 c3] c4 div_and
ai4 [q4 c4] i4 div_xor
ac5 [q4 c4] c5 div_and
ai5 [q5 c5] i5 div_xor

* terminal count where the next count equals N
ae0 [i0 s] e0 div_xnor
ae1 [i1 p0] e1 div_xnor
ae2 [i2 p1] e2 div_xnor
ae3 [i3 p2] e3 div_xnor
ae4 [i4 p3] e4 div_xnor
ae5 [i5 p4] e5 div_xnor
aterm [e0 e1 e2 e3 e4 e5] term div_and
aclear term keep div_not

* count register, cleared at the terminal count
ad0 [i0 keep] d0 div_and
ad1 [i1 keep] d1 div_and
ad2 [i2 keep] d2 div_and
ad3 [i3 keep] d3 div_and
ad4 [i4 keep] d4 div_and
ad5 [i5 keep] d5 div_and
aq0 d0 clk null null q0 nq0 div_count0
aq1 d1 clk null null q1 nq1 div_count1
aq2 d2 clk null null q2 nq2 div_count2
aq3 d3 clk null null q3 nq3 div_count3
aq4 d4 clk null null q4 nq4 div_count4
aq5 d5 clk null null q5 nq5 div_count5

* retimed output
afb term clk null null fb nfb div_out

.ends model_divider
