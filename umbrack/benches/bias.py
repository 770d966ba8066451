"""Bias bench."""

import sys

from umbrack import spice

OUTPUTS = ("pump", "ring", "ladder", "dcc", "reg")
# Consumer diodes, about 1 V of vsg at their nominal current
CONSUMER_WIDTH = dict(pump=4, ring=16, ladder=4, dcc=4, reg=8)
EN_RISE_NS = 100
STOP_NS = 2000
SUPPLY_STEP = 0.04
# Ring and regulator diodes of the supply copy, as drawn in those blocks
SUPPLY_LOADS = dict(ring=12, reg=20)
# Saturation margins reported for the ring output, cascode and mirror
MARGIN_DEVICES = dict(cascode=("xkra", "sky130_fd_pr__nfet_01v8_lvt"), mirror=("xora", "sky130_fd_pr__nfet_01v8"))


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def build():
    """Return the deck body of the bias bench."""
    vdd = spice.corner()["vdd"]
    lines = [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 0.1}n {vdd})",
        "xb vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias",
    ]

    # Consumer diodes with a current probe each
    for name in OUTPUTS:
        width = CONSUMER_WIDTH[name]
        lines += [
            f"vm{name} ib_{name} d{name} 0",
            f"xc{name} d{name} d{name} vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=1 {junctions(width)}",
            f"cw_{name} ib_{name} 0 20f",
        ]

    # Second copy with forced drains for the compliance sweep
    lines += [
        f"vsf vdf 0 {vdd}",
        "vfpump fpump 0 0.9",
        "efring fring 0 fpump 0 1",
        "efladder fladder 0 fpump 0 1",
        "efdcc fdcc 0 fpump 0 1",
        "efreg freg 0 fpump 0 1",
        "vmfring fring fring2 0",
        "vmfladder fladder fladder2 0",
        "vmfdcc fdcc fdcc2 0",
        "vmfreg freg freg2 0",
        "xf vdf 0 vdf fpump fring2 fladder2 fdcc2 freg2 bias",
    ]

    # Add a third copy on its own supply for the supply sensitivity
    lines += [f"vsupply supply 0 {vdd}", "xs supply 0 supply sp_pump sp_ring sp_ladder sp_dcc sp_reg bias"]
    for name in ("pump", "ladder", "dcc"):
        width = CONSUMER_WIDTH[name]
        lines.append(f"xs{name} sp_{name} sp_{name} supply supply sky130_fd_pr__pfet_01v8 w={width} l=1 {junctions(width)}")
    for name, width in SUPPLY_LOADS.items():
        lines += [f"vms{name} sp_{name} ds{name} 0",
                  f"xs{name} ds{name} ds{name} supply supply sky130_fd_pr__pfet_01v8 w={width} l=1 {junctions(width)}"]

    low, high = 0.4, round(vdd - 0.3, 3)
    control = [".control", "option method=trap"]

    # Start-up from en rising
    control += [
        f"tran 0.5n {STOP_NS}n",
        "let ipump = -i(vmpump)",
        f"meas tran ifinal find ipump at={STOP_NS - 1}n",
        "let level = 0.9 * ifinal",
        "meas tran t90 when ipump=level cross=last",
        f"let startup = (t90 - {EN_RISE_NS}n) * 1e9",
        'echo "startup_ns = $&startup"',
    ]
    for name in OUTPUTS:
        control += [
            f"meas tran i{name} find i(vm{name}) at={STOP_NS - 1}n",
            f"let current = -i{name} * 1e6",
            f'echo "i_{name}_ua = $&current"',
        ]
    control += [
        f"meas tran isupply find i(vdd) at={STOP_NS - 1}n",
        f"let power = -isupply * {vdd} * 1e6",
        'echo "power_uw = $&power"',
        "meas tran ioff find i(vmpump) at=50n",
        "let off = -ioff * 1e9",
        'echo "i_pump_off_na = $&off"',
    ]

    # Output current at both ends of the drain range
    control += [f"dc vfpump {low} {high} {(high - low) / 2:.4f}"]
    probes = dict(pump="vfpump", ring="vmfring", ladder="vmfladder", dcc="vmfdcc", reg="vmfreg")
    for name in OUTPUTS:
        sign = "-" if name == "pump" else ""
        control += [
            f"let ilow = {sign}{probes[name]}#branch[0] * 1e6",
            f"let ihigh = {sign}{probes[name]}#branch[2] * 1e6",
            f'echo "i_{name}_low_ua = $&ilow"',
            f'echo "i_{name}_high_ua = $&ihigh"',
        ]

    # Step that supply, and read the ring output's headroom at its nominal value
    for label, supply in (("up", vdd + SUPPLY_STEP), ("down", vdd - SUPPLY_STEP), ("nominal", vdd)):
        control += [f"alter vsupply dc={supply:.4f}", "op"]
        for name in SUPPLY_LOADS:
            control += [f"let current = -i(vms{name}) * 1e6", f'echo "supply_{name}_{label}_ua = $&current"']
    control += ['echo "ring_drain_v = $&v(sp_ring)"']
    for role, (device, model) in MARGIN_DEVICES.items():
        path = f"@m.xs.{device}.m{model}"
        control += [f"let margin = abs({path}[vds]) - abs({path}[vdsat])", f'echo "ring_{role}_margin_v = $&margin"']
    control.append(".endc")
    return "\n".join(lines + control)


def main(argv=None):
    name = spice.select_corner(argv, "python3 -m umbrack.benches.bias")

    # Run the bench
    print(f"bias bench at {name}", file=sys.stderr, flush=True)
    figures, _ = spice.run(f"bias_{name}", build(), ["bias"])
    for key, value in figures.items():
        if key.endswith(("_ns", "_ua", "_uw", "_na", "_v")):
            print(f"{key} = {value:.4g}", flush=True)

    # Work out the supply sensitivity from the three operating points
    failures = []
    for output in SUPPLY_LOADS:
        points = [figures.get(f"supply_{output}_{label}_ua") for label in ("up", "down", "nominal")]
        if None in points or not points[2] > 0:
            failures.append(f"no supply sensitivity for the {output} output")
            continue
        up, down, nominal = points
        print(f"{output}_supply_pct_per_v = {(up - down) / (2 * SUPPLY_STEP) / nominal * 100:.4g}", flush=True)

    # Check the figures
    if not figures.get("startup_ns", 1e9) < 500:
        failures.append("start-up slower than 500 ns")
    if not figures.get("power_uw", 1e9) < 300:
        failures.append("power above 300 uW")
    for role in MARGIN_DEVICES:
        if not figures.get(f"ring_{role}_margin_v", -1) >= 0.05:
            failures.append(f"ring output {role} under 0.05 V above saturation")
    for message in failures:
        print(f"fail: {message}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
