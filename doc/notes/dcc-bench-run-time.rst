Corrector bench spends its time away from the balance point
===========================================================

In the sign-off run of the first loop the corrector bench took about 3.4 CPU-minutes a run, and 44 of the run's 116 CPU-minutes over its three corners and ten mismatch samples.
Each of its four cases started from the operating point, where vctl sits at the supply rail, and ran for 2.2 us at 50 time steps a cycle.
The loop was within 0.5 % of its final duty cycle after 0.33 to 0.87 us at the three corners, so more than half of every run was spent on a loop that had long settled.

The run time does not depend much on the time step.
At 1 GHz a cycle costs about 44 ms of CPU whatever the step, because the edges of the delay chain, the buffers and the input's breakpoints set most time points.
At 25 steps a cycle clk_p read 50.168 % against 50.293 % at 50 steps and 50.363 % at 100 steps, so the bench keeps 50 steps a cycle.
KLU took no less CPU than the default sparse solver on this circuit.
A smooth tanh-edged input saved about a fifth at 1 GHz, but at 0.5 GHz and 50 steps a cycle its edges landed unevenly on the steps and the outputs did not settle within 0.5 %, so the input stays a PWL clock.

Only simulated time is left to cut, so each case now starts close to its balance point.
Every case is its own run, and the run presets vctl with ``.ic`` and both averaging nodes (fp and fn) at vdd/2.
With vctl preset to its settled value and the averaging nodes left at the operating point, the 1 GHz, 40 % case still took 219 ns to settle, because fp and fn start at 0 and vdd and kick the integrator.
With both presets it settled in 1 ns, and with vctl 0.065 V off in 175 ns.

The balance points move with corner and mismatch, over 0.95 to 1.08 V for 1 GHz and 40 %, but they move together.
Over the ten samples and the three corners, the other three cases lay within 0.03 V of the first case's offset from tt.
The first case (1 GHz, 40 %) therefore starts from its tt balance, and the other three from theirs moved by the first case's settled offset (the mean of vctl over its judged window).
A corner run starts its first case from the operating point instead, with vctl at the rail, for 0.8 us, so that settle_ns still gives the corrector's start-up time.
A mismatch sample does not print settle_ns and presets every case.

.. list-table:: Cases of the corrector bench
   :header-rows: 1

   * - Case
     - Balance at tt (V)
     - Length (us)
   * - 1 GHz, 40 %
     - 1.231
     - 0.45
   * - 1 GHz, 60 %
     - 1.067
     - 0.45
   * - 0.5 GHz, 40 %
     - 1.305
     - 0.45
   * - 0.5 GHz, 60 %
     - 0.994
     - 0.45

Every case is judged over its last 200 ns, as before.
It counts as settled when every cycle after its settling time stays within 0.5 % of the window mean and the means of the window's two halves differ by at most 0.1 %.
A case that is not settled is run once more from its preset for 0.3 us longer.
If it is still not settled it is judged by its worst cycle in the window, and an output that stops toggling is judged by its level without a second run, so that a broken loop still gives a figure.
A mismatch sample (SIGNOFF_SEED set) saves no supply current and prints only duty_error_pct.
With the corrector's integrator inputs swapped, vctl runs to the rail from any preset, every case reads 50 %, and the run takes no longer than a good one.

The figures below are from the dcc bench on the schematic on 2026-12-22, before and after the presets, with the corners run directly and the samples through ``signoff sim``.
The first case of a corner run is the same run as before, so its figures did not move.
The longest settling of a preset case was 197 ns (ss, 0.5 GHz, 60 %), and every window started at least 100 ns after its case settled (at least 121 ns in the samples, where sample 3 took 179 ns).
No case needed its second run.

.. list-table:: Corrector bench before and after the presets
   :header-rows: 1

   * - Run
     - duty_error_pct before
     - duty_error_pct after
     - settle_ns after
     - CPU-seconds before
     - CPU-seconds after
   * - tt
     - 0.474
     - 0.474
     - 416
     - 130
     - 106
   * - ss
     - 1.027
     - 1.027
     - 541
     -
     - 99
   * - ff
     - 0.813
     - 0.814
     - 327
     -
     - 109
   * - tt, ten samples
     - 0.190 to 0.835
     - 0.189 to 0.835
     -
     -
     - 75 (sample 1)

Sample by sample the figures moved by at most 0.008 % (sample 1, 0.826 against 0.834 %), less than the 0.043 % spread of successive settled windows seen earlier, and the worst sample is still sample 6 at 0.835 %.
The bench with ten samples now takes about 18 CPU-minutes, against about 28 before on the same machine.

Shorter preset cases were tried (0.45 us for the first and 0.4 us for the others).
At ss three cases drifted by 0.12 to 0.23 % over their windows and ran a second time, and samples 2 and 3 read 0.559 and 0.375 %, 0.02 % above the longer cases, because their windows were still settling.
A first case from the operating point of 0.85 us read 0.982 % at ss against 1.027 %, with a window drift of +0.094 %, so it keeps its former 1.0 us.

Corrector with the steered edge references
------------------------------------------

The corrector whose edge references are steered from a copy of ib_dcc (note on the corrector at 1 GHz when slow and cold) has five more devices. With the tail in four 1 um copies and the former lengths, one run cost about 11 % more CPU at tt and a mismatch sample about 14 % more.
Its loop settles faster, so the runs are shorter now.
Every preset case lasts 0.45 us, and the first case of a corner run lasts 0.8 us from the operating point, where it settles in 388, 411 and 314 ns at tt, ss and ff.
The preset cases settled within 163 ns at the corners and within 149 ns in the ten samples, so every window starts at least 87 ns after its case settled, and no case needed its second run.
The tail of the steering pair is one 4 um device rather than four 1 um copies, to save simulation time.
The balance points moved with the new references, so the table above holds the new tt values.
The other cases' balances lie within 0.03 V of the first case's offset over the ten samples, and within 0.04 V at ss and 0.011 V at ff.

The CPU figures below come from single runs on the same machine, one after another, with the ring not in the deck.
Sample 8's header was taken from the ``signoff sim`` run and the bench was run on it directly.

.. list-table:: Corrector bench CPU before and after the steered references
   :header-rows: 1

   * - Run
     - CPU-seconds before
     - CPU-seconds after
   * - tt
     - 49.6
     - 46.0
   * - ss
     -
     - 42.0
   * - ff
     -
     - 52.3
   * - tt, sample 8
     - 36.9
     - 37.6

Over the 13 runs of the sign-off (three corners and ten samples) the bench takes about the same CPU as before.
A first case of 0.7 us was tried at ss, but its window drifted by +0.152 % and it ran a second time (61 CPU-seconds against 42), so the first case keeps 0.8 us.
