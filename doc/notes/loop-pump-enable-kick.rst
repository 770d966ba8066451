Pump enable kick in a short transistor run
==========================================

The first version of the loop bench's short transistor run enabled the pump 3 ns after the first pair of detector edges and then moved the reference by +300 and -300 ps to read the pump's net charge against the offset. A bench of bias, receiver, detector, pump, filter and ladder with pulse sources for ref and fb showed why that could not work. When loop_en rises, the gate of the pump's output devices jumps from 0.56 to 1.36 V and takes about seven reference cycles to recover, with the up side nearly off. At zero offset the charge per cycle read -17.4, -12.0, -8.8, -4.7 and -2.6 fC, and a closed-loop calculation with those charges moved the zero-charge offset from about 1 ps to 130 ps. Pump memory also gave different slopes for the large positive and negative steps (0.049 and 0.020 fC/ps).

The transistor run now holds loop_en high from the operating point, which settles the pump's replica loop, and sets the detector's latch nodes to their idle state with ``.ic``, because the operating point leaves them undefined (see the note on the pump bench's start state). The reference moves by +100 and -100 ps only, after four cycles at zero offset, and the fit takes every cycle. The full settling run has the same kick when its pump turns on at 0.6 us, but there it is part of the acquisition and decays long before the lock window.
