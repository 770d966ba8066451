Jitter bench stopped on the extracted ring
==========================================

The first jitter run on the extracted ring stopped with "source 'ring' has no positive, finite density at every frequency" (signoff sim at tt, 2026-12-23, build/xw/jitter-tt). The bench put each ring device in its group by the schematic's instance name (xmps, xmvi and so on). The extraction numbers its devices (X0, X1, ...) and splits fingers and resistor segments, so no device matched the switching group and that group came out empty.

Devices are now grouped by the nets that they touch: a device on nvi or nvs belongs to the V-to-I, one on a ring node, pt, nb, a bank plate, nout or osc to the ring's switching group, and the rest to the bias path. The segments of a drawn resistor meet on nets that the schematic does not have, so they are joined first and each chain takes one group. On the schematic this gives the same groups as the names did, and on the extraction the same device widths a group (tests/test_jitter.py). The rerun on the extraction read 12.16 ps at tt.
