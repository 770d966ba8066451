Swapping the behavioural loop to transistors
============================================

The behavioural loop (N = 32, tt, pump code 16) was closed with its blocks replaced by the transistor blocks one group at a time. ``model/swap.py`` builds each deck from the behavioural deck, removes the groups being replaced and adds the fragments ``model/swap_*.spice``. XSPICE edges drive transistor inputs through a dac_bridge with 50 ps ramps. The pump and ring are biased by the bias block. Each step first runs three reference cycles with the pump off to align the reference with fb, then closes the loop after the first aligned edge and applies the 1 ns reference step about four cycles later. Lock figures are those of the behavioural deck, taken from the detector inputs.

Results
-------

======  ======================================  =======  ==========  ==================  ============  ====================================
step    blocks on transistors                   locked   settle      static phase error  CPU time      run
======  ======================================  =======  ==========  ==================  ============  ====================================
0       none (behavioural deck as it stands)    yes      0.94 us     +0.06 ps            19 s          ``model/swap.py 0 --stop-us 2.5``
1       pfd, pump, bias                         yes      0.52 us     -13.5 ps            7.3 min       ``model/swap.py 1 --stop-us 2.5``
2       as 1, with prescaler and counter        n/a      n/a         n/a                 stopped       ``model/swap.py 2 --stop-us 2.5``
3       as 2, with refrx                        yes      0.65 us     -11.1 ps            29.5 min      ``model/swap.py 3 --stop-us 1.7``
4       as 3, with ring                         not run  n/a         n/a                 n/a           n/a
======  ======================================  =======  ==========  ==================  ============  ====================================

Steps 0 and 1 ran to 2.5 us (5 us for the behavioural deck). Step 2 was stopped at 0.43 us for its run time and folded into step 3, which ran to 1.7 us, so its 32-cycle lock window still holds the end of the settling (offset spread 39.8 ps against the 50 ps limit, fb period within 0.6 ppm). A negative static phase error means fb leads the reference.

The transistor detector and pump overshoot the step to about +578 ps where the model reaches +117 ps, and they settle sooner only because they ring through zero earlier (see the note on phase step overshoot). The ring step was not run in this runner, because with the ring on transistors the deck is the whole transistor loop of the loop bench (``umbrack/benches/loop.py``), which has its own record. The ring's preset run (band 1, with the prescaler and a corrector input as its load) gives 0.9465, 0.9962 and 1.0448 GHz at ctrl 0.75, 0.80 and 0.85 V, so lock at 1.0 GHz needs ctrl 0.804 V and the gain there is 983 MHz/V, about twice the 450 MHz/V of the loop design.

Running the steps
-----------------

Set ``UMBRACK_DIR`` to a run folder and run ``python3 model/swap.py`` with the step numbers (0 to 4) and ``--stop-us`` for the run length. Each step writes its decks in a subfolder ``step<n>`` and prints its figures as ``step<n>_<name> = <value>``.

The swap runner and its decks were retired once the behavioural model (``model/``, ``umbrack/model/``) replaced them, so the commands above no longer run on the current tree.
