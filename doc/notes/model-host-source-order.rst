Host stimulus refused by d_source
=================================

The host's d_source file gave two lines at 200 ns, one ending a write and one starting the next, whose times differed in their last digit. d_source refused the file ("Time values in first column have to increase monotonically") and returned its initial state, so rst_n stayed high, the controller never left reset and every output was logged unknown. The message starts with ``ERROR **``, which the run's error check did not look for, so the run passed without a controller.

Every change of the host's lines is now put on a femtosecond grid before the lines are merged, and the check also stops a run on ``ERROR``.
