"""ngspice runner tests."""

import os

import pytest

from umbrack import spice

DIVIDER = """
vsupply a 0 1.8
rtop a b 1k
rbottom b 0 2k
.control
op
echo "divided = $&v(b)"
quit
.endc
"""


@pytest.fixture
def relative(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("UMBRACK_CORNER", "tt")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_run_from_relative_folder_with_kit_header(relative, monkeypatch):
    monkeypatch.setenv("UMBRACK_DIR", "build/run/loop-tt")
    figures, _ = spice.run("divider", DIVIDER, [])
    assert figures["divided"] == pytest.approx(1.2, rel=1e-6)
    assert (relative / "build" / "run" / "loop-tt" / "divider.spice").is_file()
    assert spice.work_dir().is_absolute()


def test_run_from_relative_folder_with_signoff_files(relative, monkeypatch):
    (relative / "models").mkdir()
    (relative / "models" / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (relative / "models" / "netlist.spice").write_text(
        "* netlist\n.subckt half top out\nra top out 1k\nrb out 0 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", "runs/loop")
    monkeypatch.setenv("SIGNOFF_HEADER", "models/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "models/netlist.spice")
    body = 'vsupply a 0 {vdd}\nx1 a b half\n.control\nop\necho "half = $&v(b)"\nquit\n.endc\n'
    figures, _ = spice.run("half", body, [])
    assert figures["half"] == pytest.approx(0.9, rel=1e-6)


def test_run_fails_on_a_broken_deck(relative, monkeypatch):
    (relative / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", "runs/broken")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "header.spice")
    with pytest.raises(spice.SimulationError, match="broken"):
        spice.run("broken", "vsupply a 0 1.8\nxmissing a 0 nosuchcell\n.control\nop\nquit\n.endc\n", [])


def test_run_fails_without_ngspice(relative, monkeypatch):
    (relative / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", "runs/none")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "header.spice")
    monkeypatch.setenv("PATH", str(relative / "empty"))
    with pytest.raises(spice.SimulationError, match="ngspice"):
        spice.run("divider", DIVIDER, [])


def drawn_tree(root, gds_first=True):
    """Lay out a project root with a ring schematic, layout and extraction, written in the given order."""
    (root / "spice").mkdir()
    (root / "spice" / "ring.spice").write_text("* schematic\n")
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    first, second = ("gds/ring.gds", "extracted/ring.spice") if gds_first else ("extracted/ring.spice", "gds/ring.gds")
    (root / "build" / first).write_text("first\n")
    os.utime(root / "build" / first, (1000, 1000))
    (root / "build" / second).write_text("second\n")
    os.utime(root / "build" / second, (2000, 2000))


def test_drawn_cell_takes_its_extraction(tmp_path, monkeypatch):
    drawn_tree(tmp_path)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("UMBRACK_SCHEMATIC", raising=False)
    assert spice.cell_file("ring") == tmp_path / "build" / "extracted" / "ring.spice"
    assert spice.cell_file("pump") == tmp_path / "spice" / "pump.spice"
    monkeypatch.setenv("UMBRACK_SCHEMATIC", "1")
    assert spice.cell_file("ring") == tmp_path / "spice" / "ring.spice"


def test_drawn_cell_fails_on_stale_extraction(tmp_path, monkeypatch):
    drawn_tree(tmp_path, gds_first=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("UMBRACK_SCHEMATIC", raising=False)
    with pytest.raises(spice.SimulationError, match="older"):
        spice.cell_file("ring")


def test_drawn_cell_fails_without_extraction(tmp_path, monkeypatch):
    drawn_tree(tmp_path)
    (tmp_path / "build" / "extracted" / "ring.spice").unlink()
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("UMBRACK_SCHEMATIC", raising=False)
    with pytest.raises(spice.SimulationError, match="make extract"):
        spice.cell_file("ring")


def test_ring_brings_its_supply_cells():
    assert spice.with_supply(["bias", "ring"]) == ["bias", "ring", "reference", "regulator"]
    assert spice.with_supply(["ring", "regulator"]) == ["ring", "regulator", "reference"]
    assert spice.with_supply(["pump"]) == ["pump"]


def test_ring_supply_lines():
    lines = spice.ring_supply().splitlines()
    assert "xref vdd 0 en vbg reference" in lines
    assert "xreg vdd 0 en reg_bypass bias_bypass ib_reg vbg vreg regulator" in lines
    assert "vreg_bypass reg_bypass 0 0" in lines
    assert not any(line.startswith("xbias_reg") for line in lines)


def test_ring_supply_with_its_own_bias_and_a_driven_bypass():
    lines = spice.ring_supply(own_bias=True, reg_bypass="rb", bias_bypass="bypass_on").splitlines()
    assert "xbias_reg vdd 0 en reg_pump reg_ring reg_ladder reg_dcc ib_reg bias" in lines
    assert "xreg vdd 0 en rb bypass_on ib_reg vbg vreg regulator" in lines
    assert not any(line.startswith("vreg_bypass") for line in lines)


def test_signoff_netlist_stands_alone_with_the_ring(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.netlist(["bias", "ring", "prescaler"]) == f".include {netlist.resolve()}\n"
    assert ".subckt" not in spice.ring_supply(own_bias=True).lower()


def test_each_supply_cell_included_once(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("UMBRACK_SCHEMATIC", "1")
    lines = spice.netlist(["bias", "reference", "ring", "regulator"]).splitlines()
    assert len(lines) == len(set(lines)) == 4
    assert sum("regulator.spice" in line for line in lines) == 1
