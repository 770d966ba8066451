Detector reset pulse at the slow corner
=======================================

The first detector padded its reset with a gate capacitor between two minimum inverters. The overlap pulse of up and dn was 331 ps at tt, 261 ps at ff and 430 ps at ss (pump bench, schematic), and at ss the detector lost an edge that followed a late edge by 0.89 ns. At a phase error of 350 degrees the charge per cycle fell to that of about 40 degrees, a gain error of 88.5 %.

The lost edge is a property of the NAND latches, not of the pulse alone. After a late fb edge the reference side re-arms through ub, ra, rb and then rc, and rc can only fall once rstd has let go. A reference edge that reaches ra before rc has fallen sets the latch to its done state and is lost. The time in which this happens is the front of the reset (input inverter, input NAND, reset gate), the delay, and that re-arm chain, so it is about 0.45 ns longer than the overlap pulse at ss. Gate delays spread by about 1.7 between ss and ff, and the kit's resistors and starved stages spread more, so no delay element makes the pulse shorter at ss without making it shorter still at ff.

The detector now has no delay element. The reset gate drives an inverter with a strong pull-down and then a driver-sized inverter onto rstd, so the reset lets go one short stage after the reset gate, and rstd's four gate loads are driven hard. The pulses in the table come from the pump bench (schematic, signoff sim at the three corners). The time after a late edge in which the next edge is lost was swept in a separate deck with the pump at code 16 as load, with the second edge put at set times after the late one.

.. list-table::
   :header-rows: 1

   * - corner
     - overlap pulse before
     - overlap pulse now
     - edge lost before
     - edge lost now
   * - tt
     - 331 ps
     - 268 ps
     -
     -
   * - ss
     - 430 ps
     - 310 ps
     - 0.90 to 1.0 ns
     - 0.75 to 0.80 ns
   * - ff
     - 261 ps
     - 229 ps
     -
     - 0.40 to 0.50 ns

The 350 degree point at ss (next edge 0.89 ns after the late one) is now inside the range. The target of 0.7 ns at ss is not met. The last two stages of the re-arm chain are the same minimum NAND2 gates whatever the delay, and even with no reset stages at all (the reset gate driving rstd directly) the edge was lost up to 0.65 to 0.70 ns at ss while up and dn no longer reached half supply.

Attempts that were not kept:

- An inverter between ub (and db) and the output stages took the drivers' load off the latch, and with wider NAND3 pull-ups the edge was lost only up to 0.675 to 0.70 ns at ss. The extra inversion swaps which of the inverter and pass-gate paths drives each pump switch, and the charge at lock became -2.1 fC at code 16 at tt, about 70 ps of static phase error.
- Wider NAND3 pull-ups without that inverter (1.26 and 1.68 um) lost the edge up to 0.725 to 0.75 and 0.70 to 0.725 ns at ss, but shortened the pulse to 240 and 200 ps at ss. With the 1.68 um pull-ups the gain across +-5 degrees at code 1 at ff fell to 0.38, so the wider pull-ups were dropped.
- Doubling every NAND gate gained under 50 ps, because the gates mostly load each other.

With this detector the pump bench reads a gain error of 1.45 % at tt, 3.89 % at ss and 2.39 % at ff, and the gain across +-5 degrees is at least 1.07 at every corner, so there is no dead zone at ff.

Reset from the outputs
----------------------

The detector now takes its reset from ub and db instead of from a NAND4 on the latch nodes (note on the pump's charge slope near lock). The chain from a late edge to the release of rstd runs through the input inverter, the input NAND, the NAND3, one inverter and the reset NAND2, and the release follows as soon as ub and db rise. That is two stages fewer than before. The reset inverters have a 1 um pull-down and the reset NAND2 has 3 um pull-ups, because ur falling and rstd rising form the release edge.

The deck below sweeps the second edge at ss in 12.5 ps steps with the pump at code 16 as load. Note that it reads the detector before this change as losing the edge up to 0.800 ns, slightly later than the 25 ps sweep in the table above.

.. list-table::
   :header-rows: 1

   * - detector
     - edge lost up to
     - edge caught from
     - overlap pulse at ss
   * - NAND4 reset
     - 0.800 ns
     - 0.8125 ns
     - 310 ps
   * - reset from ub and db
     - 0.700 ns
     - 0.7125 ns
     - 348 ps

The 0.7 ns aimed for at ss is reached to within one step but not passed. A wider pull-up on the NAND3 reset input brought the edge lost to 0.675 ns (2.94 um) and 0.6625 ns (3.36 um), but shortened the overlap pulse, and at ff with code 1 the gain across +-5 degrees fell to 0.40 and 0.70.

The detector now takes its reset from ub and db through a NAND2 that drives rstd, in place of the reset gate and the two stages above, and loses the edge up to 0.700 ns at ss in the same kind of sweep (note on the detector and pump linear near lock).
