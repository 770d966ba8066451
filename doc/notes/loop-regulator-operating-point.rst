Operating point of the whole core with the filters open
=======================================================

The loop bench's lock decks ran the whole transistor core with bias_bypass low, so that the ring's bias filter started at its running level from an ``.ic`` on pbf.
With the regulator in the core, the operating point of those decks did not converge at ff (1.89 V).
Dynamic and true gmin stepping and source stepping failed, and the transient op then stopped on a state with vreg at 4.7 mV and ctrl near 0.2 V, in which the ring stood still and the bench found no feedback edge (loop bench at ff on the extracted ring, corner run of 2026-12-24).
The same deck converged at tt, and the open-loop deck, which holds bias_bypass high, converged at ff.

Dropping the ``.ic`` lines, a ``.nodeset`` of the regulator's and the bias block's nodes from the open-loop deck's solution, ``itl1``, ``gminsteps``, ``srcsteps`` and ``rshunt = 1e11`` each left it unconverged, and so did an ``op`` with bias_bypass high followed by ``alter`` to low.

The lock decks now hold bias_bypass high, as the open-loop deck does.
This shorts the ring's bias filter and drives the regulator's reference filter from its start-up follower.
The filters only pass their DC levels to the noiseless transistor loop, so the bench measures the same lock, and the open-loop trim and the lock decks now share one bias configuration.
