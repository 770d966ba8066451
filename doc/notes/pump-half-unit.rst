Pump unit of 1.85 uA
====================

With the measured oscillator gain the tap count difference dc is 47 to 79, so a 3.7 uA unit and G = 460 gave pump codes of 6 to 10. The unit is now 1.85 uA and G is 920, so the code sits near 12 to 20 and rounding moves the bandwidth by less than 4 %.

The reference side of the unit mirror now has six diode-connected down units on the same 11.1 uA, so vgn and every tail current taken from it stay where they were. The units keep their current density (gm/ID about 9 for the up units and 9.5 for the down units), so the headroom of one source and one steering switch is unchanged at ss (0.46 V above ctrl at 1.71 V). Each unit therefore has half its former W/L. The down unit sets the match at code 1, where one up unit is compared with one down unit, so its length was doubled to 8 um for 24 um2 of gate (twice the former area). The up unit keeps its area at 7/5.6 um. The dummy buffer's sinks were halved to stay at 1.25 times the bank current.

The match at the lowest code against the specification's 5 % over ten fixed-seed samples at tt:

.. list-table::
   :header-rows: 1

   * - unit
     - mean of ten samples
     - worst sample
   * - 3.7 uA, down unit 3/4 um (sign-off run of the first loop)
     - 1.9 %
     - 4.51 %
   * - 1.85 uA, down unit 3/8 um
     - 1.50 %
     - 2.21 %

The samples are the pump_match_mismatch run of the pump bench at tt (signoff sim, schematic). Without mismatch the largest up/down difference is 0.44 % at tt, 0.41 % at ss and 1.72 % at ff, where it sits at code 31.
