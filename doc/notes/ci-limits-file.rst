make check judged the locked limits file
========================================

The first whole run of ``.ci/run`` on a clean clone (2026-12-22) ended ``signoff/umbrack.toml`` in SIGNOFF OPEN, but ``make check`` had also passed ``signoff/umbrack.limits.toml`` to ``signoff run``, because it took every TOML file in ``signoff/``. The limits file has no cells or benches of its own, so its run failed and the script exited non-zero.

The Makefile now leaves files ending in ``.limits.toml`` out of the list of configurations. The whole run was not repeated after this change.
