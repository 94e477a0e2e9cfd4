import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from run_logic import BenchError, bench_figures  # noqa: E402

RUNNER = ROOT / "scripts" / "run_logic.py"


def run(tmp_path, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    result = subprocess.run([sys.executable, str(RUNNER), "--work", str(tmp_path / "work"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line and line[0] != "#")
    return result.returncode, {name: int(value) for name, value in figures.items()}, result.stdout + result.stderr


# POST-PROCESSING
def test_counts_are_read():
    output = "FAIL start-up: code 12\nFAIL parked: phases\nchecks = 905\nfailures = 2\nunknown_outputs = 3\n"
    assert bench_figures(output) == {"checks": 905, "failures": 2, "unknown_outputs": 3}


@pytest.mark.parametrize("output", [
    "checks = 905\nfailures = 0\n",
    "checks = 905\nfailures = 0\nunknown_outputs = -1\n",
    "checks = 905\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "checks = 905\nfailures = x\nunknown_outputs = 0\n",
    "checks = 0\nfailures = 0\nunknown_outputs = 0\n",
    "FAIL start-up: code 12\nchecks = 905\nfailures = 0\nunknown_outputs = 0\n",
    "",
])
def test_missing_or_garbled_counts_fail(output):
    with pytest.raises(BenchError):
        bench_figures(output)


# WHOLE BENCH
def test_search_passes(tmp_path):
    code, figures, output = run(tmp_path)
    assert code == 0, output
    assert figures == {"failures": 0, "unknown_outputs": 0}, output


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar.sv", copy / "rtl" / "sar.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "decision_next_bit.patch")],
                   cwd=copy, check=True)
    code, figures, output = run(tmp_path, "--rtl", copy / "rtl" / "sar.sv")
    assert code == 0, output
    assert figures["failures"] > 100, output


def test_tracker_fault_fails(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar.sv", copy / "rtl" / "sar.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "tracker_down_vote.patch")],
                   cwd=copy, check=True)
    code, figures, output = run(tmp_path, "--rtl", copy / "rtl" / "sar.sv")
    assert code == 0, output
    assert figures["failures"] > 100, output
    assert "FAIL half code holds" in output


def test_step_after_a_short_pulse_fails(tmp_path):
    # Without the first flop's qualification a pulse that one edge catches gives a step after UPD has fallen.
    text = (ROOT / "rtl" / "sar.sv").read_text()
    slot = "(upd_q[1] & ~upd_q[2] & upd_q[0])"
    assert slot in text
    rtl = tmp_path / "sar.sv"
    rtl.write_text(text.replace(slot, "(upd_q[1] & ~upd_q[2])"))
    code, figures, output = run(tmp_path, "--rtl", rtl)
    assert code == 0, output
    assert figures["failures"] > 0, output
    assert "FAIL step inside upd" in output


def test_decision_one_bit_late_fails(tmp_path):
    # Each decision clears the bit of the trial before, so the register holds the wrong bit.
    text = (ROOT / "rtl" / "sar.sv").read_text()
    slip = "if (dec) code_d[3'd6 - step_q] = 1'b0;"
    assert slip in text
    rtl = tmp_path / "sar.sv"
    rtl.write_text(text.replace(slip, "if (dec && step_q != 3'd0) code_d[3'd7 - step_q] = 1'b0;"))
    code, figures, output = run(tmp_path, "--rtl", rtl)
    assert code == 0, output
    assert figures["failures"] > 0, output
    assert "FAIL decision registered" in output


def test_unreset_register_is_unknown(tmp_path):
    text = (ROOT / "rtl" / "sar.sv").read_text()
    assert text.count("done_q  <= 1'b0;") == 2
    rtl = tmp_path / "sar.sv"
    rtl.write_text(text.replace("done_q  <= 1'b0;", ""))
    code, figures, output = run(tmp_path, "--rtl", rtl)
    assert code == 0, output
    assert figures["unknown_outputs"] == 1, output


def test_missing_model_fails(tmp_path):
    code, figures, output = run(tmp_path, "--model", tmp_path / "absent.sv")
    assert code != 0
    assert not figures, output


def test_broken_rtl_fails(tmp_path):
    rtl = tmp_path / "sar.sv"
    rtl.write_text((ROOT / "rtl" / "sar.sv").read_text().replace("endmodule", ""))
    code, figures, output = run(tmp_path, "--rtl", rtl)
    assert code != 0
    assert not figures, output
