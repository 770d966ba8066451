Spur window of the transistor run
=================================

The loop bench took the spur, ripple and nbfm prediction from the first four cycles of its 14-cycle transistor run, before the reference moved. At ss those cycles were not settled: fb - ref moved by 0.2, -7.6, -16.3 and -23.2 ps and the ring ran 214 ppm slow, so the reported -43.13 dBc was the leakage of an off-bin carrier (see the note on an off-bin carrier). The offset was also far from the pump's zero-charge offset, so the pump put a net charge into every cycle and the ripple was not that of the locked loop. The last four cycles read -33.3 dBc, because three cycles at +100 ps followed by three at -100 ps leave a phase step that the loop was still pulling in.

The run still starts in lock at zero offset and keeps its 14 cycles, but the reference now moves by +100, -100, -100 and +100 ps in cycles 1 to 4. Over that sequence both the charge on C1 and the phase it causes return to their starting values, so the four moves leave no step behind. Spur, ripple and supply power are taken over the last four whole cycles (9 to 12), after the loop has had nine cycles to settle from its start and four from the last move. The probe was later changed to four 20 ps steps that are held (note on the probe's gain sensitivity), which leaves a phase step of 80 ps that the loop pulls in before and during the window. The bench prints, beside the spur, the carrier's offset from the target and its drift across the window (``spur_offset_ppm``, ``spur_drift_ppm``) and how far the window's mean fb - ref lies from the zero-charge offset (``spur_settling_ps``).

At ss, on the schematic with the ring's enlarged mirrors (a run of the presets, the open-loop run and the transistor run only, 2026-12-22), the window's mean fb - ref lay 3.6 ps from the zero-charge offset of -34.3 ps, and the net charge per cycle was 0.0 to 0.23 fC against 4 to 6 fC in the probe cycles. The carrier was 52.5 ppm slow and drifted by -127 ppm across the window. The spur read -73.8 dBc and the nbfm prediction -68.6 dBc.

The transistor run must also stay in lock. A run whose ring netlist changed between its open-loop run and its transistor run still read ``locked = 1``, with fb - ref growing to 4.3 ns, because only the ring count and the sign of the correction were checked. Every fb - ref, less the reference's move, must now lie within half a ring period (500 ps, ``transistor_in_lock``), and ``locked`` needs it. The static phase limit of 100 ps is not the bound, because the proportional path moves the phase by more than the probe itself. At ss a single move of 100 ps took fb - ref 130 ps from the reference.

The spur window used to select the samples between two reference edges, which span slightly less than four cycles, so the measurement took only the last three whole cycles. The window now takes one sample beyond each edge.

The window is not settled at every corner. At ss, on the schematic with the reworked pump and detector (2026-12-22), the run starts at zero offset while the pump's zero-charge offset is -39.1 ps, so it puts 2.0 fC into the first cycle. The probe's charges (+4.1, -7.2, -7.3 and +1.9 fC) do not cancel about that point, and the net charge on C1 clears only with the filter zero's time constant (R C1 = 0.61 us, 19 reference cycles). Over cycles 9 to 12 fb - ref was still 60 ps from the zero-charge offset, with -2.4 to -3.1 fC a cycle, and the spur read -45.9 dBc against an nbfm prediction of -44.9 dBc. Starting the reference at the zero-charge offset would settle the window without a longer run, but the transistor zero-charge offset is only known after the run.

Window ahead of the probe
-------------------------

After the probe the window cannot settle within the run's 14 cycles. Four 20 ps steps that are held leave a phase step of 80 ps, and a linear loop with the tt values still moves the carrier by about 100 ppm over cycles 9 to 12, which is what the sign-off run of ca34848 read (-91, -130 and -43 ppm at tt, ss and ff). The pull-in follows the filter zero's time constant (R C1, about 20 reference cycles), so a settled window after the probe would need some 20 more cycles of the transistor deck.

The transistor run now holds the reference in lock for six cycles before the probe (``LEAD_CYCLES``), with fb - ref placed at the zero-charge offset of the pump fit, and spur, ripple, supply power and the carrier's trend are taken over the last four of them (cycles 3 to 6, from about 130 ns into the run). The first two lead cycles leave the ring and the corrector time to settle from the deck's start, which moved the ring by about 200 ppm over the first 100 ns in one run at tt. The probe's 14 cycles follow unchanged, so the run holds 20 reference cycles.

The window is taken as settled when the carrier drifts by at most 25 ppm across it and its mean fb - ref lies within 2 ps of the zero-charge offset from the run's charge fit (``spur_drift_ppm``, ``spur_settling_ps``). What is left is set by the trim. The transistor ring's frequency at a given ctrl differs by about 70 ppm from one deck to the next, and the open-loop trim, whose ctrl floats, reaches it only to a few tens of ppm. At tt the ring ran 25.7 ppm slow in the window, fb - ref moved from -19.1 to -12.6 ps over the six lead cycles, and the net charge was -0.01 to +0.08 fC a cycle, against +0.6 to +1.2 fC in the probe.

.. list-table:: Spur window in the lead cycles, loop bench on the extracted ring, 2026-12-23 (run folders build/run/loop/final-tt, -ss, -ff), against the sign-off run of ca34848 (window after the probe)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - spur_dbc
     - -70.2 (-87)
     - -71.6 (-79)
     - -63.2 (-72)
   * - spur_nbfm_dbc
     - -72.8
     - -70.7
     - -64.8
   * - spur_offset_ppm
     - -25.7
     - +4.6
     - -48.3
   * - spur_drift_ppm
     - +31.8 (-91)
     - +39.4 (-130)
     - +105.5 (-43)
   * - spur_settling_ps
     - +4.2 (0.1)
     - +5.0 (3.1)
     - +5.7 (2.3)
   * - net charge per cycle in the window (fC)
     - -0.01 to +0.08
     - +0.10 to +0.12
     - +0.06 to +0.26

The window is not settled by that measure at any corner. At tt and ss the drift is a third of what it was after the probe, and what is left follows the trim. At ff the ring's frequency against ctrl moves by about 50 ppm within the window and the net charge per cycle scatters by 0.1 fC at a steady fb - ref, which a longer lead would not remove. The spur stays 31 dB or more inside the specification's -32 dBc at every corner. A settled window would need a trim made in lock, or some 20 more reference cycles, which the sign-off budget does not hold.
