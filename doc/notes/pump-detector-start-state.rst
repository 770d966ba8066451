Pump bench start state of the detector
======================================

At ff the first bench run gave a pump current of 0.001 uA at code 16 with up held on. The pump itself was correct (its own operating point gave 59 uA), but the detector's cross-coupled NAND latches have no defined state at the operating point, and the solver left up at 1.26 V. The transient then settled into a state in which the first ref edge cleared a pending dn instead of setting up, so up never rose. The same ambiguity can turn a lag of 350 degrees into a lead of 10 degrees.

The bench now rises ref and fb together once at 0.4 ns, before any measured edge, so the detector starts every run from its reset state. The ff run after the change gave 59.7 uA and a gain error of 1.4 %.
