"""Logic bench: Icarus reset test and the controller around the loop model."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

from umbrack import spice

RTL = spice.ROOT / "rtl"
TESTBENCHES = spice.ROOT / "tests" / "logic"
F_REF = 31.25e6
T_REF = 1.0 / F_REF
TARGET_COUNT = 32
TAP_CYCLES = 128
LEAST_DIFFERENCE = 8
FB_MODES = {0: "held low", 1: "held high", 2: "running"}

# Register addresses and status bits
CTRL, DIVIDE, STATUS, BAND, GAIN_REGISTER, PUMP = range(6)
STATUS_BITS = {"locked": 0, "lock_lost": 1, "cal_fail": 2, "band_fail": 3,
               "busy": 4, "n_error": 5, "lock_timeout": 6}

# Host timing of the model cases
ENABLE_AT = 0.2e-6
POLL = 0.25e-6
LOCKED_BY = 25e-6
COLD_STOP = LOCKED_BY + 1e-6
SEARCH_STOP = 9e-6
BAND_FAIL_STOP = 19e-6
AUTO_RESTART = 0x05
ENABLE_ONLY = 0x01
REG_BYPASS = 0x08

# Middle of the tap B count of a start at N = 16, after enable
TAP_B_COUNT_AT = 13.6e-6

# Band 15 this much faster than the target at tap A
FAST_AT_TAP_A = 1.25

RESET_FIGURE = re.compile(r"^reset_tb: fb (.+): unknown_bits = (\d+)\s*$")
GAIN_PARAMETER = re.compile(r"^\s*parameter\s+int\s+GAIN\s*=\s*(\d+)\s*,?\s*$", re.MULTILINE)


# Reset test

def unknown_bits(text):
    """Return the unknown output bits that one reset_tb run printed."""
    counts = [int(match.group(2)) for match in map(RESET_FIGURE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_bits line, found {len(counts)}")
    if not any(line.strip() == "reset_tb: done" for line in text.splitlines()):
        raise ValueError("reset_tb did not finish")
    return counts[0]


def run_tool(command, folder, log_name):
    """Run a tool in the run folder, keep its output, and fail on a non-zero exit."""
    proc = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    log = folder / log_name
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise spice.SimulationError(f"{command[0]} failed (exit {proc.returncode}); see {log}")
    return proc.stdout


def reset_test(folder):
    """Compile the RTL with the reset testbench and count unknown outputs after reset."""
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise spice.SimulationError(f"no SystemVerilog sources in {RTL}")
    program = folder / "reset_tb.vvp"
    print(f"logic: compiling {len(sources)} RTL files with the reset testbench", file=sys.stderr, flush=True)
    run_tool(["iverilog", "-g2012", "-o", program, *sources, TESTBENCHES / "reset_tb.sv"],
             folder, "reset_tb_compile.log")
    total = 0
    for mode, name in FB_MODES.items():
        text = run_tool(["vvp", "-n", program, f"+fb={mode}"], folder, f"reset_tb_fb{mode}.log")
        try:
            count = unknown_bits(text)
        except ValueError as error:
            raise spice.SimulationError(f"reset test with fb {name}: {error}") from error
        print(f"logic: reset test, fb {name}: {count} unknown output bits", file=sys.stderr, flush=True)
        total += count
    return total


# Measurements on a model run

def status_bit(data, name):
    """Return one named bit of a status value."""
    return (int(data) >> STATUS_BITS[name]) & 1


def reads_of(reads, address, start=0.0, stop=math.inf):
    """Return (time, data) of the reads of one register within [start, stop)."""
    return [(time, int(data)) for time, addr, data in reads if addr == address and start <= time < stop]


def status_seen(reads, name, start=0.0, stop=math.inf):
    """Return the time of the first status read within [start, stop) with the bit set, or None."""
    for time, data in reads_of(reads, STATUS, start, stop):
        if status_bit(data, name):
            return time
    return None


def last_read(reads, address, stop=math.inf):
    """Return the data of the last read of a register before stop."""
    found = reads_of(reads, address, 0.0, stop)
    if not found:
        raise ValueError(f"no read of register {address} before {stop:g} s")
    return found[-1][1]


def signed_byte(value):
    """Return an 8-bit register value as a two's complement number."""
    value = int(value)
    if not 0 <= value <= 255:
        raise ValueError(f"{value} is not a byte")
    return value - 256 if value > 127 else value


@lru_cache(maxsize=None)
def rtl_gain(path=RTL / "pump_code.sv"):
    """Return the calibration constant G of the controller's pump code."""
    found = GAIN_PARAMETER.findall(Path(path).read_text())
    if len(found) != 1:
        raise spice.SimulationError(f"expected one GAIN parameter in {path}, found {len(found)}")
    return int(found[0])


def expected_pump_code(dc, gain=None):
    """Return the pump code that calibration must choose for a count difference dc."""
    gain = rtl_gain() if gain is None else gain
    if dc < LEAST_DIFFERENCE:
        return 31
    code = (2 * gain + dc) // (2 * dc)
    return min(max(code, 1), 31)


def count_distance(frequency, target):
    """Return how many counts of 32 a band is away from the target."""
    if not (frequency > 0 and target > 0):
        raise ValueError(f"frequencies must be positive, got {frequency} and {target}")
    return TARGET_COUNT * abs(frequency - target) / target


def band_choices(band_hz, target):
    """Return the nearest band and every band that the search may keep for a target.

    A count is good to one period, so a neighbour of the nearest band whose
    distance is within one count of the nearest one's is also a right answer.
    """
    if len(band_hz) != 16:
        raise ValueError(f"expected 16 band frequencies, got {len(band_hz)}")
    distances = [count_distance(frequency, target) for frequency in band_hz]
    best = min(range(16), key=lambda band: distances[band])
    allowed = {best}
    for band in (best - 1, best + 1):
        if 0 <= band < 16 and distances[band] <= distances[best] + 1.0:
            allowed.add(band)
    return best, allowed


def slip_interval(ref_edges, fb_edges, start, stop):
    """Return the reference cycles in which fb gains or loses one cycle, between start and stop."""
    refs = [edge for edge in ref_edges if start <= edge < stop]
    fbs = [edge for edge in fb_edges if start <= edge < stop]
    if len(refs) < 2 or len(fbs) < 2:
        raise ValueError(f"too few edges between {start:g} and {stop:g} s")
    ref_rate = (len(refs) - 1) / (refs[-1] - refs[0])
    fb_rate = (len(fbs) - 1) / (fbs[-1] - fbs[0])
    if fb_rate == ref_rate:
        return math.inf
    return ref_rate / abs(fb_rate - ref_rate)


def changes(outputs, signal, start, stop):
    """Return the changes of one output within [start, stop)."""
    if signal not in outputs:
        raise ValueError(f"no output {signal!r} in the run")
    return [(time, value) for time, value in outputs[signal] if start <= time < stop]


def high_spans(outputs, signal, start, stop):
    """Return (rise, fall) of each stretch in which an output went high and low again within [start, stop)."""
    spans = []
    rise = None
    for time, value in changes(outputs, signal, start, stop):
        if value == 1 and rise is None:
            rise = time
        elif value != 1 and rise is not None:
            spans.append((rise, time))
            rise = None
    return spans


def tap_count(fb_edges, span, settle=12, tail=8):
    """Return the fb count over 128 reference cycles that the fb rate within a tap span gives.

    The first cycles of the span settle the ladder and the last ones hand the
    count back, so only the stretch between them is timed.
    """
    rise, fall = span
    start, stop = rise + settle * T_REF, fall - tail * T_REF
    if stop - start < TAP_CYCLES / 2 * T_REF:
        raise ValueError(f"tap span of {(fall - rise) / T_REF:.0f} cycles is too short to time fb")
    edges = [edge for edge in fb_edges if start <= edge < stop]
    if len(edges) < 2:
        raise ValueError(f"too few fb edges between {start:g} and {stop:g} s")
    return TAP_CYCLES * T_REF * (len(edges) - 1) / (edges[-1] - edges[0])


# Cases

class Case:
    """Checks of one case, counted and printed as they are made."""

    def __init__(self, name):
        self.name = name
        self.failures = 0
        self.checks = 0

    def expect(self, ok, text):
        self.checks += 1
        self.failures += not ok
        print(f"logic: {self.name}: {'ok  ' if ok else 'FAIL'} {text}", file=sys.stderr, flush=True)
        return ok


def polls(model, stop, start=0.3e-6):
    return model.poll(POLL, start, stop)


def sources():
    """Return every controller source, one module a file."""
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise spice.SimulationError(f"no SystemVerilog sources in {RTL}")
    return found


@contextmanager
def subfolder(name):
    """Write the enclosed runs in a folder of their own inside the run folder."""
    keys = ("SIGNOFF_DIR", "UMBRACK_DIR")
    saved = {key: os.environ.get(key) for key in keys}
    folder = spice.work_dir() / name
    os.environ.pop("SIGNOFF_DIR", None)
    os.environ["UMBRACK_DIR"] = str(folder)
    try:
        yield
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def final_reads(stop):
    """Read band, gain and pump at the end of a run."""
    return [(stop - 0.6e-6, BAND), (stop - 0.5e-6, GAIN_REGISTER), (stop - 0.4e-6, PUMP)]


class Runner:
    """Run model cases with the controller and the oscillator compiled once."""

    def __init__(self, model):
        self.model = model
        folder = spice.work_dir()
        self.rtl = sources()
        self.osdi = model.compile_ring(folder)
        self.vvp = model.compile_controller(folder, self.rtl)

    def __call__(self, fit, bands=None, **fields):
        case = self.model.Case(rtl=self.rtl, bands=None if bands is None else frozenset(bands), **fields)
        result = self.model.run_case(fit, case, osdi=self.osdi, vvp=self.vvp)
        length = case.stop if result.stopped_at is None else result.stopped_at
        print(f"logic: {case.name}: {length * 1e6:.1f} us in {result.cpu_s:.1f} s of CPU",
              file=sys.stderr, flush=True)
        return result


def check_tap_a(case, result):
    """Check the band held when tap A is first selected.

    The run ends there when that band is outside the allowed set, because the
    case has failed and a loop closed far from its band is slow to simulate.
    """
    bands = sorted(result.case.bands)
    ended = "" if result.stopped_at is None else f", run ended at {result.stopped_at * 1e6:.2f} us"
    return case.expect(result.tap_a_band in bands, f"band {result.tap_a_band} at tap A, allowed {bands}{ended}")


def check_cold_start(case, result, band_hz, n, start, stop):
    """Check lock, band choice and pump code of a start at N between start and stop."""
    reads = result.reads
    target = n * F_REF
    begun = next((time for time, data in reads_of(reads, STATUS, start, stop)
                  if status_bit(data, "busy") and not status_bit(data, "locked")), None)
    locked = status_seen(reads, "locked", begun, stop) if begun is not None else None
    case.expect(locked is not None,
                f"N = {n} locked ({'%.2f us after the start' % ((locked - start) * 1e6) if locked else 'never'})")
    case.expect(status_seen(reads, "band_fail", start, stop) is None, f"N = {n} no band_fail")
    case.expect(status_seen(reads, "cal_fail", start, stop) is None, f"N = {n} no cal_fail")

    band = last_read(reads, BAND, stop)
    best, allowed = band_choices(band_hz, target)
    case.expect(band in allowed,
                f"N = {n} band {band} ({count_distance(band_hz[band], target):.2f} counts off), "
                f"nearest in the model's table {best} ({count_distance(band_hz[best], target):.2f})")

    dc = signed_byte(last_read(reads, GAIN_REGISTER, stop))
    code = last_read(reads, PUMP, stop)
    case.expect(code == expected_pump_code(dc), f"N = {n} pump code {code} from dc {dc}")
    return locked


def case_cold(run, fit, n):
    case = Case(f"cold{n}")
    stop = COLD_STOP
    _, bands = band_choices(fit.band_mid_hz, n * F_REF)
    result = run(fit, bands, name=case.name, n=n, stop=stop, reads=polls(run.model, stop) + final_reads(stop))
    check_tap_a(case, result)
    check_cold_start(case, result, fit.band_mid_hz, n, ENABLE_AT, stop)
    return case


def case_divide(run, fit):
    """Cold start at 24, a refused write of 40, then an accepted 32 that relocks."""
    case = Case("divide")
    refuse_at = COLD_STOP - 0.5e-6
    change_at = refuse_at + 1.5e-6
    stop = change_at + COLD_STOP
    reads = polls(run.model, stop) + final_reads(refuse_at - 0.1e-6) + final_reads(stop)
    _, bands = band_choices(fit.band_mid_hz, 24 * F_REF)
    result = run(fit, bands, name=case.name, n=24, stop=stop, reads=reads, ctrl_value=ENABLE_ONLY,
                 writes=[(refuse_at, DIVIDE, 40), (change_at, DIVIDE, 32)])
    reads = result.reads
    check_tap_a(case, result)
    check_cold_start(case, result, fit.band_mid_hz, 24, ENABLE_AT, refuse_at - 0.1e-6)

    # Refused write: n_error once, lock held, nothing restarted
    after = reads_of(reads, STATUS, refuse_at, change_at)
    case.expect(len(after) >= 2 and status_bit(after[0][1], "n_error") == 1, "write of 40 sets n_error")
    case.expect(len(after) >= 2 and status_bit(after[1][1], "n_error") == 0, "n_error clears on read")
    case.expect(bool(after) and all(status_bit(data, "locked") and not status_bit(data, "busy")
                                    for _, data in after),
                "locked holds and busy stays low after the refused write")
    moved = [signal for signal in ("en", "cal", "loop_en", "band", "pump", "p", "s")
             if changes(result.outputs, signal, refuse_at, change_at)]
    case.expect(not moved, f"no output moves after the refused write ({', '.join(moved) or 'none moved'})")

    # Accepted change: restart and relock at 32
    case.expect(status_seen(reads, "busy", change_at, change_at + 1e-6) is not None,
                "write of 32 restarts the sequence")
    case.expect(result.value("p", stop) == 16 and result.value("s", stop) == 0, "divider set to 32")
    check_cold_start(case, result, fit.band_mid_hz, 32, change_at, stop)
    return case


def case_divide_tap_b(run, fit):
    """A write of N = 32 during the tap B count of a start at 16 restarts the calibration.

    The start at 16 never reaches close, so dc and pump must still hold their
    reset values after the write, and the dc read after the new lock must match
    the fb rate of the new tap spans.
    """
    case = Case("divide_tap_b")
    old, new = 16, 32
    write_at = ENABLE_AT + TAP_B_COUNT_AT
    stop = write_at + COLD_STOP
    held_at = write_at + 1e-6
    reads = (polls(run.model, stop) + [(held_at, GAIN_REGISTER), (held_at + 0.1e-6, PUMP)]
             + final_reads(stop))
    _, bands = band_choices(fit.band_mid_hz, old * F_REF)
    result = run(fit, bands, name=case.name, n=old, stop=stop, reads=reads, ctrl_value=ENABLE_ONLY,
                 writes=[(write_at, DIVIDE, new)])
    reads = result.reads
    outputs = result.outputs
    check_tap_a(case, result)

    # Check that the write lands in the tap B count
    rise = max((time for time, value in changes(outputs, "t1", 0.0, write_at) if value == 1), default=None)
    into = (write_at - rise) / T_REF if rise is not None else math.nan
    case.expect(result.value("t1", write_at) == 1 and 12 <= into <= 8 + TAP_CYCLES,
                f"write of {new} lands {into:.0f} cycles after tap B was selected at N = {old}")

    # Check that the interrupted calibration is dropped
    soon = write_at + 6 * T_REF
    case.expect(result.value("t1", soon) == 0 and result.value("band", soon) == 0 and result.value("cal", soon) == 1,
                "tap B, band and calibration return to power-up within 6 cycles of the write")
    case.expect(signed_byte(last_read(reads, GAIN_REGISTER, held_at + 0.5e-6)) == 0
                and last_read(reads, PUMP, held_at + 0.5e-6) == 16,
                "dc and pump keep their reset values after the write")

    # Check that search, both taps and close run again
    searched = [value for _, value in changes(outputs, "band", soon, stop)]
    taps_a = high_spans(outputs, "t0", write_at, stop)
    taps_b = high_spans(outputs, "t1", write_at, stop)
    closes = [time for time, value in changes(outputs, "loop_en", 0.0, stop) if value == 1]
    case.expect(searched[:1] == [8], f"band search starts again at band 8 (bands {searched[:6]})")
    ran = (len(taps_a) == 1 and len(taps_b) == 1 and taps_a[0][1] <= taps_b[0][0] and len(closes) == 1
           and closes[0] > taps_b[0][1])
    case.expect(ran, f"one tap A and one tap B after the write, then one close "
                     f"({len(taps_a)} tap A, {len(taps_b)} tap B, {len(closes)} closes)")
    if closes:
        busy = reads_of(reads, STATUS, soon, closes[0])
        case.expect(bool(busy) and all(status_bit(data, "busy") and not status_bit(data, "locked")
                                       for _, data in busy),
                    "busy and not locked from the write to the close")

    # Check the new calibration's read-back
    check_cold_start(case, result, fit.band_mid_hz, new, write_at, stop)
    case.expect(result.value("p", stop) == new // 2 and result.value("s", stop) == new % 2, f"divider set to {new}")
    if ran:
        dc = signed_byte(last_read(reads, GAIN_REGISTER, stop))
        counts = [tap_count(result.fb_edges, span) for span in (taps_a[0], taps_b[0])]
        earlier = [tap_count(result.fb_edges, span) for span in high_spans(outputs, "t0", 0.0, write_at)]
        case.expect(abs(dc - (counts[1] - counts[0])) <= 2,
                    f"dc {dc} from the new taps' fb rate {counts[1] - counts[0]:.1f} "
                    f"(counts {counts[0]:.1f} and {counts[1]:.1f} at N = {new}, "
                    f"tap A at N = {old} {' '.join(f'{count:.1f}' for count in earlier) or 'not seen'})")
    return case


def check_bypass_restart(case, result, band_hz, level, start, stop):
    """Check that a change of reg_bypass at start restarts the sequence from power-up and locks again by stop."""
    outputs, reads = result.outputs, result.reads
    soon = start + 6 * T_REF
    turned = [value for _, value in changes(outputs, "reg_bypass", start, soon)]
    case.expect(turned == [level], f"reg_bypass follows the write to {level} ({turned or 'no change'})")
    levels = {signal: result.value(signal, soon) for signal in ("cal", "loop_en", "band", "t0", "t1")}
    case.expect(levels == {"cal": 1, "loop_en": 0, "band": 0, "t0": 0, "t1": 0},
                f"sequence back at power-up within 6 cycles of the change to {level} ({levels})")

    closes = [time for time, value in changes(outputs, "loop_en", soon, stop) if value == 1]
    if case.expect(len(closes) == 1, f"one close after the change to {level} ({len(closes)} closes)"):
        busy = reads_of(reads, STATUS, soon, closes[0])
        case.expect(bool(busy) and all(status_bit(data, "busy") and not status_bit(data, "locked")
                                       for _, data in busy),
                    f"busy and not locked from the change to {level} to the close")
    check_cold_start(case, result, band_hz, result.case.n, start, stop)
    case.expect(result.value("reg_bypass", stop) == level, f"reg_bypass still {level} at the end")


def case_reg_bypass(run, fit):
    """reg_bypass set and cleared in lock restarts the sequence each time, and a write that keeps it does not.

    The model's ring does not follow reg_bypass yet, so each relock is judged
    against the band table of the first lock.
    """
    case = Case("reg_bypass")
    n = 32
    same_at = COLD_STOP - 0.5e-6
    set_at = same_at + 1.5e-6
    clear_at = set_at + COLD_STOP
    stop = clear_at + COLD_STOP
    reads = (polls(run.model, stop) + [(set_at + 0.5e-6, CTRL)] + final_reads(same_at - 0.1e-6)
             + final_reads(clear_at - 0.1e-6) + final_reads(stop))
    _, bands = band_choices(fit.band_mid_hz, n * F_REF)
    result = run(fit, bands, name=case.name, n=n, stop=stop, reads=reads, ctrl_value=ENABLE_ONLY,
                 writes=[(same_at, CTRL, ENABLE_ONLY), (set_at, CTRL, ENABLE_ONLY | REG_BYPASS),
                         (clear_at, CTRL, ENABLE_ONLY)])
    reads, outputs = result.reads, result.outputs
    check_tap_a(case, result)
    check_cold_start(case, result, fit.band_mid_hz, n, ENABLE_AT, same_at - 0.1e-6)
    case.expect(result.value("reg_bypass", ENABLE_AT) == 0
                and all(value == 0 for _, value in changes(outputs, "reg_bypass", ENABLE_AT, set_at)),
                "reg_bypass low from reset until it is written")

    # Check that a write of the ctrl value in use changes nothing
    moved = [signal for signal in ("en", "cal", "loop_en", "reg_bypass", "t0", "t1", "band", "pump")
             if changes(outputs, signal, same_at, set_at)]
    case.expect(not moved,
                f"no output moves after the write of the ctrl value in use ({', '.join(moved) or 'none moved'})")
    held = reads_of(reads, STATUS, same_at, set_at)
    case.expect(bool(held) and all(status_bit(data, "locked") and not status_bit(data, "busy") for _, data in held),
                "locked holds and busy stays low after that write")

    # Check both changes of the bit
    check_bypass_restart(case, result, fit.band_mid_hz, 1, set_at, clear_at - 0.1e-6)
    value = last_read(reads, CTRL, clear_at)
    case.expect(value == ENABLE_ONLY | REG_BYPASS, f"ctrl reads back 0x{value:02x} with reg_bypass set")
    check_bypass_restart(case, result, fit.band_mid_hz, 0, clear_at, stop)
    return case


def case_cal_fail(run, fit):
    case = Case("cal_fail")
    stop = 19e-6
    result = run(fit, name=case.name, n=32, stop=stop, gain_scale=0.02,
                 reads=polls(run.model, stop) + final_reads(stop))
    reads = result.reads
    case.expect(status_seen(reads, "cal_fail") is not None, "cal_fail set")
    dc = signed_byte(last_read(reads, GAIN_REGISTER, stop))
    code = last_read(reads, PUMP, stop)
    case.expect(dc < LEAST_DIFFERENCE, f"dc {dc} under {LEAST_DIFFERENCE}")
    case.expect(code == 31, f"pump code {code} clamped to 31")
    case.expect(result.value("loop_en", stop) == 1 and result.value("cal", stop) == 0,
                "loop closes after the failed calibration")
    return case


def check_band_fail(case, result, scale, band, stop):
    """Check that a start ends in band_fail after both tap counts, stopped with the pump off in an end band."""
    check_tap_a(case, result)
    reads = result.reads
    failed = status_seen(reads, "band_fail")
    case.expect(failed is not None, f"band_fail set with the ring at {scale:.3f} of its speed")
    tap_b_ends = [time for time, value in changes(result.outputs, "t1", 0.0, stop) if value == 0]
    case.expect(failed is not None and bool(tap_b_ends) and failed > tap_b_ends[0],
                "band_fail decided after the tap counts")
    if failed is not None:
        case.expect(not any(status_bit(data, "busy") for _, data in reads_of(reads, STATUS, failed)),
                    "busy low once band_fail is set")
        case.expect(not any(changes(result.outputs, signal, failed, stop) for signal in ("band", "t0", "t1")),
                    "sequence stopped")
    case.expect(result.value("loop_en", stop) == 0, "pump off")
    case.expect(last_read(reads, BAND, stop) == band, f"band {band} kept")


def case_band_fail(run, fit):
    case = Case("band_fail")
    stop = BAND_FAIL_STOP
    scale = 0.7 * 32 * F_REF / max(fit.band_mid_hz)
    result = run(fit, {0}, name=case.name, n=32, stop=stop, ring_scale=scale,
                 reads=polls(run.model, stop) + final_reads(stop))
    check_band_fail(case, result, scale, 0, stop)
    return case


def case_band_fail_fast(run, fit):
    """Band 15 still too fast at tap A for N = 16 ends in band_fail."""
    case = Case("band_fail_fast")
    n = 16
    stop = BAND_FAIL_STOP
    target = n * F_REF
    scale = FAST_AT_TAP_A * target / fit.frequency(15, fit.tap_a)
    counts = [TAP_CYCLES * fit.frequency(15, control, scale) / target for control in (fit.tap_a, fit.tap_b)]
    print(f"logic: {case.name}: ring at {scale:.3f} of its speed, "
          f"band 15 counts {counts[0]:.1f} at tap A and {counts[1]:.1f} at tap B", file=sys.stderr, flush=True)
    result = run(fit, {15}, name=case.name, n=n, stop=stop, ring_scale=scale,
                 reads=polls(run.model, stop) + final_reads(stop))
    check_band_fail(case, result, scale, 15, stop)
    case.expect(not any(value == 1 for _, value in changes(result.outputs, "loop_en", 0.0, stop)),
                "loop never closed")
    return case


def reach_gain(fit, band, scale, target, fraction):
    """Return the gain_scale at which a band reaches target at fraction of the way from the mid tap to tap B."""
    control = fit.tap_mid + fraction * (fit.tap_b - fit.tap_mid)
    low, high = 0.5, 4.0
    if not fit.frequency(band, control, scale, low) < target < fit.frequency(band, control, scale, high):
        raise ValueError(f"no gain_scale within {low} to {high} reaches {target / 1e9:.3f} GHz at {control:.3f} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if fit.frequency(band, control, scale, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def case_band0_reach(run, fit):
    """Band 0 a quarter slow at the mid tap, in reach between the taps, as at ss and -40 C, locks.

    At tt the model's band 0 gains only about 20 % from the mid tap to tap B, so the
    ring is also made steeper, reaching the target at 0.8 of the way to tap B as the
    schematic does at the slow and cold crossing.
    """
    case = Case("band0_reach")
    n = 32
    stop = COLD_STOP
    target = n * F_REF
    scale = 0.75 * target / fit.band_mid_hz[0]
    gain = reach_gain(fit, 0, scale, target, 0.8)
    counts = [128 * fit.frequency(0, control, scale, gain) / target for control in (fit.tap_a, fit.tap_b)]
    print(f"logic: {case.name}: ring at {scale:.3f} of its speed, gain_scale {gain:.3f}, "
          f"band 0 counts {counts[0]:.1f} at tap A and {counts[1]:.1f} at tap B", file=sys.stderr, flush=True)
    band_hz = [frequency * scale for frequency in fit.band_mid_hz]
    _, bands = band_choices(band_hz, target)
    result = run(fit, bands & {0}, name=case.name, n=n, stop=stop, ring_scale=scale, gain_scale=gain,
                 reads=polls(run.model, stop) + final_reads(stop))
    check_tap_a(case, result)
    check_cold_start(case, result, band_hz, n, ENABLE_AT, stop)
    case.expect(last_read(result.reads, BAND, stop) == 0, "band 0 kept")
    return case


def case_slip(run, fit):
    """A loop that slips a cycle every 74 reference cycles is never called locked."""
    case = Case("slip")
    n = 32
    stop = COLD_STOP + 0.5e-6
    target = n * F_REF
    best, _ = band_choices(fit.band_mid_hz, target)
    scale = target / fit.band_mid_hz[best]
    _, bands = band_choices([frequency * scale for frequency in fit.band_mid_hz], target)
    result = run(fit, bands, name=case.name, n=n, stop=stop, ring_scale=scale, offset_hz=target / 74,
                 pump_enabled=False, ctrl_value=ENABLE_ONLY, reads=polls(run.model, stop))
    reads = result.reads
    check_tap_a(case, result)
    closes = [time for time, value in changes(result.outputs, "loop_en", 0.0, stop) if value == 1]
    if case.expect(bool(closes), "loop closed"):
        interval = slip_interval(result.ref_edges, result.fb_edges, closes[0] + 4 * T_REF, stop)
        case.expect(70 <= interval <= 78, f"fb gains a cycle every {interval:.1f} reference cycles")
    case.expect(status_seen(reads, "locked") is None, "never locked")
    case.expect(status_seen(reads, "lock_lost") is None, "no lock_lost, so no lock between polls")
    case.expect(status_seen(reads, "lock_timeout") is not None, "lock_timeout set")
    return case


def case_never_locks(run, fit):
    """A loop with its pump off times out and restarts under auto_restart."""
    case = Case("never_locks")
    stop = COLD_STOP + 1.5e-6
    result = run(fit, name=case.name, n=32, stop=stop, pump_enabled=False, ctrl_value=AUTO_RESTART,
                 reads=polls(run.model, stop))
    reads = result.reads
    timed_out = status_seen(reads, "lock_timeout")
    case.expect(timed_out is not None, "lock_timeout set")
    case.expect(status_seen(reads, "locked") is None, "never locked")
    closes = [time for time, value in changes(result.outputs, "loop_en", 0.0, stop) if value == 1]
    if timed_out is not None and case.expect(bool(closes), "loop closed"):
        cycles = (timed_out - closes[0]) / T_REF
        case.expect(256 <= cycles <= 256 + (POLL + 8 * T_REF) / T_REF,
                    f"lock_timeout seen {cycles:.0f} cycles after close")
        restarts = [time for time, value in changes(result.outputs, "cal", closes[0], stop) if value == 1]
        case.expect(bool(restarts), "auto_restart starts the sequence again")
        case.expect(status_seen(reads, "busy", timed_out, stop) is not None, "busy again after the restart")
    return case


def case_phase_jump(run, fit):
    """Reference phase jumps: lock holds through a quarter cycle, and five cycles set lock_lost.

    A jump of under a cycle is caught only if the phase error is still beyond half a
    cycle at a falling reference edge after the stretched low half, which depends on
    how fast the loop pulls it in. Five cycles can only be absorbed by slipping cycles,
    which the count sum sees.
    """
    case = Case("phase_jump")
    small_at = LOCKED_BY - 1.5e-6
    large_at = small_at + 1.0e-6
    stop = large_at + 6e-6
    _, bands = band_choices(fit.band_mid_hz, 32 * F_REF)
    result = run(fit, bands, name=case.name, n=32, stop=stop, ctrl_value=ENABLE_ONLY,
                 ref_jumps=[(small_at, 0.25 * T_REF), (large_at, 5.0 * T_REF)], reads=polls(run.model, stop))
    reads = result.reads
    check_tap_a(case, result)
    case.expect(status_seen(reads, "locked", 0.0, small_at) is not None, "locked before the jumps")
    case.expect(status_seen(reads, "lock_lost", 0.0, large_at) is None,
                "no lock_lost before the jumps or through the quarter-cycle jump")
    held = reads_of(reads, STATUS, small_at, large_at)
    case.expect(bool(held) and all(status_bit(data, "locked") for _, data in held),
                "locked held through the quarter-cycle jump")
    lost = status_seen(reads, "lock_lost", large_at, stop)
    case.expect(lost is not None and lost < large_at + 2e-6, "lock_lost within 2 us of the 5-cycle jump")
    if lost is not None:
        case.expect(status_seen(reads, "locked", lost, stop) is not None, "locks again")
    return case


def case_reset_enable(run, fit):
    """Enable dropped and reset asserted during the band search; each start is clean."""
    case = Case("reset_enable")
    drop_at, again_at = 3.0e-6, 3.6e-6
    reset_from, reset_to = 6.0e-6, 6.2e-6
    restart_at = 6.6e-6
    stop = restart_at + COLD_STOP
    _, bands = band_choices(fit.band_mid_hz, 32 * F_REF)
    result = run(fit, bands, name=case.name, n=None, stop=stop, ctrl_value=AUTO_RESTART,
                 resets=[(0.02e-6, 0.1e-6), (reset_from, reset_to)],
                 writes=[(drop_at, CTRL, 0), (again_at, CTRL, AUTO_RESTART), (restart_at, CTRL, AUTO_RESTART)],
                 reads=polls(run.model, stop) + final_reads(stop))
    check_tap_a(case, result)
    off = ("en", "cal", "loop_en", "bias_bypass", "t0", "t1")
    case.expect(result.value("band", drop_at) not in (None, 0), "enable dropped during the band search")
    case.expect(all(result.value(signal, drop_at + 4 * T_REF) == 0 for signal in off),
                "enable dropped turns the core off")
    case.expect(result.value("en", again_at + 4 * T_REF) == 1, "enable starts it again")
    case.expect(all(result.value(signal, reset_from + 2 * T_REF) == 0 for signal in off),
                "reset turns the core off")
    case.expect(result.value("band", reset_from + 2 * T_REF) == 0 and result.value("pump", reset_from + 2 * T_REF) == 16,
                "reset returns band and pump to their reset values")
    case.expect(result.value("en", restart_at - T_REF) == 0, "core stays off until enabled")
    check_cold_start(case, result, fit.band_mid_hz, 32, restart_at, stop)
    return case


def case_bias_bypass(run, base):
    """At ff and N = 16 the search needs the ring's bias filter bypassed until the first count.

    Only the ladder, the ring's band table and its bias copy are fitted at ff, because
    the checks read the band that the search keeps and band_fail. The other blocks and
    the ring's ctrl shapes keep their values from the typical corner, so the counts at
    taps A and B are approximate.
    """
    case = Case("bias_bypass_ff")
    n = 16
    stop = SEARCH_STOP
    with subfolder("fit-ff"):
        print("logic: fitting the ladder and the ring's band table at ff", file=sys.stderr, flush=True)
        fit = run.model.fit_blocks(corner="ff", base=base, shapes=False)
    reads = polls(run.model, stop) + final_reads(stop)
    held_reads = polls(run.model, BAND_FAIL_STOP) + final_reads(BAND_FAIL_STOP)
    best, allowed = band_choices(fit.band_mid_hz, n * F_REF)
    held = run(fit, allowed, name="bias_held_ff", n=n, stop=BAND_FAIL_STOP, reads=held_reads)
    check_tap_a(case, held)
    early = run(fit, name="bias_early_ff", n=n, stop=stop, reads=reads, bias_bypass="low")
    held_band = last_read(held.reads, BAND, BAND_FAIL_STOP)
    early_band = last_read(early.reads, BAND, stop)
    early_fail = status_seen(early.reads, "band_fail") is not None
    case.expect(held_band in allowed and status_seen(held.reads, "band_fail") is None,
                f"bypass held by the controller: band {held_band}, nearest in the ff table {best}")
    case.expect(early_fail or early_band not in allowed,
                f"bypass released at enable: band {early_band}{', band_fail' if early_fail else ''}"
                " (the hazard shows in the model)")
    return case


# Run the ff case first, so that a fit that fails at ff stops the bench before the long cases
CASES = ("bias_bypass_ff", "cold16", "cold17", "cold32", "divide", "divide_tap_b", "reg_bypass", "cal_fail",
         "band_fail", "band_fail_fast", "band0_reach", "slip", "never_locks", "phase_jump", "reset_enable")


def model_cases(names):
    """Fit the model at the corner and run the cases around it."""
    from umbrack import model

    print("logic: fitting the loop model", file=sys.stderr, flush=True)
    fit = model.fit_blocks()
    table = " ".join(f"{frequency / 1e9:.3f}" for frequency in fit.band_mid_hz)
    print(f"logic: model band table at the mid tap (GHz): {table}", file=sys.stderr, flush=True)
    run = Runner(model)

    cases = {
        "cold16": lambda: case_cold(run, fit, 16),
        "cold17": lambda: case_cold(run, fit, 17),
        "cold32": lambda: case_cold(run, fit, 32),
        "divide": lambda: case_divide(run, fit),
        "divide_tap_b": lambda: case_divide_tap_b(run, fit),
        "reg_bypass": lambda: case_reg_bypass(run, fit),
        "cal_fail": lambda: case_cal_fail(run, fit),
        "band_fail": lambda: case_band_fail(run, fit),
        "band_fail_fast": lambda: case_band_fail_fast(run, fit),
        "band0_reach": lambda: case_band0_reach(run, fit),
        "slip": lambda: case_slip(run, fit),
        "never_locks": lambda: case_never_locks(run, fit),
        "phase_jump": lambda: case_phase_jump(run, fit),
        "reset_enable": lambda: case_reset_enable(run, fit),
        "bias_bypass_ff": lambda: case_bias_bypass(run, fit),
    }
    done = []
    for name in names:
        print(f"logic: case {name}", file=sys.stderr, flush=True)
        try:
            done.append(cases[name]())
        except ValueError as error:
            # A run that lacks what its checks read is a failed check, never a pass
            case = Case(name)
            case.expect(False, f"could not be judged: {error}")
            done.append(case)
    return done


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m umbrack.bench logic")
    parser.add_argument("--cases", nargs="*", default=list(CASES), choices=CASES, help="model cases to run")
    parser.add_argument("--reset-only", action="store_true", help="run only the Icarus reset test")
    args = parser.parse_args(argv)
    folder = spice.work_dir()

    # Reset test in Icarus
    unknown = reset_test(folder)
    print(f"unknown_outputs = {unknown}", flush=True)
    if args.reset_only:
        return 0

    # Cases around the model
    cases = model_cases(args.cases)
    failures = sum(case.failures for case in cases)
    for case in cases:
        print(f"logic: {case.name}: {case.failures} of {case.checks} checks failed", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0
