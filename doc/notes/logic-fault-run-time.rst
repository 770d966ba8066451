Planted band-search fault ran slower than the logic bench
=========================================================

With the band search fault applied, the logic bench took 11.0 CPU-minutes against 7.4 for the bench itself (sign-off run of 2026-12-22). The fits cost the same in both. The cases did not: cold32 took 29.8 s of CPU against 7.4 s, divide 47.8 s against 13.2 s and phase_jump 49.0 s against 9.1 s.

The faulty search ends in band 0, 1 or 15, so the loop closes with the ring tens of percent away from N times the reference. The model oscillator carries its phase on N f_ref once the loop is closed, and it bounds each step to a small turn of its phasor at the difference, so those closed loops ran with steps of about 25 ps for the rest of the run. Every check of those cases had already failed, or could no longer pass, once the search had chosen its band.

The cases that expect a band now name the bands that the model's table allows, and the model run pauses as tap A is first selected. If the band is outside the set, the run ends there and the case fails its tap A check. The later checks of the case then fail too, since the run holds no lock and no final reads. The band_fail cases name only their end band (band 0 for band_fail, band 15 for band_fail_fast), so a faulty search ends them at tap A as well. With the fault applied, band_fail_fast ran to its end in 11.9 s of CPU before that and ended at tap A in 2.9 s after it. The other cases (cal_fail, never_locks and the bias bypass hazard) still run to their end. The model oscillator's turn bound was raised from 0.1 to 0.2 radian a step, which keeps its frequency error under 0.4 % of its offset from the carrier.

The case at ff with the bias bypass now fits only the ring's band table and bias copy at ff, and keeps the ring's ctrl shapes from tt, because its checks read the band that the search keeps and band_fail. On 2026-12-22 the logic bench then took 4.86 CPU-minutes with 0 failures in 12 cases, and the planted fault 4.45 with 18 failures (both with user and system time, on a shared machine).
