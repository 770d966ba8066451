"""Capacitance on ctrl outside the filter."""

import argparse
import math

from umbrack import spice

FREQUENCY = 1e6
CONTROLS = (0.45, 0.85, 1.25)
C_TOTAL = 1.47e-12


def deck(vdd, control):
    """Return pump and ring on ctrl, with ctrl driven by a small-signal source."""
    return f"""
vdd vdd 0 {{vdd}}
vctrl ctrl 0 dc {control} ac 1
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven loop_en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vbyp bias_bypass 0 0
venable en 0 {vdd}
ipump ib_pump 0 10u
iring ib_ring 0 40u
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
cw_ctrl ctrl 0 20f
{spice.ring_supply(own_bias=True)}.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let cap = -imag(i(vctrl)) / (2 * pi * {FREQUENCY})
echo "cap = $&cap"
quit
.endc
"""


def main(argv):
    parser = argparse.ArgumentParser(prog="ctrl_cap")
    parser.parse_args(argv)
    vdd = spice.corner()["vdd"]
    caps = []
    for control in CONTROLS:
        print(f"ctrl load at {control} V", flush=True)
        figures, _ = spice.run(f"ctrl_cap_{int(control * 100)}", deck(vdd, control), ["pump", "ring", "bias"])
        if "cap" not in figures or math.isnan(figures["cap"]):
            raise spice.SimulationError(f"no capacitance measured at ctrl = {control} V")
        caps.append(figures["cap"])
        print(f"  {figures['cap'] * 1e15:.1f} fF", flush=True)
    print(f"ctrl_load_ff = {max(caps) * 1e15:.1f}")
    print(f"ctrl_load_min_ff = {min(caps) * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
