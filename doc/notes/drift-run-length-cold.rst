Drift bench run too short at the bottom of the window
=====================================================

At the ff_rc_high crossing (ff, 1.89 V, -40 C, passives high) the drift bench on the extracted ring stopped with "band 10 at -40.0 C and ctrl 0.450 V gave 5 rising edges, expected at least 6" (python3 -m umbrack.crossings, 2026-12-23, build/crossings/ff_rc_high/drift). Each point's run length comes from a frequency guess, and the guess took the ring at 0.45 V to run at 0.78 of its mid-tap frequency. The drawn ring runs at 0.4 to 0.55 of it there when cold, so the run held too few cycles.

The guess now falls by 1.2 of the mid-tap frequency a volt below 0.85 V, with a floor at 0.3 of it, so it errs low and the run errs long. The rerun at ff_rc_high read +0.2598 V, and at ss and ff the sign-off corners read +0.0622 and +0.2466 V, where they read +0.0620 and +0.2466 V with the old guess (signoff sim, 2026-12-23, build/xw/drift-ss and drift-ff).
