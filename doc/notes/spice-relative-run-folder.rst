Relative run folder
===================

On a fresh clone, ``make loop`` stopped at its first deck with "ngspice failed on build/run/loop-tt/ladder_taps.spice (exit 1)". The Makefile passed the run folder as ``build/run/loop-tt``, relative to the work tree, and the runner started ngspice inside that folder with the same relative deck path, so ngspice looked for ``build/run/loop-tt/build/run/loop-tt/ladder_taps.spice``. The sign-off run never showed it, because signoff gives every bench an absolute folder.

The runner now resolves the run folder, and the header and netlist that signoff gives, to absolute paths before it writes a deck, and the Makefile passes an absolute folder as well. A missing ngspice now ends the bench with a simulation error instead of a traceback. The runner's tests run a small deck from a relative folder, with the kit header and with relative signoff files, and both failed with the same message before the change.
