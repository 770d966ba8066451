Model comparison started ring cycles out of step
================================================

The comparison runs the loop model through the transistor probe's reference edges from the probe's state. The first attempt put the model ring's first rise 31 ring cycles before the transistor run's first fb edge, but that edge came at 35.95 ns at tt, so the ring rose four times before that and the model's fb came 4 ns early. The first model cycle read -5000 ps against -0.3 ps. With the rises counted, the model was still 1 ns early, because the ring's output node starts at 0 V before the first step and a ring that starts high gives the bridge one more rise.

The divider's count now starts where it must (each counter flop has its own start level), the ring's first rise is put within one ring period of the start, and the extra rise of a ring that starts high is counted. The first model cycle then read -0.3 ps, the same as the transistor run.
