"""Loop model runs with the controller co-simulated."""

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umbrack import spice
from umbrack.model import analysis

F_REF = 31.25e6
T_REF = 1 / F_REF
MODEL = spice.ROOT / "model"
RTL = sorted((spice.ROOT / "rtl").glob("*.sv"))
SAMPLE = 10e-9
MAX_STEP = 1e-9
BRIDGE_EDGE = 50e-12
GATE_DELAY = 1e-12
LAND = 2e-12
STATUS = 2
# Start every ring a quarter cycle before a rise, with its output low, so that the bridge's first sample
# never falls on an edge
START_PHASE = -math.pi / 2
PUMP_LEAD = 1e-9
HOST_OUTPUTS = ["rst_n", "addr2", "addr1", "addr0"] + [f"wdata{bit}" for bit in range(7, -1, -1)] + ["wen", "ren"]
CTRL_OUTPUTS = ([f"rdata{bit}" for bit in range(7, -1, -1)] + ["en", "cal", "loop_en", "bias_bypass", "t0", "t1"]
                + [f"band{bit}" for bit in range(3, -1, -1)] + [f"pump{bit}" for bit in range(4, -1, -1)]
                + [f"p{bit}" for bit in range(4, -1, -1)] + ["s", "reg_bypass"])
STATUS_BITS = ("locked", "lock_lost", "cal_fail", "band_fail", "busy", "n_error", "lock_timeout")


@dataclass
class Case:
    """One run of the loop model: host traffic and bench stimuli."""

    name: str
    rtl: list = None
    stop: float = 25e-6
    n: int = 32
    setup_at: float = 0.15e-6
    enable_at: float = 0.2e-6
    ctrl_value: int = 0x05
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    resets: list = field(default_factory=lambda: [(0.02e-6, 0.1e-6)])
    ring_scale: float = 1.0
    gain_scale: float = 1.0
    offset_hz: float = 0.0
    pump_enabled: bool = True
    ref_jumps: list = field(default_factory=list)
    bias_bypass: str = None
    ctrl_start: float = None
    bands: frozenset = None


@dataclass
class Result:
    """What a loop model run gave."""

    case: Case
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    outputs: dict
    reads: list
    ctrl: tuple
    cpu_s: float
    enable_time: float = None
    tap_a_band: int = None
    stopped_at: float = None

    @property
    def phase_error(self):
        errors = analysis.phase_errors(self.ref_edges, self.fb_edges, T_REF)
        return list(zip(self.ref_edges, errors))

    @property
    def fb_counts(self):
        return analysis.fb_counts(self.ref_edges, self.fb_edges)

    def value(self, signal, time):
        """Return a controller output's value at a time (None before its first change)."""
        value = None
        for when, level in self.outputs.get(signal, []):
            if when > time:
                break
            value = level
        return value

    def status_reads(self):
        """Return (time, bits) for every status read, bits a dict of the status names."""
        return [(time, {name: (data >> bit) & 1 for bit, name in enumerate(STATUS_BITS)})
                for time, addr, data in self.reads if addr == STATUS and data is not None]

    def status(self, time):
        """Return the last status read at or before a time, as a dict, or None."""
        last = None
        for when, bits in self.status_reads():
            if when > time:
                break
            last = bits
        return last

    def lock_time(self, tolerance=100e-12):
        locked = [(time, bits["locked"]) for time, bits in self.status_reads()]
        errors = [error for _, error in self.phase_error]
        return analysis.lock_time(self.enable_time, self.ref_edges, errors, locked, tolerance)

    def final(self, signal):
        changes = self.outputs.get(signal, [])
        return changes[-1][1] if changes else None

    def ctrl_mean(self, start, stop):
        t, v = self.ctrl
        window = (t >= start) & (t <= stop)
        if not np.any(window):
            raise spice.SimulationError(f"no ctrl samples between {start} and {stop} s")
        return float(np.mean(v[window]))


def poll(period, start, stop, addr=STATUS):
    """Return host reads of a register every period from start to stop."""
    return [(time, addr) for time in np.arange(start, stop, period)]


def reference_edges(case):
    """Return the reference's rising edges: a cycle each T_REF from half a cycle, moved by the jumps."""
    count = int(case.stop / T_REF) + 2
    edges = T_REF / 2 + T_REF * np.arange(count)
    for time, jump in case.ref_jumps:
        edges[edges >= time] += jump
    return edges[edges < case.stop]


def _source_line(time, values):
    return f"{time:.12e} " + " ".join(f"{value}s" for value in values)


def reference_source(edges):
    lines = [_source_line(0.0, [0])]
    for edge in edges:
        lines.append(_source_line(edge, [1]))
        lines.append(_source_line(edge + T_REF / 2, [0]))
    return "\n".join(lines) + "\n"


def host_source(case, edges):
    """Return the host's d_source lines: rst_n, addr, wdata, wen, ren, each access held for one reference cycle."""
    operations = []
    if case.n is not None:
        operations.append((case.setup_at, 1, case.n, "w"))
    if case.enable_at is not None:
        operations.append((case.enable_at, 0, case.ctrl_value, "w"))
    operations += [(time, addr, data, "w") for time, addr, data in case.writes]
    operations += [(time, addr, 0, "r") for time, addr in case.reads]
    operations.sort(key=lambda item: item[0])

    # Drive each access a quarter cycle before the rise that samples it, one access a cycle
    slots = {}
    for time, addr, data, kind in operations:
        index = int(np.searchsorted(edges - T_REF / 4, time))
        while index in slots:
            index += 1
        if index < len(edges):
            slots[index] = (addr, data, kind)
    accesses = [(edges[index], *slots[index]) for index in sorted(slots)]

    # Put every change on a femtosecond grid so that equal times compare equal
    def key(time):
        return int(round(time * 1e15))
    bus = {}
    for index, (addr, data, kind) in slots.items():
        word = [(addr >> bit) & 1 for bit in (2, 1, 0)] + [(data >> bit) & 1 for bit in range(7, -1, -1)]
        bus[key(edges[index] - T_REF / 4)] = (word, int(kind == "w"), int(kind == "r"))
        bus.setdefault(key(edges[index] + 3 * T_REF / 4), None)
    resets = [(key(a), key(b)) for a, b in case.resets]
    lines = []
    current = None
    for moment in sorted(set(bus) | {k for interval in resets for k in interval} | {0}):
        if moment in bus:
            current = bus[moment]
        reset = any(a <= moment < b for a, b in resets)
        word, wen, ren = current if current else ([0] * 11, 0, 0)
        lines.append(_source_line(moment * 1e-15, [0 if reset else 1] + word + [wen, ren]))
    return "\n".join(lines) + "\n", accesses


def compile_ring(folder):
    """Compile the oscillator's Verilog-A into the run folder."""
    target = folder / "ring.osdi"
    proc = subprocess.run(["openvaf", str(MODEL / "ring.va"), "-o", str(target)], capture_output=True, text=True)
    if proc.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed on model/ring.va: {proc.stderr.strip() or proc.stdout.strip()}")
    return target


def compile_controller(folder, rtl):
    """Compile the controller with its shell for Icarus into the run folder."""
    sources = [Path(path) for path in rtl]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"controller source not found: {', '.join(missing)}")
    target = folder / "controller.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "umbrack_shell", "-o", str(target), str(MODEL / "shell.v"),
                           *map(str, sources)], capture_output=True, text=True)
    if proc.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"iverilog failed: {proc.stderr.strip() or proc.stdout.strip()}")
    return target


def ring_parameters(fit, case):
    """Return the oscillator's model parameters from the fit."""
    values = dict(vdd=fit.vdd, fref=F_REF, land=LAND, vtap_a=fit.tap_a, vtap_b=fit.tap_b, vmid=fit.tap_mid, vlo=0.45, vhi=1.25, vfloor=0.2, gon=fit.gate_on,
                  tau_filter=fit.tau_filter, tau_bypass=fit.tau_bypass, scale=case.ring_scale, gain=case.gain_scale, offset=case.offset_hz)
    values.update({f"fm{band}": f for band, f in enumerate(fit.band_mid_hz)})
    values.update({f"b{letter}": band for letter, band in zip("abcd", fit.shape_bands)})
    for letter, coefficients in zip("abcd", fit.shape):
        names = [f"s{letter}{i}" for i in range(4)] + [f"s{letter}floor", f"s{letter}top"]
        values.update(dict(zip(names, coefficients)))
    values.update({f"g{i}": gate for i, gate in enumerate(fit.gates)})
    values.update({f"q{i}": ratio for i, ratio in enumerate(fit.gate_ratios)})
    return values


def digital_models(fit, count=0):
    """Return the XSPICE models with the detector's and divider's delays from the fit, the count starting at count."""
    small = GATE_DELAY
    reset_flop = max(fit.reset_pulse / 2, small)
    reset_gate = max(fit.reset_pulse - reset_flop, small)
    divider = max(fit.divider_delay - LAND - 2 * small, small)
    return f"""
.model sense adc_bridge(in_low={fit.vdd / 2} in_high={fit.vdd / 2} rise_delay={small} fall_delay={small})
.model drive dac_bridge(out_low=0 out_high={fit.vdd} out_undef={fit.vdd / 2} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})
.model det_high d_pullup(load=0)
.model low d_pulldown(load=0)
.model det_up d_dff(clk_delay={max(fit.delay_up - small, small)} set_delay={small} reset_delay={reset_flop} rise_delay={small} fall_delay={small} ic=0)
.model det_dn d_dff(clk_delay={max(fit.delay_dn - small, small)} set_delay={small} reset_delay={reset_flop} rise_delay={small} fall_delay={small} ic=0)
.model det_reset d_and(rise_delay={reset_gate} fall_delay={small})
.model div_not d_inverter(rise_delay={small} fall_delay={small})
.model div_xor d_xor(rise_delay={small} fall_delay={small})
.model div_xnor d_xnor(rise_delay={small} fall_delay={small})
.model div_and d_and(rise_delay={small} fall_delay={small})
""" + "".join(f".model div_count{bit} d_dff(clk_delay={small} set_delay={small} reset_delay={small} rise_delay={small} "
              f"fall_delay={small} ic={(count >> bit) & 1})\n" for bit in range(6)) + f""".model div_out d_dff(clk_delay={divider} set_delay={small} reset_delay={small} rise_delay={small} fall_delay={small} ic=0)
"""


def analog_blocks(fit, case, bypass_node):
    parameters = " ".join(f"{name}={value:.10g}" for name, value in ring_parameters(fit, case).items())
    enabled = 1 if case.pump_enabled else 0
    return f"""
vdd vdd 0 {fit.vdd}
rbias en_a bias {fit.tau_bias / 1e-12:.6g}
cbias bias 0 1p
nring ctrl b0_a b1_a b2_a b3_a bias {bypass_node} cal_a t0_a t1_a p0_a p1_a p2_a p3_a p4_a s_a osc ring_x ring_y ring_gate ring_freq ringmodel
.model ringmodel umbrack_ring {parameters}
xpump vdd up_a dn_a c0_a c1_a c2_a c3_a c4_a loop_en_a bias ctrl model_pump supply={fit.vdd} up_a={fit.pump_up[0]:.6g} up_b={fit.pump_up[1]:.6g} dn_a={fit.pump_dn[0]:.6g} dn_b={fit.pump_dn[1]:.6g} offset_charge={fit.pump_offset_a * T_REF:.6g} overlap={fit.reset_pulse - BRIDGE_EDGE / 6:.6g} gain={fit.pump_charge_ratio:.6g} enabled={enabled}
xfilter ctrl filter_mid model_filter r={fit.r_ohm:.6g} c1={fit.c1_f:.6g} c2={fit.c2_f:.6g}
xladder vdd cal_a t0_a t1_a bias filter_mid model_ladder supply={fit.vdd} mid={fit.tap_mid:.6g} tap_a={fit.tap_a:.6g} tap_b={fit.tap_b:.6g} g={fit.ladder_g:.6g} i_max={fit.ladder_i_max:.6g}
"""


def includes():
    return "".join(f".include {MODEL / name}\n" for name in ("detector.spice", "divider.spice", "pump.spice",
                                                             "filter.spice", "ladder.spice"))


def controller_deck(fit, case, osdi, vvp):
    """Return the loop model deck with the controller co-simulated."""
    ctrl_start = case.ctrl_start if case.ctrl_start is not None else 0.0
    forced = case.bias_bypass == "low"
    bypass = "bypass_low" if forced else "bias_bypass_a"
    outputs = " ".join(CTRL_OUTPUTS)
    drive = (["en", "cal", "loop_en", "t0", "t1", "s"] + [f"band{b}" for b in range(4)] + [f"pump{b}" for b in range(5)]
             + [f"p{b}" for b in range(5)])
    analog = {"band0": "b0_a", "band1": "b1_a", "band2": "b2_a", "band3": "b3_a",
              **{f"pump{b}": f"c{b}_a" for b in range(5)}}
    analog_names = " ".join(analog.get(name, f"{name}_a") for name in drive)
    body = f"* {case.name}\n" + includes() + digital_models(fit) + analog_blocks(fit, case, bypass)
    body += f"""
.model reference d_source(input_file="{case.name}_ref.txt")
.model host d_source(input_file="{case.name}_host.txt")
.model controller d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
aref [ref] reference
ahost [{' '.join(HOST_OUTPUTS)}] host
actrl [ref rst_n fb up dn addr2 addr1 addr0 {' '.join(f'wdata{b}' for b in range(7, -1, -1))} wen ren] [{outputs}] controller
adrive [{' '.join(drive)}] [{analog_names}] drive
"""
    if forced:
        body += "abypass_low bypass_low_d low\nadrive_low [bypass_low_d] [bypass_low] drive\n"
    else:
        body += "adrive_bypass [bias_bypass] [bias_bypass_a] drive\n"
    body += f"""asense [osc] [clk] sense
xdivider clk p0 p1 p2 p3 p4 s fb model_divider
xdetector ref fb up dn model_detector
adrive_pump [up dn] [up_a dn_a] drive
.ic v(ctrl)={ctrl_start} v(xfilter.mid)={ctrl_start} v(ring_x)={math.cos(START_PHASE):.9f} v(ring_y)={math.sin(START_PHASE):.9f} v(ring_gate)=0 v(bias)=0
.control
pre_osdi {osdi.name}
""" + (tap_a_check(fit, case) if case.bands is not None else f"""save v(ctrl) v(ring_freq)
tran {SAMPLE} {case.stop:.6e} 0 {MAX_STEP} uic
""") + f"""linearize v(ctrl) v(ring_freq)
wrdata {case.name}_ctrl.txt v(ctrl) v(ring_freq)
quit
.endc
.end
"""
    return body


def tap_a_check(fit, case):
    """Return control lines that pause the run as tap A is first selected and end it there unless the band is allowed."""
    half = fit.vdd / 2
    band = " + ".join(f"{1 << bit}*(v(b{bit}_a)[last] gt {half})" for bit in range(4))
    allowed = " or ".join(f"band eq {value}" for value in sorted(case.bands)) or "band eq -1"
    return f"""save v(ctrl) v(ring_freq) v(t0_a) v(b0_a) v(b1_a) v(b2_a) v(b3_a)
stop when v(t0_a) > {half}
tran {SAMPLE} {case.stop:.6e} 0 {MAX_STEP} uic
let last = length(time) - 1
if time[last] lt {case.stop * (1 - 1e-9):.9e}
  let band = {band}
  echo "tap_a_band = $&band"
  if {allowed}
    delete all
    resume
  else
    let ended = time[last]
    echo "stopped_at = $&ended"
  end
end
"""


def run_deck(name, body, timeout=None):
    """Run a model deck in the run folder without the kit's models, and return its log."""
    folder = spice.work_dir()
    deck = folder / f"{name}.spice"
    deck.write_text(body)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                              env=env, timeout=timeout)
    output = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise spice.SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}); see {log}")
    for bad in ("Error:", "error:", "ERROR", "Timestep too small", "Can't find", "unknown model"):
        if bad in output:
            raise spice.SimulationError(f"ngspice reported '{bad.strip(':')}' in {deck}; see {log}")
    return output


def parse_outputs(entries):
    """Return controller outputs as signal -> [(time, value)] with only the changes."""
    outputs = {}
    for time, fields in entries:
        for name, text in fields.items():
            value = int(text) if text.isdigit() else None
            history = outputs.setdefault(name, [])
            if not history or history[-1][1] != value:
                history.append((time, value))
    return outputs


def run_case(fit, case, osdi=None, vvp=None):
    """Run one case of the loop model with the controller and return its Result."""
    folder = spice.work_dir()
    osdi = osdi or compile_ring(folder)
    vvp = vvp or compile_controller(folder, case.rtl or RTL)
    edges = reference_edges(case)
    (folder / f"{case.name}_ref.txt").write_text(reference_source(edges))
    host, accesses = host_source(case, edges)
    (folder / f"{case.name}_host.txt").write_text(host)
    shell_log = folder / "shell.log"
    if shell_log.exists():
        shell_log.unlink()

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = run_deck(case.name, controller_deck(fit, case, osdi, vvp))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    tap_a_band, stopped_at = early_stop(output) if case.bands is not None else (None, None)
    if not shell_log.exists():
        raise spice.SimulationError(f"the controller wrote no log in {case.name}")
    shutil.move(shell_log, folder / f"{case.name}_shell.log")
    log = analysis.parse_shell_log(folder / f"{case.name}_shell.log")

    samples = np.loadtxt(folder / f"{case.name}_ctrl.txt")
    if samples.ndim != 2 or samples.shape[1] < 4:
        raise spice.SimulationError(f"{case.name}_ctrl.txt holds no ctrl samples")
    enable = [edge for edge, addr, data, kind in accesses if kind == "w" and addr == 0]
    return Result(case=case, ref_edges=log["ref"], fb_edges=log["fb"], outputs=parse_outputs(log["outputs"]),
                  reads=log["reads"], ctrl=(samples[:, 0], samples[:, 1]), cpu_s=cpu,
                  enable_time=enable[0] if enable else None, tap_a_band=tap_a_band, stopped_at=stopped_at)


def early_stop(output):
    """Return the band at the first tap A and the time the run ended there, from a deck's log (None if not)."""
    bands = re.findall(r"^tap_a_band = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    stops = re.findall(r"^stopped_at = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if len(bands) > 1 or len(stops) > 1 or (stops and not bands):
        raise spice.SimulationError(f"garbled tap A check in the log: bands {bands}, stops {stops}")
    return (int(float(bands[0])) if bands else None), (float(stops[0]) if stops else None)


def first_fb(fb_time, delay, frequency, n):
    """Return the delay of a run and the divider's start count that put the first fb edge at fb_time.

    The ring starts at START_PHASE, so its first rise comes a quarter cycle after the run's start, and the
    run is delayed so that the rise that gives the first fb edge falls where it must.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise spice.SimulationError(f"the ring frequency must be positive, got {frequency}")
    trigger = fb_time - delay
    quarter = 1 / (4 * frequency)
    shift = (quarter - trigger) % (1 / frequency)
    rises = round((trigger + shift - quarter) * frequency) + 1
    if trigger <= 0 or rises > 64:
        raise spice.SimulationError(f"no start count of the divider gives an fb edge at {fb_time * 1e9:.3f} ns")
    count = n - rises if rises <= n else 64 + n - rises
    return shift, count


def constant_levels(fit, n, band, code, pump_from=None):
    """Return sources that hold the controller's outputs as in lock at N, band and pump code, with loop_en
    rising at pump_from when given."""
    p, s = divmod(n, 2)
    levels = {"en": 1, "cal": 0, "loop_en": 1, "t0": 0, "t1": 0, "bias_bypass": 0, "s": s}
    levels.update({f"b{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"c{bit}": (code >> bit) & 1 for bit in range(5)})
    levels.update({f"p{bit}": (p >> bit) & 1 for bit in range(5)})
    lines = [f"v{name} {name}_a 0 {fit.vdd * value}" for name, value in levels.items()
             if not (name == "loop_en" and pump_from is not None)]
    if pump_from is not None:
        lines.append(f"vloop_en loop_en_a 0 pwl(0 0 {pump_from:.6e} 0 {pump_from + BRIDGE_EDGE:.6e} {fit.vdd})")
    lines += ["ahigh high det_high", "alow low low"]
    for name, value in [(f"p{bit}", (p >> bit) & 1) for bit in range(5)] + [("s", s)]:
        lines.append(f"a{name}_hold {'high' if value else 'low'} {name} buffer")
    return "\n".join(lines) + "\n"


def open_deck(fit, name, ref_edges, stop, ctrl_start, n, band, code, count=0, pump_from=None, mid_start=None):
    """Return the loop model deck without the controller, held as in lock, from a given state."""
    mid_start = ctrl_start if mid_start is None else mid_start
    case = Case(name=name, n=n)
    body = f"* {name}\n" + includes() + digital_models(fit, count)
    body += ".model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)\n"
    body += analog_blocks(fit, case, "bias_bypass_a").replace("rbias en_a bias", "rbias vdd bias")
    body += constant_levels(fit, n, band, code, pump_from)
    body += f"""
.model reference d_source(input_file="{name}_ref.txt")
aref [ref] reference
asense [osc] [clk] sense
xdivider clk p0 p1 p2 p3 p4 s fb model_divider
xdetector ref fb up dn model_detector
adrive_pump [up dn] [up_a dn_a] drive
.ic v(ctrl)={ctrl_start} v(xfilter.mid)={mid_start} v(ring_x)={math.cos(START_PHASE):.9f} v(ring_y)={math.sin(START_PHASE):.9f} v(ring_gate)={fit.gate_on} v(bias)={fit.vdd}
.control
pre_osdi ring.osdi
save v(ctrl)
tran 1n {stop:.6e} 0 {MAX_STEP} uic
eprint ref fb > {name}_edges.txt
linearize v(ctrl)
wrdata {name}_ctrl.txt v(ctrl)
quit
.endc
.end
"""
    return body


def read_edges(path):
    """Return the rising edges of the two event nodes in an eprint listing."""
    rising = ([], [])
    previous = [None, None]
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        for index, state in enumerate(fields[1:]):
            level = state[0]
            if level == "1" and previous[index] == "0":
                rising[index].append(time)
            previous[index] = level
    return np.array(rising[0]), np.array(rising[1])


def run_open(fit, name, ref_edges, stop, ctrl_start, n, band, code, count=0, pump_from=None, mid_start=None):
    """Run the model held as in lock from a state, and return its reference and fb edges and its CPU seconds."""
    folder = spice.work_dir()
    compile_ring(folder)
    (folder / f"{name}_ref.txt").write_text(reference_source(ref_edges))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run_deck(name, open_deck(fit, name, ref_edges, stop, ctrl_start, n, band, code, count, pump_from, mid_start))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    ref, fb = read_edges(folder / f"{name}_edges.txt")
    if len(ref) == 0 or len(fb) == 0:
        raise spice.SimulationError(f"{name}: no reference or fb edges in {name}_edges.txt")
    return ref, fb, cpu


def run_from_fb(fit, name, ref_edges, stop, ctrl_start, fb_time, n, band, code, mid_start=None):
    """Run the model held as in lock with its first fb edge at fb_time, and return its edges and CPU seconds.

    ctrl and the filter's mid node start at ctrl_start, or mid at mid_start when given.
    """
    shift, count = first_fb(fb_time, fit.divider_delay, fit.frequency(band, ctrl_start), n)
    ref_edges = np.asarray(ref_edges) + shift

    # Turn the pump on just before the first edge. The transistor pump's net charge at lock comes with the
    # edges, while the model's offset current flows all the time, and before the first edge it moved the
    # model's first fb edge 4.2 ps early at tt.
    pump_from = min(ref_edges[0], fb_time + shift) - PUMP_LEAD
    ref, fb, cpu = run_open(fit, name, ref_edges, stop + shift, ctrl_start, n, band, code, count, pump_from, mid_start)
    return ref - shift, fb - shift, cpu

# fb - ref around the lock point, in seconds, for the model's own charge per cycle
CHARGE_SPAN = tuple(step * 1e-12 for step in (-40, -20, 0, 20, 40))


def charge_deck(fit, name, code, cycles):
    """Return a deck of the model's detector and pump into a held ctrl, one reference cycle for each of cycles."""
    lines = [f"vc{bit} c{bit}_a 0 {fit.vdd * ((code >> bit) & 1)}" for bit in range(5)]
    pump = [line for line in analog_blocks(fit, Case(name=name), "bias_bypass_a").splitlines()
            if line.startswith("xpump")][0].replace(" ctrl ", " pump_out ")
    measures = "".join(f"meas tran q{k} integ i(vsense) from={start:.9e} to={start + T_REF:.9e}\n"
                       f"echo \"q{k} = $&q{k}\"\n" for k, start in enumerate(cycles))
    return (f"* {name}\n" + includes() + digital_models(fit) + f"""
vdd vdd 0 {fit.vdd}
vbias bias 0 {fit.vdd}
vloop_en loop_en_a 0 {fit.vdd}
""" + "\n".join(lines) + "\n" + pump + f"""
vsense pump_out ctrl 0
vctrl ctrl 0 {fit.tap_mid:.6g}
.model reference d_source(input_file="{name}_ref.txt")
.model feedback d_source(input_file="{name}_fb.txt")
aref [ref] reference
afb [fb] feedback
xdetector ref fb up dn model_detector
adrive_pump [up dn] [up_a dn_a] drive
.control
pre_osdi ring.osdi
tran 1n {cycles[-1] + 2 * T_REF:.9e} 0 {MAX_STEP}
""" + measures + "quit\n.endc\n.end\n")


def model_charge(fit, code, shifts, name="model_charge"):
    """Return the model detector and pump's net charge per cycle into ctrl with fb - ref at each of shifts.

    The deck runs with the loop decks' step limit, so that it sees what they integrate.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or len(shifts) < 2 or not np.all(np.isfinite(shifts)):
        raise spice.SimulationError(f"the model's charge needs at least 2 finite shifts, got {shifts}")
    folder = spice.work_dir()
    compile_ring(folder)

    # Settle one cycle on time, then one cycle at each shift, and integrate from 2 ns before each edge
    ref = T_REF / 2 + T_REF * np.arange(len(shifts) + 1)
    fb = ref + np.concatenate([[0.0], shifts])
    (folder / f"{name}_ref.txt").write_text(reference_source(ref))
    (folder / f"{name}_fb.txt").write_text(reference_source(fb))
    output = run_deck(name, charge_deck(fit, name, code, ref[1:] - PUMP_LEAD * 2))
    values = dict(re.findall(r"^(q\d+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    try:
        return np.array([float(values[f"q{k}"]) for k in range(len(shifts))])
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: the model's charge {missing} was not measured") from None
