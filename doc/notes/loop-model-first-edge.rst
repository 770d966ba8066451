Model settling run started a cycle out of step
==============================================

The first settling run on the oscillator and divider models put the reference 1 ns ahead of the feedback edges, but the divider model's first fb edge came at 0.89 ns, about 31 ns before the first reference edge. The tri-state detector pairs each edge with the next edge of the other input once it is idle, so it read fb leading by 31 ns in every cycle. dn stayed on for most of each cycle, ctrl fell to 0.48 V within 160 ns, below the fitted range of the model, and fb periods stretched to 38.6 ns. A reviewer's run of the deck to 300 ns at tt showed it.

The oscillator model now gives the divided clock directly, low at the operating point with its first rising edge a quarter of a reference period after the start, and the reference's first edge comes 1 ns before it. With the pump running from the operating point, the first offset reads 996, 997 and 994 ps at tt, ss and ff in the sign-off run of 2026-12-22. In 0.4 us runs of the settling deck at tt, the response followed the one of the earlier divider model within 10 ps over the first 13 cycles.
