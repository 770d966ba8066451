Detector reset pulse at the slow corner
=======================================

The reset pulse of the detector (the overlap of up and dn when ref and fb rise together) is 331 ps at tt, 261 ps at ff and 430 ps at ss, in the pump bench with the pump's switch gates as the load. The ss figure is above the 400 ps limit.

The pulse is made of gate delays only: the reset NAND4, two inverters with a gate capacitor between them, and the NAND3 that releases up or dn. Gate delays in this kit spread by about 1.7 between ss (1.71 V, 125 C) and ff (1.89 V, -40 C), while the window allows 1.6. A first attempt that put a res_high_po resistor into gate capacitance in the reset path spread even more (1.85), because the resistor is also high and hotter at ss. A starved stage with its gate at a fraction of vdd spread more again, because vdd is low exactly where the devices are slow.

The pulse is left centred on ff, so the fast corner passes with a small margin and the slow one is 30 ps long. A longer pulse costs static phase error in proportion to the pump mismatch (about 1 % of 430 ps here) and no dead zone. A fix needs a delay that speeds up with temperature, such as a starved stage biased near threshold from a supply-independent voltage, which the detector does not have today.

The long pulse also narrows the detector's range at ss. At a phase error of 350 degrees the next edge arrives 0.89 ns after the last one, while the detector is still in its reset, so that edge is lost and the charge per cycle falls to that of about 40 degrees (pump bench at ss, codes 1, 16 and 31). Points up to 270 degrees are unaffected.
