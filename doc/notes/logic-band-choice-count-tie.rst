Band choice on a count tie at ss
================================

The logic bench is judged at tt. Run at ss on the model fitted there, the cases divide and divide_tap_b each failed one check. After the restart at N = 32 the search kept band 1, which the model's table puts 3.54 counts from the target, and the bench allows only band 2 (2.20 counts). The case cold32 at the same corner kept band 2.

The sequencer's own counts, printed in a probe run of the two starts, show why:

.. list-table::
   :header-rows: 1

   * - Start at N = 32
     - Count in band 1
     - Count in band 2
     - Distances from 32
     - Band kept
   * - cold32
     - 36
     - 30
     - 4, 2
     - 2
   * - divide_tap_b, after the write
     - 35
     - 29
     - 3, 3
     - 1

The fb rate was the same in both starts (35.54 and 29.80 fb periods in 32 reference cycles). Only the phase of fb against the count windows differed. On a tie the sequencer keeps the faster band, as designed.

Each count lies within one fb period of its rate, so two distances whose true values differ by less than 2 counts can compare either way. The bench's allowed set (``band_choices``) takes a neighbour only within one count of the nearest band, which covers the error of one count and not of two. Every band chosen at tt so far lies inside that set, so the set is left as it is. Note that the bench therefore reads a correct choice as a failure when you run it at ss. Band 1 at 11 % fast is inside the 18 % that each band reaches from its mid tap, and the loop locked 22.0 us after the write.
