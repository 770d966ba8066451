Oscillator bench run time
=========================

The osc bench took about 20 CPU-minutes over the three corners in the sign-off runs of 2026-12-22, and 5.8 CPU-minutes at ss alone with the ring of half-width bank switches (osc bench at ss, schematic, run build/ringw/osc-ss-a1).
It ran 81 points (16 bands at five ctrl levels and band 0 at vdd) and two gain points, each for 16 cycles of a period guess stretched by 1.4.
The guess was fitted to the first ring and ran slow bands up to 60 % too fast, so the stretch was needed and most slow-band runs were longer than they had to be.

The bench now runs each band at 0.45, 0.85 and 1.25 V only.
Every row needs no more than these, because a band's span over the window lies between its ends (osc_low, osc_high and osc_overlap) and the reach is taken from the ends and the mid tap.
The duty rows are taken at 0.5 and 1.0 GHz themselves. For each, ctrl is interpolated in the band whose middle point lies nearest the frequency, and the two points run in the deck that holds the two gain points.
Before, the duty was read at the grid point nearest each frequency.
Each point runs 4 cycles to settle and 8 to measure, the guess follows the present ring within about 15 %, and the stretch is 1.3, or 1.2 where a measured frequency sizes the run.
The tuning curves written for the datasheet plot then have three points a band.

Start kick
----------

Shorter runs showed that band 0 had not settled after the 4 cycles that the bench skipped.
The ring was started with n1 held at 0 V by ``.ic``, so at its release the node-1 plates jumped up with n1 through their MIM, and their 100 kOhm keepers took about 10 ns to bring them back.
Band 0's period at ss grew from 801 to 844 ps over the first eight cycles, and cycles 3 to 11 read 0.45 % fast against cycles 25 to 35.
With n1 started at vdd/2, near its operating point, the same window read within 0.01 % at ss and 0.2 % at ff, where a slower drift of 0.3 % over 20 cycles remains.
Both the osc and the drift bench now start the ring that way.
In the drift bench at ss, band 0 at -40 C then reads 0.9 % slower at the mid tap than before (0.874 against 0.882 GHz), which moved the search for 0.5 GHz at -40 C from band 4 to band 3, the two being 4.2 and 4.1 % from the target.

Results
-------

The osc bench now takes 2.6, 2.4 and 2.4 CPU-minutes at tt, ss and ff, 7.3 in all, on a machine that was shared with other runs (runs in build/ringw/final, 2026-12-22).
A run at ss on a less loaded machine took 1.6 CPU-minutes (build/ringw/osc-ss-a2).
The drift bench, which kept its points and only changed its start, took 2.1, 2.3 and 2.4 CPU-minutes in the same series.
Against the earlier form at ss, ``f_high_ghz``, ``f_low_ghz`` and ``overlap_pct`` moved by -0.14 %, -0.12 % and +0.22 points (runs build/ringw/osc-ss-a1 and build/ringw/final/osc-ss), which is about the bias that the shorter settling and the start kick remove.
