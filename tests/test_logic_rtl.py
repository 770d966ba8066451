"""Quick checks of the controller RTL in Icarus and Yosys."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umbrack.benches import logic

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCHES = ROOT / "tests" / "logic"
OUTPUT_PORT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", re.M)


def run(command, folder):
    proc = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    assert proc.returncode == 0, f"{command[0]} failed:\n{proc.stdout}\n{proc.stderr}"
    return proc.stdout


def simulate(testbench, folder, *arguments):
    program = folder / "tb.vvp"
    run(["iverilog", "-g2012", "-o", program, *RTL, TESTBENCHES / testbench], folder)
    return run(["vvp", "-n", program, *arguments], folder)


def test_rtl_present():
    assert [path.name for path in RTL] == sorted(
        ["fb_counter.sv", "fb_meter.sv", "host_regs.sv", "lock_detect.sv", "pump_code.sv",
         "sequencer.sv", "sync2.sv", "umbrack_ctrl.sv"])


def test_controller_with_behavioural_ring(tmp_path):
    output = simulate("ctrl_tb.sv", tmp_path)
    print(output)
    failures = re.search(r"^ctrl_tb: failures = (\d+)$", output, re.M)
    cases = re.search(r"^ctrl_tb: cases = (\d+)$", output, re.M)
    assert failures and cases, "testbench did not finish"
    assert int(cases.group(1)) == 16
    assert int(failures.group(1)) == 0, "\n".join(line for line in output.splitlines() if "FAIL" in line)


def test_pump_code_matches_bench_rule(tmp_path):
    output = simulate("pump_code_tb.sv", tmp_path)
    rows = [line.split() for line in output.splitlines() if re.match(r"^-?\d+ \d+ \d+$", line)]
    failures = re.search(r"^pump_code_tb: failures = (\d+)$", output, re.M)
    assert "pump_code_tb: done" in output and failures, "testbench did not finish"
    assert int(failures.group(1)) == 0, "\n".join(line for line in output.splitlines() if "FAIL" in line)
    assert [int(row[0]) for row in rows] == list(range(-1024, 1024))
    for dc, code, fail in rows:
        dc = int(dc)
        assert int(code) == logic.expected_pump_code(dc), f"dc {dc}"
        assert int(fail) == (dc < logic.LEAST_DIFFERENCE), f"dc {dc}"


def output_bits(path):
    """Return the output bits that a module's port list declares."""
    ports = OUTPUT_PORT.findall(Path(path).read_text())
    assert ports, f"no output ports in {path}"
    return sum(int(high) - int(low) + 1 if high else 1 for high, low, _ in ports)


@pytest.mark.parametrize("mode", [0, 1, 2])
def test_reset_leaves_no_unknown_output(tmp_path, mode):
    output = simulate("reset_tb.sv", tmp_path, f"+fb={mode}")
    assert logic.unknown_bits(output) == 0

    # Check that the testbench watches every output bit of the controller
    watched = re.findall(r"unknown bits ([01xz]+)$", output, re.M)
    assert len(watched) == 1, "testbench printed no unknown bits"
    assert len(watched[0]) == output_bits(ROOT / "rtl" / "umbrack_ctrl.sv")


def test_synthesis_has_no_latch(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    script = (f"read_slang {' '.join(str(path) for path in RTL)} --top umbrack_ctrl; "
              "synth -top umbrack_ctrl; select -assert-none t:$dlatch* t:$_DLATCH*; stat")
    output = run(["yosys", "-p", script], tmp_path)
    assert re.search(r"\$_DFF", output)
