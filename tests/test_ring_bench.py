"""Drawn ring bench tests."""

from pathlib import Path

import pytest

from umbrack.benches import ring

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def test_settled_frequency():
    # The ring starts at 1.0 GHz and runs at 1.25 GHz from 5 ns, so the cycles after 6 ns read 1.25 GHz
    frequency = ring.ring_frequency(CASES / "ring_1250mhz.txt", VDD)
    assert frequency == pytest.approx(1.25e9, rel=1e-3)


def test_start_is_skipped():
    # Counting from 0 ns mixes in the 1.0 GHz start and reads low
    frequency = ring.ring_frequency(CASES / "ring_1250mhz.txt", VDD, settle=0.0)
    assert frequency < 1.23e9


def test_stalled_ring_fails():
    with pytest.raises(ValueError, match="whole periods"):
        ring.ring_frequency(CASES / "ring_stalled.txt", VDD)


def test_small_swing_fails():
    with pytest.raises(ValueError, match="rail to rail"):
        ring.ring_frequency(CASES / "ring_small_swing.txt", VDD)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "nan.txt"])
def test_broken_file_fails(name):
    with pytest.raises(ValueError):
        ring.ring_frequency(CASES / name, VDD)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        ring.ring_frequency(CASES / "no_such_ring.txt", VDD)


def test_deck_sets_band_zero_and_top_of_window(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = ring.deck(VDD)
    for bit in range(4):
        assert f"alter vb{bit} dc=0.0\n" in text
    assert "alter vctrl dc=1.25\n" in text
    assert "xpre vdd 0 osc mc pre prescaler" in text
    assert "xdcc vdd 0 osc ibd ret ret dp dn dcc" in text


def test_cells_from_schematics_when_netlist_holds_ring_alone(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ring vdd vss vreg ctrl b0 b1 b2 b3 ib bias_bypass osc\n.ends ring\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ring.missing_cells() == ["prescaler", "dcc", "bias", "reference", "regulator"]
    text = ring.deck(VDD)
    for cell in ("prescaler", "dcc", "bias", "reference", "regulator"):
        assert f"spice/{cell}.spice\n" in text


def test_cells_not_repeated_when_netlist_holds_them(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT prescaler vdd vss osc mc pre\n.ends\n.subckt ring a b\n.ends\n"
                       ".subckt regulator a b\n.ends\n.subckt reference a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ring.missing_cells() == ["dcc", "bias"]


def test_outside_signoff_the_deck_adds_only_what_run_does_not(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ring.missing_cells() == ["prescaler", "dcc", "bias"]


def test_deck_puts_the_ring_on_the_regulator(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = ring.deck(VDD)
    assert "xring vddr 0 vreg_ring ctrl b0 b1 b2 b3 ib bias_bypass osc ring" in text
    assert "xreg vdd 0 en reg_bypass bias_bypass ib_reg vbg vreg regulator" in text
    assert "vreg_bypass reg_bypass 0 0" in text
