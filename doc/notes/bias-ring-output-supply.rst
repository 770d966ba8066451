Bias ring output follows vdd
============================

With the ring's stages on vreg, the ring still moved 55.5 MHz/V of vdd at 1 GHz when the bias block fed ib_ring, against 3.07 MHz/V from an ideal 40 uA source. The figure is from the ring's sensitivity deck on the schematic at tt (build/run/ringd/final/sens-tt-bias).

Cause
-----

The ib_ring output drains into the ring's bias diode, one VSG below vdd, so its drain voltage follows vdd one for one. Operating points of the bias schematic at tt, with a copy of the ring's diode as the load, gave a rise of 28 %/V in the output current. 17 %/V of it came from the core, whose xn2 and xp1 drains also follow vdd (build/run/biasc/char).

A plain lvt cascode on every output and on xn2 and xp1 left 0.65 %/V, and the ring moved 4.26 MHz/V (build/run/biasc/sens/after-tt-bias, schematic, tt). The ring mirror keeps only about 0.2 V of drain at 1.71 V and -40 C. There its output conductance is 0.4 /V of its current, and the cascode still passed about 1 % of the drain swing down to it.

Fix
---

A small amplifier drives the ring cascode's gate and holds the mirror's drain nr at the drain of xn1. xn1 has a cascode of its own at the density of the output cascodes, so every output copies xn1 at the same drain voltage. The mirror devices are twice as wide, which lowers their saturation voltage, and Rs is shorter to keep 10 uA. xn2's cascode gate sits about 0.1 V above the others, and the branch that biases the cascode gates has a cascode too.

With the bias block, the ring now moves 3.32 MHz/V of vdd at tt (build/run/biasc/final/sens-tt-bias, schematic). The bias bench gives these figures on the schematic (build/run/biasc/final/bias-tt, -ss and -ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_ring
     - ib_reg
     - ib_pump
     - ib_ring supply sensitivity
     - ib_reg supply sensitivity
     - Start-up
   * - tt
     - 39.98 uA
     - 19.99 uA
     - 9.995 uA
     - 0.156 %/V
     - 0.444 %/V
     - 100.6 ns
   * - ss
     - 41.50 uA
     - 20.75 uA
     - 10.38 uA
     - 0.325 %/V
     - 0.674 %/V
     - 163.3 ns
   * - ff
     - 40.05 uA
     - 20.02 uA
     - 10.01 uA
     - 0.137 %/V
     - 0.393 %/V
     - 60.1 ns

Operating points of the schematic at each process, at -40, 27 and 125 C and at 1.71 and 1.89 V, with the resistors at the process's own corner and en at vdd, give the margins above saturation below (build/run/biasc/final/char). The ring's drain is lowest at 1.71 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Case
     - ib_ring drain
     - Smallest mirror margin
     - Ring cascode margin
     - ib_ring supply sensitivity
   * - tt, 1.71 V, -40 C
     - 0.343 V
     - 0.104 V
     - 0.090 V
     - 0.205 %/V
   * - ss, 1.71 V, -40 C
     - 0.345 V
     - 0.104 V
     - 0.097 V
     - 0.211 %/V
   * - ff, 1.71 V, -40 C
     - 0.336 V
     - 0.103 V
     - 0.076 V
     - 0.212 %/V
   * - ss, 1.71 V, 125 C
     - 0.481 V
     - 0.058 V
     - 0.167 V
     - 0.325 %/V
   * - ff, 1.71 V, 125 C
     - 0.452 V
     - 0.055 V
     - 0.115 V
     - 0.243 %/V

The AC transfer from vdd to the ib_ring current, with en on vdd and the ring's diode as the load, fell at every frequency of the band, but it now rises with frequency (build/run/biasc/ac, schematic, tt).

.. list-table::
   :header-rows: 1

   * - Frequency
     - Before
     - After
   * - 100 kHz
     - 27.8 %/V
     - 0.80 %/V
   * - 1 MHz
     - 28.3 %/V
     - 7.84 %/V
   * - 10 MHz
     - 57.0 %/V
     - 42.3 %/V

Every cascoded version tried shows the same rise from about 20 kHz, and at 1 MHz it comes with 3.6 mV/V on gn. Holding vcn and vcnc with ideal sources, or taking xsk off gp, leaves that ripple within 15 %, so it comes from the core itself. Its path is not yet found.
