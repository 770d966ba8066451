The pump's gain error when fast and hot
=======================================

The pump bench at the fast and hot crossing (ff, 1.71 V, 125 C, passives typical) gives a detector gain error of 10.01 % on the netlists of 747f1a0, against the specification's 10 %. The worst point is code 1 at a lag of 5 degrees, which the bench reads as 14.0 degrees. The same crossing gave 4.637 % on the netlists of ca34848, and every other crossing and every sign-off corner of 747f1a0 passes (2.115 % at ff).

The unit current was halved to 0.925 uA between the two runs, so that half a pump code moves the bandwidth by under 3 % (note on the pump code's resolution). A charge per cycle that does not scale with the code is read as twice as many degrees at code 1 as before. The 9 degrees of extra lag at code 1 are 0.74 fC a cycle, and the bench's charge at zero phase for code 16 at this crossing is 0.53 fC, so a fixed charge of that size accounts for the error. The calibration picks codes 18 to 26 at the sign-off corners, where the same charge is a few tenths of a degree, but the specification's row holds at every code that the bench runs.

Run
---

``umbrack.crossings`` with ``--bench pump --crossing ff_hot`` and ``RUN_ROOT`` set to ``build/crossings-docs2``, 1.74 CPU-minutes. Near-lock gain 1.031, mismatch 0.6633 %, amplifier and buffer margins 77.76 and 67.68 degrees.

Status
------

Not mended. The fixed charge at code 1 has to come down in the pump itself, for example from its switches' injection or its leakage at 125 C. The miss is listed in ``signoff/pending`` as ``crossing-pump-gain-fast-hot``, with 10.01 % as its figure.
