Bias start-up stalls with the cascoded core
===========================================

Once xn1 had a cascode, the bias bench at every corner found the outputs near 20 nA after en rose, and start-up failed its 500 ns limit (build/run/biasc/bias-tt, -ss and -ff, schematic). The start-up sensed gn, and gn now rises to vdd with no current in xn1 while the cascode gate vcn is still low. xsn turned on, ns fell, and xsk let go of gp before the core conducted. xsn's gate moved to nb, the diode below the cascode gate bias, which rises only when the core's current flows and sits at gn's voltage once it does. The bias bench then started in 100.6 ns at tt, 163.3 ns at ss and 60.1 ns at ff (build/run/biasc/final/bias-tt, -ss and -ff, schematic).
