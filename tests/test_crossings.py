"""Crossing runner tests."""

import pytest

from umbrack import crossings

SLOW = crossings.CROSSINGS["ss_cold"]
FAST = crossings.CROSSINGS["ff_rc_high"]


def test_header_holds_the_crossing(tmp_path):
    path = tmp_path / "header.spice"
    crossings.write_header(path, "ff_rc_high", FAST)
    text = path.read_text()
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text
    assert "_tt" not in text and "nom.spice" not in text


def test_typical_passives_at_slow_and_cold(tmp_path):
    path = tmp_path / "header.spice"
    crossings.write_header(path, "ss_cold", SLOW)
    text = path.read_text()
    assert "parameters_fet_ss.spice" in text and "parameters_res_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert ".temp -40" in text and ".param vdd=1.71" in text


def test_judge_both_bounds():
    bench = crossings.BENCHES["dcc"]
    good = dict(duty_error_pct=1.0, settle_ns=900.0, edge_ps=60.0)
    verdicts, misses = crossings.judge(bench, good, SLOW)
    assert misses == [] and all(row["state"] == "pass" for row in verdicts)
    _, misses = crossings.judge(bench, dict(good, duty_error_pct=2.5), SLOW)
    assert len(misses) == 1 and misses[0].startswith("duty_error_pct")

    bench = crossings.BENCHES["bias"]
    for current in (2.0, 40.0):
        _, misses = crossings.judge(bench, dict(i_pump_ua=current, i_ring_ua=40.0), SLOW)
        assert len(misses) == 1 and misses[0].startswith("i_pump_ua")


def test_rows_by_process():
    bench = crossings.BENCHES["osc"]
    figures = dict(f_low_ghz=0.47, f_high_ghz=1.1, overlap_pct=50, ring_duty_min_pct=48, ring_duty_max_pct=52,
                   reach_low_pct=25, reach_high_pct=25)

    # The slow margin applies to ss alone, the fast one to ff alone
    _, misses = crossings.judge(bench, figures, SLOW)
    assert [miss.split()[0] for miss in misses] == ["f_high_ghz"]
    _, misses = crossings.judge(bench, figures, FAST)
    assert [miss.split()[0] for miss in misses] == ["f_low_ghz"]


def test_missing_figure_is_a_miss():
    verdicts, misses = crossings.judge(crossings.BENCHES["divider"], {}, SLOW)
    assert verdicts[0]["state"] == "not measured" and len(misses) == 1


def test_figures_and_garbage():
    text = "divider_ok = 1\ndivider_f_ghz = 1.52\nband 0: 1.2 GHz\nduty = fifty\n"
    assert crossings.parse_figures(text) == dict(divider_ok=1.0, divider_f_ghz=1.52)


def test_decks_must_include_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* crossing\n")
    with pytest.raises(RuntimeError):
        crossings.check_decks(tmp_path, header)
    (tmp_path / "bench.spice").write_text(f"* bench\n.include {header}\nr1 a 0 1k\n")
    assert crossings.check_decks(tmp_path, header) == 1
    (tmp_path / "other.spice").write_text(f"* other\n.include {tmp_path / 'header_ss.spice'}\n")
    with pytest.raises(RuntimeError):
        crossings.check_decks(tmp_path, header)


def test_unknown_names_are_refused():
    with pytest.raises(SystemExit):
        crossings.select(["ss_hot"], crossings.CROSSINGS, "crossing")
    assert crossings.select(["ss_cold,ff_hot"], crossings.CROSSINGS, "crossing") == ["ss_cold", "ff_hot"]


def test_ladder_rows_judge_settling_and_taps():
    bench = crossings.BENCHES["ladder"]
    good = dict(ctrl_a_after_mid_v=0.63, ctrl_b_after_a_v=1.03, ctrl_mid_after_b_v=0.83,
                settle_mid_a_ns=170.0, settle_a_b_ns=190.0, settle_b_mid_ns=200.0)
    _, misses = crossings.judge(bench, good, SLOW)
    assert misses == []

    # A slow step fails whichever of the two it is
    for slow in ("settle_a_b_ns", "settle_b_mid_ns"):
        _, misses = crossings.judge(bench, dict(good, **{slow: 669.0}), SLOW)
        assert [miss.split()[0] for miss in misses] == [slow]

    # Taps outside the control window fail at either end
    _, misses = crossings.judge(bench, dict(good, ctrl_a_after_mid_v=0.44, ctrl_b_after_a_v=1.26), FAST)
    assert [miss.split()[0] for miss in misses] == ["ctrl_a_after_mid_v", "ctrl_b_after_a_v"]
    _, misses = crossings.judge(bench, {key: value for key, value in good.items() if key != "settle_a_b_ns"}, SLOW)
    assert [miss.split()[0] for miss in misses] == ["settle_a_b_ns"]
