"""ngspice runs for the benches."""

import argparse
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Corners of the locked limits file, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

# Drawn cells, simulated from their extraction outside signoff as in it
DRAWN = ("ring",)

# The ring's stages sit on vreg, so every deck that holds the ring also holds the bandgap and the regulator
SUPPLY_CELLS = ("reference", "regulator")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """Return the corner this run is at: signoff's, or UMBRACK_CORNER, or tt."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("UMBRACK_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        return dict(name=name, process=os.environ.get("SIGNOFF_PROCESS", name),
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]))
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; expected one of {sorted(CORNERS)}")
    return dict(name=name, **CORNERS[name])


def select_corner(argv, prog):
    """Parse a block bench's --corner option, set it for this run and return the corner's name."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", default=None, help="tt, ss or ff")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["UMBRACK_CORNER"] = args.corner
    return corner()["name"]


def work_dir():
    """Return the folder a bench writes its decks in, as an absolute path."""

    # Resolve a relative folder here, because ngspice runs inside it and would look for the deck
    # and its includes below it a second time.
    path = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("UMBRACK_DIR", ROOT / "build" / "run")).resolve()
    path.mkdir(parents=True, exist_ok=True)
    init = path / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")
    return path


def _local_header(path):
    """Write a model header like signoff's, for runs outside signoff."""
    c = corner()
    process = c["process"]
    res = CORNERS.get(c["name"], {}).get("res", "typical")
    cap = CORNERS.get(c["name"], {}).get("cap", "typical")
    rescap = f"res_{res}__cap_{cap}"
    parameter_res = "nom" if res == "typical" else res
    parameter_cap = "nom" if cap == "typical" else cap
    cont = COMBINED / "continuous"
    lines = [
        f"* {c['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{parameter_res}.spice",
        f".include {cont}/parameters_cap_{parameter_cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    path.write_text("\n".join(lines) + "\n")


def header():
    """Return the path of the model header for this corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).resolve()
    path = work_dir() / f"header_{corner()['name']}.spice"
    if not path.exists():
        _local_header(path)
    return path


def cell_file(cell):
    """Return a cell's netlist outside signoff: the extraction of a drawn cell, else its schematic.

    UMBRACK_SCHEMATIC=1 takes the schematic of every cell, drawn or not.
    """
    schematic = ROOT / "spice" / f"{cell}.spice"
    if cell not in DRAWN or os.environ.get("UMBRACK_SCHEMATIC") == "1":
        return schematic
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    if not extracted.exists():
        raise SimulationError(f"{cell} is drawn and {extracted} is missing: run `make extract` first")
    if not layout.exists() or extracted.stat().st_mtime < layout.stat().st_mtime:
        raise SimulationError(f"{extracted} is older than {layout} or has no layout: run `make extract` again")
    return extracted


def with_supply(cells):
    """Return the cells, with the bandgap and the regulator added after the ring when it is among them."""
    cells = list(cells)
    if "ring" in cells:
        cells += [cell for cell in SUPPLY_CELLS if cell not in cells]
    return cells


def netlist(cells):
    """Return the include lines for the cells, signoff's netlist when it gave one."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {Path(os.environ['SIGNOFF_NETLIST']).resolve()}\n"
    return "".join(f".include {cell_file(cell)}\n" for cell in with_supply(cells))


def ring_supply(ib="ib_reg", en="en", bias_bypass="bias_bypass", vreg="vreg", supply="vdd", own_bias=False,
                reg_bypass=None):
    """Return the deck lines of the bandgap and the regulator that hold vreg.

    own_bias adds a bias block of its own for the regulator's current, in a deck that has none,
    with its other outputs loaded. reg_bypass names a net that the deck drives, and without it the
    regulator runs with its bypass held low.
    """
    lines = []
    if own_bias:
        lines += [f"xbias_reg {supply} 0 {en} reg_pump reg_ring reg_ladder reg_dcc {ib} bias",
                  "vreg_load reg_load 0 {vdd-0.7}"]
        lines += [f"rreg_{name} reg_{name} reg_load 1k" for name in ("pump", "ring", "ladder", "dcc")]
    if reg_bypass is None:
        reg_bypass = "reg_bypass"
        lines.append("vreg_bypass reg_bypass 0 0")
    lines += [f"xref {supply} 0 {en} vbg reference",
              f"xreg {supply} 0 {en} {reg_bypass} {bias_bypass} {ib} vbg {vreg} regulator",
              "cw_vbg vbg 0 5f"]
    return "\n".join(lines) + "\n"


def run(name, body, cells, timeout=None):
    """Run one deck in the work folder and return its printed figures and log."""
    folder = work_dir()
    deck = folder / f"{name}.spice"
    text = (f"* {name}\n.include {header()}\n" + netlist(cells) + body.rstrip() + "\n.end\n")
    deck.write_text(text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                  cwd=folder, env=env, timeout=timeout)
        except FileNotFoundError:
            raise SimulationError(f"ngspice was not found on PATH to run {deck}") from None
    output = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}); see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "could not find a valid modelname"):
        if bad in output:
            raise SimulationError(f"ngspice reported '{bad.strip(':')}' in {deck}; see {log}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, output
