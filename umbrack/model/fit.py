"""Block fit of the loop model."""

import json
import math
import os
import resource
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from umbrack import measure, spice

BANDS = 16
SHAPE_BANDS = (0, 3, 7, 15)
FLOOR_CTRL = 0.2
FLOOR_BAND = 7
WINDOW = (0.45, 1.25)
GATES = (0.0, 1.0, 1.1, 1.2, 1.3, 1.4)
CODES = (1, 16, 31)
RING_SETTLE = 12e-9
RING_SETTLE_CYCLES = 3
RING_CYCLES = 4
RING_STEP = 40e-12
RING_STEPS_PER_CYCLE = 75
RING_STEP_MAX = 100e-12
SPEED = {"ss": 0.75, "ff": 1.25}
T_REF = 32e-9
EDGE = 100e-12
LADDER_STEP = 50e-9
LADDER_STOP = 1.05e-6
DIVIDER_PERIOD = 1e-9
DIVIDER_N = 32
NEAR_LOCK = 20e-12
# The detector's lock point lies early at every corner (-21 ps at tt, -50 ps at ss)
CHARGE_SHIFTS = tuple(step * 1e-12 for step in (-100, -80, -60, -40, -20, 0, 20, 40))
CHARGE_STEP = 10e-12
CHARGE_IDLE_STEP = 100e-12
CHARGE_BEFORE = 0.2e-9
CHARGE_AFTER = 2.5e-9
CHARGE_CODES = (16,)
REF_EDGE = 300e-12
POLE_LOW = 100e3
POLE_HIGH = 1e9
POLE_POINTS = 20
POLE_FIT = 5e6
AC_LOW = 1e3
AC_HIGH = 100e6


def progress(text):
    print(f"model fit: {text}", flush=True)


def bits(value, width, vdd):
    return [vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


@dataclass
class Fit:
    """Block values of the loop model at one corner."""

    corner: str
    vdd: float
    tap_mid: float
    tap_a: float
    tap_b: float
    band_mid_hz: list
    shape_bands: list
    shape: list
    shape_points: dict
    gate_on: float
    gates: list
    gate_ratios: list
    tau_filter: float
    tau_bypass: float
    tau_bias: float
    pump_up: list
    pump_dn: list
    pump_codes: list
    pump_up_measured: list
    pump_dn_measured: list
    delay_up: float
    delay_dn: float
    reset_pulse: float
    divider_delay: float
    r_ohm: float
    c1_f: float
    c2_f: float
    ladder_g: float
    ladder_i_max: float
    pump_charge_ratio: float = 1.0
    pump_offset_a: float = 0.0
    lock_point_s: float = 0.0
    pole_controls: list = field(default_factory=list)
    pole_hz: list = field(default_factory=list)
    pole_corner_hz: list = field(default_factory=list)
    cpu_s: float = 0.0
    notes: dict = field(default_factory=dict)

    # ring frequency
    def shape_at(self, band):
        """Return the cubic, floor and top ratio of the ctrl shape at a band."""
        lower = max(b for b in self.shape_bands if b <= band) if band < self.shape_bands[-1] else self.shape_bands[-2]
        upper = self.shape_bands[self.shape_bands.index(lower) + 1]
        weight = (band - lower) / (upper - lower)
        first, second = self.shape[self.shape_bands.index(lower)], self.shape[self.shape_bands.index(upper)]
        return [a + weight * (b - a) for a, b in zip(first, second)]

    def ratio(self, band, ctrl, gain=1.0):
        k0, k1, k2, k3, floor, top = self.shape_at(band)
        low, high = WINDOW

        def cubic(c):
            u = c - self.tap_mid
            return k0 + k1 * u + k2 * u * u + k3 * u ** 3
        if ctrl < low:
            r = floor + (cubic(low) - floor) * (max(ctrl, FLOOR_CTRL) - FLOOR_CTRL) / (low - FLOOR_CTRL)
        elif ctrl > high:
            r = cubic(high) + (top - cubic(high)) * (min(ctrl, self.vdd) - high) / (self.vdd - high)
        else:
            r = cubic(ctrl)
        return 1.0 + gain * (r - 1.0)

    def frequency(self, band, ctrl, scale=1.0, gain=1.0, offset=0.0):
        """Return the model ring's frequency in Hz with its bias settled."""
        return max(scale * self.band_mid_hz[band] * self.ratio(band, ctrl, gain) + offset, 1e6)

    def gain_hz_per_v(self, band, ctrl, scale=1.0, gain=1.0):
        step = 1e-3
        return (self.frequency(band, ctrl + step, scale, gain) - self.frequency(band, ctrl - step, scale, gain)) / (2 * step)

    def ctrl_for(self, band, target, scale=1.0, gain=1.0, offset=0.0):
        """Return the ctrl inside the window at which a band runs at target, or None."""
        grid = np.linspace(WINDOW[0], WINDOW[1], 801)
        values = np.array([self.frequency(band, c, scale, gain, offset) for c in grid]) - target
        change = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
        if len(change) == 0:
            return None
        i = change[0]
        return float(grid[i] - values[i] * (grid[i + 1] - grid[i]) / (values[i + 1] - values[i]))

    def band_table(self, ctrl=None):
        ctrl = self.tap_mid if ctrl is None else ctrl
        return [self.frequency(band, ctrl) for band in range(BANDS)]

    # pump
    def pump_up_a(self, code):
        return self.pump_up[0] + self.pump_up[1] * code

    def pump_dn_a(self, code):
        return self.pump_dn[0] + self.pump_dn[1] * code

    def charge_current(self, code):
        return (self.pump_up_a(code) + self.pump_dn_a(code)) / 2

    def charge_slope(self, code):
        """Return the detector and pump's charge per second of phase error at their lock point."""
        return self.pump_charge_ratio * self.charge_current(code)

    # ring control pole
    def control_pole(self, ctrl):
        """Return the ring's control pole in Hz at a ctrl, between the measured points."""
        if not self.pole_hz:
            raise ValueError("the fit holds no control pole of the ring")
        return float(np.interp(ctrl, self.pole_controls, self.pole_hz))

    def save(self, path):
        with open(path, "w") as out:
            json.dump(asdict(self), out, indent=1)


def _bias_loads():
    return """
vbias_load bias_load 0 {vdd-0.7}
rpump_load ib_pump bias_load 1k
rladder_load ib_ladder bias_load 1k
rring_load ib_ring bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
"""


def guess(band, control, vdd):
    """Return a low guess of the ring's frequency, used only to size a run."""
    speed = SPEED.get(spice.corner()["name"], 1.0) * 0.7
    return speed * 1.56e9 / (1.0 + 0.145 * band) * max(0.3, 1.0 + 0.55 * (min(control, 1.25) - 0.85))


def ring_points(vdd, taps, ib_ring, shapes=True):
    """Measure the ring: every band at the mid tap, the ctrl shape in four bands, and the bias copy."""
    mid, tap_a, tap_b = taps
    controls = [FLOOR_CTRL, WINDOW[0], tap_a, mid, tap_b, WINDOW[1], vdd]
    points = [(band, mid, None) for band in range(BANDS)]
    if shapes:
        points += [(band, c, None) for band in SHAPE_BANDS for c in controls
                   if c != mid and (c != FLOOR_CTRL or band == FLOOR_BAND)]
    points += [(SHAPE_BANDS[1], mid, gate) for gate in GATES]

    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctrl ctrl 0 {mid}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vbyp bias_bypass 0 {{vdd}}
vmc mc 0 0
vret ret 0 {{vdd/2}}
iring ib_ring 0 {ib_ring:.6e}
idcc ib_dcc 0 10u
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
xprescaler vdd 0 osc mc pre prescaler
xdcc vdd 0 osc ib_dcc ret ret dp dn dcc
rforce ib_ring force 1e12
vforce force 0 0
cw_osc osc 0 10f
cw_pre pre 0 4f
cw_dp dp 0 4f
cw_dn dn 0 4f
{spice.ring_supply(own_bias=True)}.ic v(xring.n1)=0
.option method=trap
.control
option numdgt=9
op
let gate_on = v(vdd) - v(ib_ring)
echo "gate_on = $&gate_on"
"""
    forced = False
    starts = []
    for index, (band, control, gate) in enumerate(points):
        for bit, level in enumerate(bits(band, 4, vdd)):
            body += f"alter vb{bit} dc={level}\n"
        body += f"alter vctrl dc={control}\n"
        if gate is not None and not forced:
            body += "alter rforce 1\n"
            forced = True
        if gate is not None:
            body += f"alter vforce dc={vdd - gate}\n"
        # Size the run from a low guess of the frequency, so that it always holds the cycles it needs
        period = 1 / guess(band, control, vdd)
        skip = max(RING_SETTLE, RING_SETTLE_CYCLES * period)
        step = min(max(RING_STEP, period / RING_STEPS_PER_CYCLE), RING_STEP_MAX)
        starts.append(skip)
        body += (f"tran {step:.4g} {skip + RING_CYCLES * period:.4g} 0 {step:.4g}\n"
                 f"wrdata ring_{index}.txt v(osc)\ndestroy all\n")
    body += "quit\n.endc\n"
    progress(f"ring at {len(points)} points")
    figures, _ = spice.run("fit_ring", body, ["bias", "ring", "prescaler", "dcc"])
    if "gate_on" not in figures:
        raise spice.SimulationError("the ring bias gate was not measured")

    frequencies = []
    for index, point in enumerate(points):
        t, v = measure.load_waveform(spice.work_dir() / f"ring_{index}.txt")

        # Count a ring that stands still at a low bias gate as stopped, because the gate also biases the
        # cascodes of the V-to-I and of the copy, and below their threshold the ring has no current at all
        if point[2] is not None and stopped(t, v, vdd / 2):
            progress(f"ring stands still with the bias gate at {point[2]:.2f} V")
            frequencies.append(0.0)
            continue
        try:
            frequencies.append(measure.frequency(t, v, vdd / 2, skip=starts[index]))
        except ValueError as error:
            raise spice.SimulationError(f"ring point {point} gave no oscillation: {error}")
    return points, frequencies, figures["gate_on"]


def stopped(t, v, level):
    """Return True when a waveform never crosses level and stays within a tenth of it over its second half."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(measure.crossings(t, v, level, "rise")) or len(measure.crossings(t, v, level, "fall")):
        return False
    late = v[t >= t[-1] / 2]
    return late.size > 1 and float(late.max() - late.min()) < 0.1 * level


def fit_ring(points, frequencies, taps, vdd, gate_on):
    """Fit the band table, the ctrl shapes and the bias copy to the measured points."""
    mid = taps[0]
    table = {point: f for point, f in zip(points, frequencies)}
    band_mid = [table[(band, mid, None)] for band in range(BANDS)]
    shape, shape_points = [], {}
    for band in SHAPE_BANDS if (FLOOR_BAND, FLOOR_CTRL, None) in table else ():
        controls = sorted(c for (b, c, g) in table if b == band and g is None)
        ratios = [table[(band, c, None)] / band_mid[band] for c in controls]
        inside = [(c, r) for c, r in zip(controls, ratios) if WINDOW[0] - 1e-9 <= c <= WINDOW[1] + 1e-9]
        cs, rs = zip(*inside)
        # Hold the cubic to 1 at the mid tap, where the band search counts
        u = np.asarray(cs) - mid
        (k1, k2, k3), *_ = np.linalg.lstsq(np.column_stack([u, u ** 2, u ** 3]), np.asarray(rs) - 1, rcond=None)
        k0 = 1.0
        floor = table[(FLOOR_BAND, FLOOR_CTRL, None)] / band_mid[FLOOR_BAND]
        top = ratios[controls.index(vdd)] if vdd in controls else ratios[-1]
        shape.append([float(k0), float(k1), float(k2), float(k3), float(floor), float(top)])
        shape_points[str(band)] = [[float(c), float(r)] for c, r in zip(controls, ratios)]

    gates = [g for (b, c, g) in points if g is not None]
    forced = np.array([table[(SHAPE_BANDS[1], mid, g)] for g in gates])
    on = float(np.interp(gate_on, gates, forced))
    return band_mid, shape, shape_points, gates, [float(f / on) for f in forced]


def check_shape(points, frequencies, taps):
    """Print how well the bands between the swept ones follow the interpolated ctrl shape."""
    mid = taps[0]
    table = {point: f for point, f in zip(points, frequencies)}
    if (FLOOR_BAND, FLOOR_CTRL, None) not in table:
        return
    for inner, (low, high) in zip(SHAPE_BANDS[1:-1], zip(SHAPE_BANDS[:-2], SHAPE_BANDS[2:])):
        weight = (inner - low) / (high - low)
        errors = []
        for control in sorted(c for (b, c, g) in table if b == inner and g is None and c != mid
                              and WINDOW[0] - 1e-9 <= c <= WINDOW[1] + 1e-9):
            ratios = [table[(b, control, None)] / table[(b, mid, None)] for b in (low, high)]
            guess = ratios[0] + weight * (ratios[1] - ratios[0])
            errors.append(100 * (guess / (table[(inner, control, None)] / table[(inner, mid, None)]) - 1))
        progress(f"band {inner} from the shapes of bands {low} and {high}: largest error "
                 f"{max(errors, key=abs):+.2f} % inside the control window")


def ring_filter(vdd, mid):
    """Return the time constants of the ring's bias filter with the bypass open and closed."""
    body = f"""
vdd vdd 0 {{vdd}}
vctrl ctrl 0 {mid}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vbyp_off bypass_off 0 0
vbyp_on bypass_on 0 {{vdd}}
iring_off ib_off 0 dc 40u ac 1u
iring_on ib_on 0 dc 40u ac 1u
xoff vdd 0 vreg ctrl b0 b1 b2 b3 ib_off bypass_off osc_off ring
xon vdd 0 vreg ctrl b0 b1 b2 b3 ib_on bypass_on osc_on ring
ven en 0 {{vdd}}
{spice.ring_supply(own_bias=True, bias_bypass="bypass_on")}.control
ac dec 40 1k 1g
let gain_off = abs(v(xoff.pbf))
let gain_on = abs(v(xon.pbf))
let level_off = gain_off[0]/sqrt(2)
let level_on = gain_on[0]/sqrt(2)
meas ac corner_off when gain_off=level_off fall=1
meas ac corner_on when gain_on=level_on fall=1
echo "corner_off = $&corner_off"
echo "corner_on = $&corner_on"
quit
.endc
"""
    figures, _ = spice.run("fit_ring_filter", body, ["ring", "bias"])
    try:
        return 1 / (2 * math.pi * figures["corner_off"]), 1 / (2 * math.pi * figures["corner_on"])
    except KeyError as missing:
        raise spice.SimulationError(f"ring bias filter corner {missing} was not measured")


def control_transfer(vdd, controls, ib_ring):
    """Return the transfer from ctrl to the ring's starving gates (vbn, vbp) at each ctrl, by AC at the operating point."""
    body = f"""
vdd vdd 0 {{vdd}}
vctrl ctrl 0 dc {controls[0]} ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vbyp bias_bypass 0 0
iring ib_ring 0 {ib_ring:.6e}
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
cw_osc osc 0 10f
ven en 0 {{vdd}}
{spice.ring_supply(own_bias=True)}.control
"""
    for index, control in enumerate(controls):
        body += (f"alter vctrl dc={control}\nac dec {POLE_POINTS} {POLE_LOW:.3g} {POLE_HIGH:.3g}\n"
                 f"wrdata pole_{index}.txt v(xring.vbn) v(xring.vbp)\ndestroy all\n")
    body += "quit\n.endc\n"
    progress(f"ring control pole at ctrl " + ", ".join(f"{c:.3f}" for c in controls) + " V")
    spice.run("fit_control_pole", body, ["ring", "bias"])
    transfers = []
    for index in range(len(controls)):
        path = spice.work_dir() / f"pole_{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise spice.SimulationError(f"control pole run wrote no usable {path.name}: {error}") from None
        if data.shape[1] != 6:
            raise spice.SimulationError(f"{path.name} holds {data.shape[1]} columns, expected 6")
        transfers.append((data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]))
    return transfers


def fit_control_pole(frequency, vbn, vbp, at=None):
    """Return the single pole that gives the ring's current the measured phase lag at `at`, and the -3 dB frequency.

    Each starving gate sets one edge of every stage, so the ring's current follows the mean of the two
    transfers, each taken against its own low-frequency value.
    """
    at = at or POLE_FIT
    frequency = np.asarray(frequency, dtype=float)
    vbn = np.asarray(vbn, dtype=complex)
    vbp = np.asarray(vbp, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or vbn.shape != frequency.shape or vbp.shape != frequency.shape:
        raise ValueError("the control pole needs equal runs of at least 3 frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vbn)) and np.all(np.isfinite(vbp))):
        raise ValueError("the control pole's transfer is not finite")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= at / 10 or not at < frequency[-1]:
        raise ValueError(f"the frequencies must rise from below {at / 10:.3g} Hz to above {at:.3g} Hz")
    if vbn[0].real == 0 or vbp[0].real == 0:
        raise ValueError("a starving gate does not follow ctrl")

    # Scale each by its real low-frequency value, which keeps the phase that the lowest frequency already has
    transfer = (vbn / vbn[0].real + vbp / vbp[0].real) / 2
    lag = -np.unwrap(np.angle(transfer))
    lag_at = float(np.interp(math.log(at), np.log(frequency), lag))
    if not 0 < lag_at < math.pi / 2:
        raise ValueError(f"the ring's current lags ctrl by {math.degrees(lag_at):.2f} degrees at {at:.3g} Hz")

    # Interpolate tan(lag) / f, which a single pole holds constant
    inside = lag < math.pi / 2
    slope = np.tan(np.where(inside, lag, 0)) / frequency
    pole = 1 / float(np.interp(math.log(at), np.log(frequency[inside]), slope[inside]))
    below = np.flatnonzero(np.abs(transfer) < 1 / math.sqrt(2))
    if len(below) == 0:
        corner = math.inf
    else:
        i = below[0]
        corner = float(np.exp(np.interp(-1 / math.sqrt(2), -np.abs(transfer[i - 1:i + 1]),
                                        np.log(frequency[i - 1:i + 1]))))
    return pole, corner


def ladder(vdd):
    """Return the ladder taps, the buffer's step into the filter's mid node, and the bias start time."""
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 pulse({{vdd}} {{vdd}} 0 1n 1n 1 2)
vcal cal 0 {{vdd}}
vt0 t0 0 pulse(0 0 0 1n 1n 1 2)
vt1 t1 0 0
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xladder vdd 0 cal t0 t1 ib_ladder filter_mid ladder
xlpf 0 ctrl filter_mid lpf
vbias_load bias_load 0 {{vdd-0.7}}
rpump_load ib_pump bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
cw_ctrl ctrl 0 20f
cw_ctrl_mid filter_mid 0 10f
vring_sense ib_ring ring_diode 0
xring_diode ring_diode ring_diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.option method=trap
.control
option numdgt=9
"""
    for name, t0, t1 in (("mid", 0, 0), ("a", vdd, 0), ("b", 0, vdd)):
        body += f"alter vt0 dc={t0}\nalter vt1 dc={t1}\nop\necho \"tap_{name} = $&v(ctrl)\"\n"
    body += "let ib_ring = abs(i(vring_sense))\necho \"ib_ring = $&ib_ring\"\n"

    # Step from the mid tap to tap A, the buffer driving the filter's mid node
    body += f"""alter vt1 dc=0
alter @vt0[pulse] = [ 0 {vdd} {LADDER_STEP} 100p 100p 1 2 ]
tran 1n {LADDER_STOP} 0 2n
wrdata ladder_step.txt v(filter_mid)
destroy all
alter @vt0[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @ven[pulse] = [ 0 {vdd} 20n 1n 1n 1 2 ]
tran 1n 1u 0 2n
let ib = abs(i(vring_sense))
wrdata bias_start.txt ib
quit
.endc
"""
    progress("ladder taps, ladder step and bias start")
    figures, _ = spice.run("fit_ladder", body, ["bias", "ladder", "lpf"])
    try:
        taps = figures["tap_mid"], figures["tap_a"], figures["tap_b"]
    except KeyError as missing:
        raise spice.SimulationError(f"ladder tap {missing} was not measured")

    t, v = measure.load_waveform(spice.work_dir() / "ladder_step.txt")
    t_bias, i_bias = measure.load_waveform(spice.work_dir() / "bias_start.txt")
    if "ib_ring" not in figures:
        raise spice.SimulationError("the ring's bias current was not measured")
    return taps, figures["ib_ring"], (t, v), (t_bias, i_bias)


def fit_ladder_step(t, v, start, capacitance):
    """Return the buffer's conductance and current limit from a step of ctrl into the filter."""
    after = t >= start
    t, v = t[after], v[after]
    first, final = v[0], v[-1]
    if abs(final - first) < 0.05:
        raise spice.SimulationError(f"the ladder step moved ctrl by only {final - first:.3f} V")
    slope = np.max(np.abs(np.diff(v) / np.diff(t)))
    i_max = capacitance * slope
    remaining = np.abs(v - final) / abs(final - first)
    t90 = t[np.flatnonzero(remaining <= 0.1)[0]]
    t99 = t[np.flatnonzero(remaining <= 0.01)[0]]
    tau = (t99 - t90) / math.log(10)
    return capacitance / tau, i_max, t99 - start


def bias_start(t, i):
    final = i[-1]
    if final <= 1e-6:
        raise spice.SimulationError(f"the bias gave {final * 1e6:.2f} uA to the ring after 1 us")
    start = t[np.flatnonzero(i > 0.05 * final)[0]]
    reach = t[np.flatnonzero(i >= (1 - math.exp(-1)) * final)[0]]
    return max(reach - 20e-9, 1e-9), start - 20e-9


def pump(vdd, mid, charge_codes=CHARGE_CODES):
    """Measure the pump currents per code, the detector's edge delays and the charge per cycle near lock."""
    half = T_REF / 2 - EDGE
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref ref ref_start pulse(0 {vdd} 2n {EDGE} {EDGE} {half} {T_REF})
vfb fb fb_start pulse(0 {vdd} 2n {EDGE} {EDGE} {half} {T_REF})
vref_start ref_start 0 pulse(0 {vdd} 0.4n {EDGE} {EDGE} 0.4n 1)
vfb_start fb_start 0 pulse(0 {vdd} 0.4n {EDGE} {EDGE} 0.4n 1)
vloop loop_en 0 {{vdd}}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vctrl ctrl 0 {mid}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump ctrl pump
cw_ib_pump ib_pump 0 5f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
.control
option method=trap
option numdgt=9
"""

    def edges(ref_on, fb_on, ref_delay=2e-9, fb_delay=2e-9):
        return (f"alter @vref[pulse] = [ 0 {vdd if ref_on else 0} {ref_delay} {EDGE} {EDGE} {half} {T_REF} ]\n"
                f"alter @vfb[pulse] = [ 0 {vdd if fb_on else 0} {fb_delay} {EDGE} {EDGE} {half} {T_REF} ]\n")

    for code in CODES:
        body += "".join(f"alter vc{bit} dc={level}\n" for bit, level in enumerate(bits(code, 5, vdd)))
        for name, ref_on, fb_on in (("up", True, False), ("dn", False, True)):
            body += edges(ref_on, fb_on)
            body += (f"tran 200p 30n\nmeas tran held avg i(vctrl) from=22n to=30n\n"
                     f"echo \"i_{name}_{code} = $&held\"\ndestroy all\n")

    # Edge delays from one cycle with ref 2 ns ahead of fb, after the start-up kick
    body += "".join(f"alter vc{bit} dc={level}\n" for bit, level in enumerate(bits(16, 5, vdd)))
    level = vdd / 2
    start = 1.5e-9
    body += edges(True, True, 2e-9, 4e-9)
    body += f"tran 10p 8n 0 20p\n"
    body += (f"meas tran up_delay trig v(ref) val={level} rise=1 td={start} targ v(up) val={level} rise=1 td={start}\n"
             f"meas tran dn_delay trig v(fb) val={level} rise=1 td={start} targ v(dn) val={level} rise=1 td={start}\n"
             f"meas tran reset_pulse trig v(dn) val={level} rise=1 td={start} targ v(dn) val={level} fall=1 td={start}\n")
    for key in ("up_delay", "dn_delay", "reset_pulse"):
        body += f"echo \"{key} = $&{key}\"\n"

    body += "quit\n.endc\n"
    progress("pump currents and detector delays")
    figures, _ = spice.run("fit_pump", body, ["bias", "pfd", "pump"])
    missing = [key for key in [f"i_{n}_{c}" for c in CODES for n in ("up", "dn")] +
               ["up_delay", "dn_delay", "reset_pulse"]
               if key not in figures]
    if missing:
        raise spice.SimulationError(f"pump fit lost {len(missing)} measurements, first {missing[0]}")
    figures.update(pump_charge(vdd, mid, charge_codes))
    return figures


def edge_paths(vdd):
    """Return the reference receiver and a copy of the counter's output stage in front of the detector.

    ref_src and fb_src are ideal; ref and fb get the edges that the detector sees in the loop.
    """
    return f"""
rref ref_src ref_in 50
cpad ref_in 0 1p
xrefrx vdd 0 ref_in ref refrx
cw_ref ref 0 15f
xfb_drive_p fbb fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfb_drive_n fbb fb_src 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_out_p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfb_out_n fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_fbb fbb 0 1f
cw_fb fb 0 14f
"""


def path_skew(vdd):
    """Return how much later the reference reaches the detector than fb, for edges at the same time."""
    body = f"""
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {vdd} 2n {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF})
vfb fb_src 0 pulse(0 {vdd} 2n {EDGE} {EDGE} {T_REF / 2 - EDGE} {T_REF})
{edge_paths(vdd)}
xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
.control
option method=trap
tran 1p 6n 0 5p
meas tran skew trig v(fb) val={vdd / 2} rise=1 targ v(ref) val={vdd / 2} rise=1
echo "skew = $&skew"
quit
.endc
"""
    figures, _ = spice.run("fit_path_skew", body, ["refrx", "pfd"])
    if "skew" not in figures:
        raise spice.SimulationError("the skew between the reference and fb paths was not measured")
    return figures["skew"]


def pump_charge(vdd, mid, codes):
    """Measure the charge per cycle into the filter at each code, with fb shifted by each of CHARGE_SHIFTS.

    The reference passes the receiver and fb a copy of the counter's output stage, because the detector's
    lock point moves with the shape of its input edges. fb - ref is measured at the detector's inputs.
    """

    # Give fb one settling cycle on time, then one cycle at each shift, both at the detector
    skew = path_skew(vdd)
    half = T_REF / 2 - EDGE
    sources = "\n".join(f"vc{bit} c{bit} 0 0" for bit in range(5))
    start = 1.5e-9
    fb_points = ["0 0"]
    for cycle, shift in enumerate((0.0,) + CHARGE_SHIFTS):
        rise = 2e-9 + cycle * T_REF + shift + skew
        fb_points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + EDGE + half:.6e} {vdd}",
                      f"{rise + 2 * EDGE + half:.6e} 0"]

    # Hold the step to CHARGE_STEP only around the edges. A bench source with a point every CHARGE_STEP
    # there sets breakpoints, and the rest of each cycle runs at CHARGE_IDLE_STEP. A 50 ps step over the
    # whole cycle moved the lock point by 12 ps, and 10 ps over the whole cycle cost twice the CPU.
    grid = ["0 0"]
    for cycle in range(len(CHARGE_SHIFTS) + 1):
        first = 2e-9 + cycle * T_REF + min(CHARGE_SHIFTS) - CHARGE_BEFORE
        count = int(round((max(CHARGE_SHIFTS) - min(CHARGE_SHIFTS) + skew + CHARGE_BEFORE + CHARGE_AFTER)
                          / CHARGE_STEP))
        grid += [f"{first + k * CHARGE_STEP:.6e} {k % 2}" for k in range(count + 1)]

    # Let ctrl move on the transistor filter, as in the loop
    body = f"""
vgrid grid 0 pwl({" ".join(grid)})
rgrid grid 0 1k
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref ref_src ref_start pulse(0 {vdd} 2n {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE} {T_REF})
vfb fb_src fb_start pwl({" ".join(fb_points)})
vref_start ref_start 0 pulse(0 {vdd} 0.4n {EDGE} {EDGE} 0.4n 1)
vfb_start fb_start 0 pulse(0 {vdd} 0.4n {EDGE} {EDGE} 0.4n 1)
{edge_paths(vdd)}
vloop loop_en 0 {{vdd}}
vcal cal 0 0
{sources}
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 up upb dn dnb loop_en c0 c1 c2 c3 c4 ib_pump pump_out pump
vsense pump_out ctrl 0
xlpf 0 ctrl filter_mid lpf
cw_ib_pump ib_pump 0 5f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_ctrl ctrl 0 20f
vbias_load bias_load 0 {{vdd-0.7}}
rring_load ib_ring bias_load 1k
rladder_load ib_ladder bias_load 1k
rdcc_load ib_dcc bias_load 1k
rreg_load ib_reg bias_load 1k
.ic v(ctrl)={mid} v(filter_mid)={mid}
.control
option method=trap
option numdgt=9
"""

    # Integrate the current into the filter over each cycle after the first
    stop = start + (len(CHARGE_SHIFTS) + 1) * T_REF + 0.5e-9
    names = []
    for code in codes:
        body += "".join(f"alter vc{bit} dc={level}\n" for bit, level in enumerate(bits(code, 5, vdd)))
        body += f"tran {CHARGE_STEP / 2:.3g} {stop:.6e} 0 {CHARGE_IDLE_STEP:.3g}\n"
        for cycle, shift in enumerate(CHARGE_SHIFTS, start=1):
            key, offset = charge_key(code, shift), offset_key(code, shift)
            names += [key, offset]
            level, after = vdd / 2, start + cycle * T_REF
            body += (f"meas tran {key} integ i(vsense) from={after:.6e} to={after + T_REF:.6e}\n"
                     f"echo \"{key} = $&{key}\"\n"
                     f"meas tran {offset} trig v(ref) val={level} rise=1 td={after:.6e} "
                     f"targ v(fb) val={level} rise=1 td={after:.6e}\necho \"{offset} = $&{offset}\"\n")
        body += "destroy all\n"
    body += "quit\n.endc\n"
    figures, _ = spice.run("fit_charge", body, ["bias", "refrx", "pfd", "pump", "lpf"])
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"pump charge fit lost {missing}")
    return figures


def charge_key(code, shift):
    return f"charge_{code}_{'m' if shift < 0 else 'p'}{abs(shift) * 1e12:.0f}"


def offset_key(code, shift):
    return f"offset_{code}_{'m' if shift < 0 else 'p'}{abs(shift) * 1e12:.0f}"


def charge_fit(raw, up_fit, dn_fit, reset, code, skew=0.0):
    """Return the charge slope at the lock point against the held current, the offset current that the model
    needs, and the lock point (fb - ref at zero net charge). skew is the detector's dn delay less its up delay,
    which the model's detector also carries."""
    try:
        charges = np.array([raw[charge_key(code, shift)] for shift in CHARGE_SHIFTS], dtype=float)
        shifts = np.array([raw[offset_key(code, shift)] for shift in CHARGE_SHIFTS], dtype=float)
    except KeyError as missing:
        raise spice.SimulationError(f"no charge near lock at code {code}: {missing} was not measured") from None
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(shifts))):
        raise spice.SimulationError(f"charge near lock at code {code} is not finite: {charges} at {shifts}")
    if np.any(np.diff(shifts) <= 0):
        raise spice.SimulationError(f"fb - ref at the detector does not rise from cycle to cycle: {shifts}")

    # Take the zero crossing nearest on time, then the slope over NEAR_LOCK either side of it
    rising = np.flatnonzero((charges[:-1] <= 0) & (charges[1:] > 0))
    if len(rising) == 0:
        raise spice.SimulationError(f"the charge at code {code} does not rise through zero between "
                                    f"{shifts[0] * 1e12:.0f} and {shifts[-1] * 1e12:.0f} ps")
    i = min(rising, key=lambda k: abs(shifts[k] + shifts[k + 1]))
    zero = float(shifts[i] - charges[i] * (shifts[i + 1] - shifts[i]) / (charges[i + 1] - charges[i]))
    if not (shifts[0] <= zero - NEAR_LOCK and zero + NEAR_LOCK <= shifts[-1]):
        raise spice.SimulationError(f"the lock point at code {code}, {zero * 1e12:+.1f} ps, lies too near the end "
                                    "of the measured shifts")
    slope = float((np.interp(zero + NEAR_LOCK, shifts, charges) - np.interp(zero - NEAR_LOCK, shifts, charges))
                  / (2 * NEAR_LOCK))
    up, dn = up_fit[0] + up_fit[1] * code, dn_fit[0] + dn_fit[1] * code
    if not slope > 0.2 * (up + dn) / 2:
        raise spice.SimulationError(f"charge near lock rises by {slope * 1e6:.2f} uA against {(up + dn) / 2e-6:.2f} uA held")
    ratio = slope / ((up + dn) / 2)

    # The model's pump carries the slope, so its own net charge at lock is ratio times that of the held currents.
    # Its detector widens up against dn by skew, which the lock point measured here already holds.
    offset = (-slope * (zero + skew) - ratio * (up - dn) * reset) / T_REF
    progress(f"charge near lock at code {code}: " + ", ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC at "
             + ", ".join(f"{t * 1e12:+.1f}" for t in shifts) + f" ps; zero net charge at fb - ref = {zero * 1e12:+.1f} ps, "
             f"where it rises by {slope * 1e6:.2f} uA a second of phase error over +-{NEAR_LOCK * 1e12:.0f} ps "
             f"({ratio:.3f} of the held current)")
    return ratio, offset, zero


def filter_values(vdd, mid):
    """Return R, C1 and the whole capacitance on ctrl."""
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctrl ctrl 0 dc {mid} ac 1
vcal cal 0 0
vloop loop_en 0 {{vdd}}
vzero zero 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {{vdd}}
vbyp bias_bypass 0 0
xbias vdd 0 en ib_pump ib_ring ib_ladder ib_dcc ib_reg bias
xpump vdd 0 zero vdd zero vdd loop_en vdd vdd vdd vdd zero ib_pump ctrl pump
xlpf 0 ctrl filter_mid lpf
xladder vdd 0 cal zero zero ib_ladder filter_mid ladder
xring vdd 0 vreg ctrl b0 b1 b2 b3 ib_ring bias_bypass osc ring
{spice.ring_supply()}cw_ctrl ctrl 0 20f
cw_ctrl_mid filter_mid 0 10f
vbias_load bias_load 0 {{vdd-0.7}}
rdcc_load ib_dcc bias_load 1k
.control
ac lin 1 {AC_LOW} {AC_LOW}
let c_low = -imag(i(vctrl))/(2*pi*{AC_LOW})
echo "c_low = $&c_low"
ac lin 1 {AC_HIGH} {AC_HIGH}
let c_high = -imag(i(vctrl))/(2*pi*{AC_HIGH})
let g_high = -real(i(vctrl))
echo "c_high = $&c_high"
echo "g_high = $&g_high"
quit
.endc
"""
    progress("filter and the capacitance on ctrl")
    figures, _ = spice.run("fit_filter", body, ["bias", "pump", "lpf", "ladder", "ring"])
    missing = [key for key in ("c_low", "c_high", "g_high") if key not in figures]
    if missing:
        raise spice.SimulationError(f"filter fit lost {missing}")
    r = 1 / figures["g_high"]
    c2 = figures["c_high"]
    c1 = figures["c_low"] - c2
    if not (5e3 < r < 30e3 and 20e-12 < c1 < 100e-12 and 0.5e-12 < c2 < 5e-12):
        raise spice.SimulationError(f"filter fit out of range: R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def divider_delay(vdd):
    """Return the delay from a clock rise at the prescaler to the fb rise after it."""
    period = DIVIDER_PERIOD
    edge = 0.2 * period
    p, s = divmod(DIVIDER_N, 2)
    sources = "\n".join(f"v{name} {name} 0 {level}" for name, level in
                        zip(("p0", "p1", "p2", "p3", "p4", "s"), bits(p, 5, vdd) + [vdd if s else 0]))
    body = f"""
vdd vdd 0 {{vdd}}
vclk src 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {0.5 * period - edge:.4g} {period:.4g})
xdrv_p osc src vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdrv_n osc src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpre vdd 0 osc mc pre prescaler
xcnt vdd 0 pre p0 p1 p2 p3 p4 s mc fb counter
cload_osc osc 0 5f
cload_fb fb 0 6f
cw_pre pre 0 4f
cw_mc mc 0 4f
{sources}
.option method=trap
.control
tran {period / 25:.4g} {(2 * DIVIDER_N + 4) * period:.4g} 0 {period / 25:.4g}
wrdata divider_delay.txt v(osc) v(fb)
quit
.endc
"""
    progress("divider delay")
    spice.run("fit_divider", body, ["prescaler", "counter"])
    t, osc, fb = measure.load_waveform(spice.work_dir() / "divider_delay.txt")
    osc_edges = measure.crossings(t, osc, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    if len(fb_edges) == 0:
        raise spice.SimulationError("the divider gave no fb edge")
    last = fb_edges[-1]
    before = osc_edges[osc_edges < last]
    return float(last - before[-1])


CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "UMBRACK_CORNER")


def fit_blocks(corner=None, base=None, shapes=True):
    """Measure every block at the corner and return the model's values.

    With corner, the fit runs at that corner of the limits file whatever the run's own corner is.
    With base, only the ladder and the ring are measured, and the other blocks' values come from base.
    Without shapes (base only), the ring's ctrl shapes are base's too, and only its band table and
    bias copy are measured.
    """
    if not shapes and base is None:
        raise ValueError("a fit without the ring's ctrl shapes needs a base to take them from")
    if corner is None:
        return _fit_blocks(base, shapes)
    saved = {name: os.environ.pop(name) for name in CORNER_VARIABLES if name in os.environ}
    os.environ["UMBRACK_CORNER"] = corner
    try:
        return _fit_blocks(base, shapes)
    finally:
        os.environ.pop("UMBRACK_CORNER", None)
        os.environ.update(saved)


def _fit_blocks(base, shapes=True):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    c = spice.corner()
    vdd = c["vdd"]
    progress(f"corner {c['name']}, vdd {vdd} V")

    taps, ib_ring, (t_step, v_step), (t_bias, i_bias) = ladder(vdd)
    progress("taps on ctrl: A {1:.4f} V, mid {0:.4f} V, B {2:.4f} V".format(*taps))
    tau_filter, tau_bypass = ring_filter(vdd, taps[0])
    progress(f"ring bias filter {tau_filter * 1e6:.3f} us, bypassed {tau_bypass * 1e9:.1f} ns")
    pole_controls = sorted({WINDOW[0], *taps, WINDOW[1]})
    try:
        poles = [fit_control_pole(*transfer) for transfer in control_transfer(vdd, pole_controls, ib_ring)]
    except ValueError as error:
        raise spice.SimulationError(f"ring control pole: {error}") from None
    progress("ring control pole " + ", ".join(f"{pole / 1e6:.1f} MHz (-3 dB at {corner / 1e6:.1f} MHz) at "
                                               f"{control:.3f} V" for control, (pole, corner) in
                                               zip(pole_controls, poles)))
    pole_values = dict(pole_controls=pole_controls, pole_hz=[pole for pole, _ in poles],
                       pole_corner_hz=[corner for _, corner in poles])
    points, frequencies, gate_on = ring_points(vdd, taps, ib_ring, shapes)
    band_mid, shape, shape_points, gates, gate_ratios = fit_ring(points, frequencies, taps, vdd, gate_on)
    if not shapes:
        shape, shape_points = base.shape, base.shape_points
    progress("band table at the mid tap (GHz): " + " ".join(f"{f / 1e9:.4f}" for f in band_mid))
    check_shape(points, frequencies, taps)
    tau_bias, bias_delay = bias_start(t_bias, i_bias)
    if base is not None:
        fit = replace(base, corner=c["name"], vdd=vdd, tap_mid=taps[0], tap_a=taps[1], tap_b=taps[2],
                      band_mid_hz=band_mid, shape=shape, shape_points=shape_points, gate_on=gate_on, gates=gates,
                      gate_ratios=gate_ratios, tau_filter=tau_filter, tau_bypass=tau_bypass, tau_bias=tau_bias,
                      **pole_values)
        kept = "" if shapes else " and the ring's ctrl shapes"
        fit.notes = dict(base.notes, partial=f"ladder and ring at {c['name']}, other blocks{kept} at {base.corner}")
        fit.cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        progress(f"ring fit took {fit.cpu_s / 60:.2f} min of CPU")
        return fit
    r, c1, c2 = filter_values(vdd, taps[0])
    progress(f"R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 with loads {c2 * 1e12:.3f} pF")
    g, i_max, settle = fit_ladder_step(t_step, v_step, LADDER_STEP, c1 + c2)
    progress(f"ladder buffer {g * 1e3:.3f} mS, limit {i_max * 1e6:.1f} uA, mid to A within 1 % in "
             f"{settle * 1e9:.0f} ns; bias starts {bias_delay * 1e9:.0f} ns after en, time constant "
             f"{tau_bias * 1e9:.0f} ns")

    raw = pump(vdd, taps[0])
    up = [raw[f"i_up_{code}"] for code in CODES]
    dn = [-raw[f"i_dn_{code}"] for code in CODES]
    up_fit = np.polyfit(CODES, up, 1)[::-1]
    dn_fit = np.polyfit(CODES, dn, 1)[::-1]
    delay_up, delay_dn, reset = raw["up_delay"], raw["dn_delay"], raw["reset_pulse"]
    ratio, offset, zero = charge_fit(raw, up_fit, dn_fit, reset, CHARGE_CODES[0], delay_dn - delay_up)
    progress(f"pump per code: up {up_fit[1] * 1e6:.4f} uA, dn {dn_fit[1] * 1e6:.4f} uA "
             f"(code 16: {up[1] * 1e6:.2f} and {dn[1] * 1e6:.2f} uA); detector delays up {delay_up * 1e12:.0f} ps, "
             f"dn {delay_dn * 1e12:.0f} ps, reset pulse {reset * 1e12:.0f} ps")

    delay = divider_delay(vdd)
    progress(f"divider delay {delay * 1e12:.0f} ps")

    fit = Fit(corner=c["name"], vdd=vdd, tap_mid=taps[0], tap_a=taps[1], tap_b=taps[2], band_mid_hz=band_mid,
              shape_bands=list(SHAPE_BANDS), shape=shape, shape_points=shape_points, gate_on=gate_on,
              gates=gates, gate_ratios=gate_ratios, tau_filter=tau_filter, tau_bypass=tau_bypass,
              tau_bias=tau_bias, pump_up=[float(x) for x in up_fit], pump_dn=[float(x) for x in dn_fit],
              pump_codes=list(CODES), pump_up_measured=up, pump_dn_measured=dn, delay_up=delay_up,
              delay_dn=delay_dn, reset_pulse=reset, divider_delay=delay, r_ohm=r, c1_f=c1, c2_f=c2,
              ladder_g=g, ladder_i_max=i_max, pump_charge_ratio=ratio, pump_offset_a=offset, lock_point_s=zero,
              **pole_values)
    fit.notes = dict(ladder_settle_s=settle, bias_delay_s=bias_delay, ring_points=[
        [b, c, g, f] for (b, c, g), f in zip(points, frequencies)])
    fit.cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    progress(f"block fit took {fit.cpu_s / 60:.2f} min of CPU")
    return fit
