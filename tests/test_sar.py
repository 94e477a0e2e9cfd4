import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    output = tmp_path_factory.mktemp("sar") / "sar_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(output), str(ROOT / "rtl" / "sar.sv"), str(ROOT / "tests" / "sar_tb.sv")],
        check=True,
    )
    return output


def run(bench, cases):
    result = subprocess.run(["vvp", "-n", str(bench), f"+cases={cases}"], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def summary(output):
    """The bench's closing line, which must be there."""
    lines = [line for line in output.splitlines() if line.startswith("sar_tb:")]
    assert lines, output
    return lines[-1]


def test_search_codes_and_sequences(bench):
    code, output = run(bench, CASES / "sar_targets.txt")
    assert code == 0, output
    assert summary(output).endswith(" 0 failed"), output
    passed = int(summary(output).split()[1])
    assert passed > 200, output


def test_late_decision_is_caught(bench, tmp_path):
    # A latch that decides after the register samples must spoil the codes.
    late = tmp_path / "sar_tb_late.sv"
    late.write_text((ROOT / "tests" / "sar_tb.sv").read_text().replace("DecisionDelay = 40.0", "DecisionDelay = 600.0"))
    vvp = tmp_path / "late.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "sar.sv"), str(late)], check=True)
    code, output = run(vvp, CASES / "sar_targets.txt")
    assert "FAIL" in output


def test_tracker_fault_is_caught(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar.sv", copy / "rtl" / "sar.sv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "tracker_down_vote.patch")],
                   cwd=copy, check=True)
    vvp = tmp_path / "fault.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(copy / "rtl" / "sar.sv"), str(ROOT / "tests" / "sar_tb.sv")],
                   check=True)
    code, output = run(vvp, CASES / "sar_targets.txt")
    assert "FAIL held upd follows" in output
    assert not summary(output).endswith(" 0 failed"), output


def test_garbled_cases_fail(bench):
    code, output = run(bench, CASES / "sar_garbled.txt")
    assert code != 0 or "garbled" in output
    assert "garbled" in output


def test_missing_cases_fail(bench, tmp_path):
    code, output = run(bench, tmp_path / "absent.txt")
    assert "cannot open" in output


@pytest.fixture(scope="module")
def gates():
    subprocess.run(["make", "-C", str(ROOT), "cells"], check=True, capture_output=True)
    return ROOT / "build" / "sar" / "sar_cells.v"


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def test_kit_cell_netlist_passes_the_same_bench(gates, tmp_path):
    # The synthesised netlist, with each kit cell modelled by its Liberty function.
    liberty = kit_cells() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    cells = tmp_path / "cells.v"
    script = f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr {cells}"
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, env={**os.environ, "TMPDIR": "/tmp"})
    vvp = tmp_path / "gates.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(gates), str(ROOT / "tests" / "sar_tb.sv"), str(cells)],
                   check=True)
    code, output = run(vvp, CASES / "sar_targets.txt")
    assert summary(output).endswith(" 0 failed"), output


def test_kit_cell_netlist_passes_on_the_kit_verilog_models(gates, tmp_path):
    # Icarus skips the models' ifnone timing paths with a warning; their functions are unchanged.
    models = [kit_cells() / "verilog" / "sg13g2_stdcell.v", kit_cells() / "verilog" / "sg13g2_udp.v"]
    vvp = tmp_path / "models.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(gates), str(ROOT / "tests" / "sar_tb.sv")]
                   + [str(path) for path in models], check=True, capture_output=True)
    code, output = run(vvp, CASES / "sar_targets.txt")
    assert code == 0, output
    assert summary(output).endswith(" 0 failed"), output
    assert int(summary(output).split()[1]) > 200, output
