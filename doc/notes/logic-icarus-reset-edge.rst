fb-domain flops left unknown in Icarus
======================================

The first controller testbench started ``rst_n`` at 0 and raised it after 100 ns. The reference-domain flops came out of reset, because each reference edge runs their reset branch while ``rst_n`` is low, but the fb counter stayed unknown: the ring is off during reset, so fb had no edge, and ``rst_n`` had no falling edge either. Every count then read 0 and the search ended in band_fail.

In silicon the asynchronous reset acts on its level. In Icarus, and in the co-simulation (see the note on the ngspice tools), it acts only on an edge, so every testbench gives ``rst_n`` a falling edge after t = 0. The reset test (``tests/logic/reset_tb.sv``) does so in each of its three runs, with fb held low, held high and running, and counts every output bit that is unknown at any falling reference edge from the reset on.
