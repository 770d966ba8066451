Transmission gate wired through its gate
========================================

The first open-loop run of the corrector stopped with singular-matrix warnings at the true-side node xt, and neither output toggled.
The transmission gate in the true side of the splitter had its gate and source terminals swapped, so xt was connected only to gates.
The gate devices now pass x to xt with their gates tied to the supplies.
