"""Corrector bench measurement tests."""

import shutil

import numpy as np
import pytest

from umbrack.benches import dcc

VDD = 1.8
PERIOD = 1e-9


def clock(duties, period=PERIOD, points=50, edge=50e-12, start=0.0):
    """Return a sampled clock with linear edges, one cycle for each duty cycle in percent."""
    corners_t, corners_v = [start], [0.0]
    for number, duty in enumerate(duties):
        rise = start + number * period + edge
        fall = rise + duty / 100 * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    stop = start + len(duties) * period
    corners_t.append(stop)
    corners_v.append(0.0)
    t = np.linspace(start, stop, len(duties) * points + 1)
    return t, np.interp(t, corners_t, corners_v)


def write_record(path, t, *vectors):
    """Write vectors as ngspice's wrdata does, a time column before each."""
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns))


def test_cycle_duty_of_known_clock():
    t, v = clock([30.0] * 10)
    starts, duties = dcc.cycle_duty(t, v, VDD / 2)
    assert len(duties) == 9
    assert duties == pytest.approx(30.0, abs=0.01)
    assert starts[1] - starts[0] == pytest.approx(PERIOD, rel=1e-6)

    # Inverted clock reads the other phase
    _, inverted = dcc.cycle_duty(t, VDD - v, VDD / 2)
    assert inverted == pytest.approx(70.0, abs=0.01)


def test_settled_output_judged_by_its_mean():
    t, v = clock([40.0] * 300)
    duty, error, settle, drift = dcc.output_duty(t, v, VDD / 2, 200 * PERIOD)
    assert duty == pytest.approx(40.0, abs=0.01)
    assert error == pytest.approx(10.0, abs=0.01)
    assert settle < 2 * PERIOD
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_drifting_output_judged_by_its_worst_cycle():
    # The window mean is 50 %, but the duty cycle runs from 51.5 to 48.5 % through it
    duties = [51.5] * 200 + list(np.linspace(51.5, 48.5, 100))
    t, v = clock(duties)
    duty, error, settle, drift = dcc.output_duty(t, v, VDD / 2, 200 * PERIOD)
    assert duty == pytest.approx(50.0, abs=0.05)
    assert drift == pytest.approx(-1.5, abs=0.05)
    assert error == pytest.approx(1.5, abs=0.05)


def test_late_settling_output_judged_by_its_worst_cycle():
    # A step inside the window keeps every cycle after it out of the band around the window mean
    duties = [45.0] * 220 + [50.2] * 80
    t, v = clock(duties)
    _, error, settle, _ = dcc.output_duty(t, v, VDD / 2, 200 * PERIOD)
    assert settle > 290 * PERIOD
    assert error == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("level, expected", [(VDD, 100.0), (0.0, 0.0)])
def test_stopped_output_judged_by_its_level(level, expected):
    t = np.linspace(0, 300 * PERIOD, 15001)
    duty, error, _, _ = dcc.output_duty(t, np.full_like(t, level), VDD / 2, 200 * PERIOD)
    assert duty == expected
    assert error == 50.0


def test_input_wave_holds_its_duty_cycle():
    points = dcc.input_wave(VDD, 1e9, 0.40, 30e-9)
    t, v = np.array([[float(field) for field in point.split()] for point in points]).T
    assert len(points) == 4 * 30
    starts, duties = dcc.cycle_duty(t, v, VDD / 2)
    assert duties == pytest.approx(40.0, abs=1e-6)
    assert np.diff(starts) == pytest.approx(1e-9, rel=1e-6)


def test_deck_presets_the_loop():
    text = dcc.deck(VDD, 0.5e9, 0.60, 0.8123, 100e-9, "record.dat", "")
    assert ".ic v(xdcc.vctl)=0.8123 v(xdcc.fp)=0.9 v(xdcc.fn)=0.9" in text
    assert "tran 4.0000e-11 1.000000e-07" in text
    assert "i(vdd)" in text
    assert "i(vdd)" not in dcc.deck(VDD, 0.5e9, 0.60, 0.8123, 100e-9, "record.dat", "4")
    assert ".ic" not in dcc.deck(VDD, 0.5e9, 0.60, None, 100e-9, "record.dat", "")


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(dcc, "CASES", ((1e9, 0.4, 0.9, 300e-9), (1e9, 0.6, 0.8, 300e-9)))
    monkeypatch.setattr(dcc, "WINDOW", 100e-9)
    return 300e-9


def segment_record(duty, vctl=0.9):
    t, clk_p = clock([duty] * 300)
    _, clk_n = clock([100.0 - duty] * 300)
    return t, clk_p, clk_n, np.full_like(t, vctl)


@pytest.mark.parametrize("level, expected", [(1.03, 0.035), (0.95, -0.045)])
def test_preset_offset_reads_the_window(tmp_path, short_runs, level, expected):
    t, clk_p, clk_n, _ = segment_record(50.0)
    vctl = np.where(t < 200e-9, 1.8, level)
    write_record(tmp_path / "run.dat", t, clk_p, clk_n, vctl)
    assert dcc.preset_offset(tmp_path / "run.dat", 3, 300e-9, 0.995) == pytest.approx(expected, abs=1e-3)


def test_preset_offset_fails_on_a_garbled_record(tmp_path, short_runs, cases):
    shutil.copy(cases / "garbled.txt", tmp_path / "run.dat")
    with pytest.raises(ValueError):
        dcc.preset_offset(tmp_path / "run.dat", 3, 300e-9, 0.995)


@pytest.mark.parametrize("first, second", [(51.0, 50.2), (50.2, 51.0)])
def test_report_takes_the_worst_case(tmp_path, short_runs, capsys, first, second):
    for number, duty in enumerate((first, second)):
        write_record(tmp_path / f"dcc_run{number}.dat", *segment_record(duty))
    assert dcc.report(tmp_path, VDD, sample="3") == 0
    printed = capsys.readouterr().out
    assert "duty_error_pct = 1.000" in printed
    assert "power_mw" not in printed


def test_report_fails_on_a_garbled_record(tmp_path, short_runs, cases):
    shutil.copy(cases / "garbled.txt", tmp_path / "dcc_run0.dat")
    with pytest.raises(ValueError, match="garbled"):
        dcc.report(tmp_path, VDD, sample="1")


def test_report_fails_on_a_missing_record(tmp_path, short_runs):
    with pytest.raises(FileNotFoundError):
        dcc.report(tmp_path, VDD, sample="1")


def test_report_fails_on_a_short_record(tmp_path, short_runs):
    t, clk_p, clk_n, vctl = segment_record(50.0)
    keep = t < 200e-9
    write_record(tmp_path / "dcc_run0.dat", t[keep], clk_p[keep], clk_n[keep], vctl[keep])
    with pytest.raises(ValueError, match="ends at"):
        dcc.report(tmp_path, VDD, sample="1")


def test_report_fails_on_a_missing_vector(tmp_path, short_runs):
    t, clk_p, clk_n, _ = segment_record(50.0)
    write_record(tmp_path / "dcc_run0.dat", t, clk_p, clk_n)
    with pytest.raises(ValueError, match="2 vectors"):
        dcc.report(tmp_path, VDD, sample="1")


@pytest.mark.parametrize("duty_p, duty_n", [(50.4, 51.2), (51.2, 50.4)])
def test_judge_run_takes_the_worse_output(duty_p, duty_n):
    t, clk_p = clock([duty_p] * 300)
    _, clk_n = clock([duty_n] * 300)
    results = dcc.judge_run((t, clk_p, clk_n, np.full_like(t, 0.9)), ((1e9, 0.4, 300e-9),), VDD)
    assert len(results) == 1
    assert results[0]["settled"]
    assert results[0]["error"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_report_takes_the_larger_supply_current(tmp_path, short_runs, capsys, first, second):
    for number, current in enumerate((first, second)):
        t, clk_p, clk_n, vctl = segment_record(50.5)
        write_record(tmp_path / f"dcc_run{number}.dat", t, clk_p, clk_n, vctl, np.full_like(t, -current))
    assert dcc.report(tmp_path, VDD) == 0
    printed = capsys.readouterr().out
    assert "duty_error_pct = 0.500" in printed
    assert "power_mw = 3.600" in printed


@pytest.mark.xfail(reason="listed miss: a 50 ps edge sampled every 20 ps reads 33.3 ps, because "
                   "the samples cut its corners", strict=False)
def test_edge_time_of_coarsely_sampled_clock():
    t, v = clock([50.0] * 20)
    rise, fall = dcc.edge_time(t, v, VDD)
    assert rise == pytest.approx(30e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_time_of_finely_sampled_clock():
    # A linear 50 ps edge takes 30 ps from 20 to 80 %
    t, v = clock([50.0] * 20, points=2000)
    rise, fall = dcc.edge_time(t, v, VDD)
    assert rise == pytest.approx(30e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)


@pytest.mark.parametrize("sample", ["", "2"])
@pytest.mark.parametrize("toggles, runs", [(True, 5), (False, 4)])
def test_main_runs_an_unsettled_case_again_unless_stopped(tmp_path, monkeypatch, toggles, runs, sample):
    calls, reported = [], {}

    def run_case(folder, number, vdd, frequency, duty, preset, length, sample):
        calls.append((number, length, preset))
        settled = not (number == 2 and len(calls) == 3)
        return dict(settled=settled, toggles=toggles or settled, settle=0.0, drift=0.0)

    def report(folder, vdd, sample, lengths):
        reported["lengths"] = lengths
        return 0

    monkeypatch.setenv("UMBRACK_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", sample)
    monkeypatch.setattr(dcc, "run_case", run_case)
    monkeypatch.setattr(dcc, "report", report)
    monkeypatch.setattr(dcc, "preset_offset", lambda *args: 0.02)
    assert dcc.main([]) == 0
    assert len(calls) == runs
    lengths = [case[3] for case in dcc.CASES]
    if not sample:
        lengths[0] = dcc.STARTUP_LENGTH
    if toggles:
        lengths[2] += dcc.RETRY
        assert calls[3][:2] == (2, pytest.approx(lengths[2]))
    assert reported["lengths"] == pytest.approx(lengths)

    # A corner run starts its first case from the operating point and a sample from the tt
    # balance, and the other cases start from their tt balance plus the first case's offset
    presets = {number: preset for number, _, preset in calls}
    assert presets[0] == (pytest.approx(dcc.CASES[0][2]) if sample else None)
    assert presets[3] == pytest.approx(dcc.CASES[3][2] + 0.02)


@pytest.fixture
def fake_runs(tmp_path, monkeypatch, short_runs):
    """Answer spice.run with records from a list of (clk_p, clk_n) duty cycles, one a run."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("UMBRACK_DIR", str(tmp_path))
    monkeypatch.setenv("UMBRACK_CORNER", "tt")
    monkeypatch.setattr(dcc, "STARTUP_LENGTH", 300e-9)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setattr(dcc.spice, "header", lambda: tmp_path / "header.spice")
    answers, decks = [], []

    def run(name, body, cells):
        decks.append(body)
        duty_p, duty_n = answers.pop(0)
        if duty_p is None:
            return {}, ""
        if isinstance(duty_p, str):
            (tmp_path / f"{name}.log").write_text(duty_n)
            raise dcc.spice.SimulationError(f"ngspice failed on {name}")
        cycles = round(float(body.split("tran ", 1)[1].split()[1]) / PERIOD)
        t, clk_p = clock(duty_p if isinstance(duty_p, list) else [duty_p] * cycles)
        _, clk_n = clock([duty_n] * cycles)
        record = body.split("wrdata ", 1)[1].split()[0]
        write_record(tmp_path / record, t, clk_p, clk_n, np.full_like(t, 0.9))
        return {}, ""

    monkeypatch.setattr(dcc.spice, "run", run)
    return answers, decks


@pytest.mark.parametrize("duty_p, duty_n", [(51.0, 50.4), (50.4, 51.0), (48.5, 50.2)])
def test_duty_error_at_takes_the_worse_output(fake_runs, duty_p, duty_n):
    answers, decks = fake_runs
    answers.append((duty_p, duty_n))
    expected = max(abs(duty_p - 50.0), abs(duty_n - 50.0))
    assert dcc.duty_error_at(1e9) == pytest.approx(expected, abs=0.01)
    assert len(decks) == 1
    assert f".ic v(xdcc.vctl)={dcc.CASES[0][2]:.4f}" in decks[0]
    assert "tran 2.0000e-11 3.000000e-07" in decks[0]


def test_duty_error_at_other_frequency_starts_from_the_operating_point(fake_runs):
    answers, decks = fake_runs
    answers.append((50.6, 50.3))
    assert dcc.duty_error_at(0.8e9) == pytest.approx(0.6, abs=0.01)
    assert ".ic" not in decks[0]


def test_duty_error_at_runs_a_moving_loop_again(fake_runs):
    answers, decks = fake_runs
    answers += [([51.5] * 200 + list(np.linspace(51.5, 48.5, 100)), 50.0), (50.8, 50.2)]
    assert dcc.duty_error_at(1e9) == pytest.approx(0.8, abs=0.01)
    assert len(decks) == 2


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan")])
def test_duty_error_at_refuses_a_bad_frequency(fake_runs, frequency):
    with pytest.raises(ValueError):
        dcc.duty_error_at(frequency)


def test_duty_error_at_fails_without_a_record(fake_runs):
    answers, _ = fake_runs
    answers.append((None, None))
    with pytest.raises(dcc.spice.SimulationError, match="no record"):
        dcc.duty_error_at(1e9)


def test_duty_error_at_fails_on_a_garbled_record(fake_runs, tmp_path, cases, monkeypatch):
    answers, _ = fake_runs
    monkeypatch.setattr(dcc.spice, "run", lambda name, body, cells: shutil.copy(cases / "garbled.txt", tmp_path / f"{name}.dat"))
    with pytest.raises(dcc.spice.SimulationError):
        dcc.duty_error_at(1e9)


def test_duty_error_at_passes_a_failed_run_on(fake_runs, monkeypatch):
    def run(name, body, cells):
        raise dcc.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(dcc.spice, "run", run)
    with pytest.raises(dcc.spice.SimulationError, match="ngspice failed"):
        dcc.duty_error_at(1e9)


def test_duty_error_at_fails_without_a_header(fake_runs, tmp_path):
    (tmp_path / "header.spice").unlink()
    with pytest.raises(dcc.spice.SimulationError, match="header"):
        dcc.duty_error_at(1e9)


def test_stalled_deck_runs_again_with_gear(fake_runs):
    answers, decks = fake_runs
    answers += [("stall", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n"), (50.7, 50.2)]
    assert dcc.duty_error_at(1e9) == pytest.approx(0.7, abs=0.01)
    assert len(decks) == 2
    assert ".option method=trap" in decks[0]
    assert ".option method=gear" in decks[1] and "method=trap" not in decks[1]


def test_failed_deck_without_a_stall_is_not_run_again(fake_runs):
    answers, decks = fake_runs
    answers += [("crash", "Error: no such vector v(xdcc.vctl)\n"), (50.7, 50.2)]
    with pytest.raises(dcc.spice.SimulationError):
        dcc.duty_error_at(1e9)
    assert len(decks) == 1


def test_deck_stalled_with_gear_too_fails(fake_runs):
    answers, decks = fake_runs
    stall = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n"
    answers += [("stall", stall), ("stall", stall)]
    with pytest.raises(dcc.spice.SimulationError):
        dcc.duty_error_at(1e9)
    assert len(decks) == 2
