import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_results  # noqa: E402

PNG = b"\x89PNG\r\n\x1a\n"


def write_run(folder, lines):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# OFFSET

def test_offset_samples_by_corner_and_temperature(tmp_path):
    for corner, temp, offsets in (("typ", -40, [0.3, -0.2]), ("fast", 125, [1.5, -0.7, 0.1])):
        for index, offset in enumerate(offsets, start=1):
            write_run(tmp_path / f"{corner}_temp_{temp}_vddd_1.08_sample_{index}",
                      ["vos_hit = -1", f"vos_mv = {offset}", "preamp_gain = 7.1"])
    write_run(tmp_path / "fast_sample_1", ["vos_mv = 9"])
    samples = plot_results.offset_samples(tmp_path)
    assert sorted(samples) == [("fast", 125), ("typ", -40)]
    assert sorted(samples[("fast", 125)]) == [-0.7, 0.1, 1.5]
    assert sorted(samples[("typ", -40)]) == [-0.2, 0.3]
    output = tmp_path / "offset.png"
    plot_results.plot_offset(samples, output)
    assert output.read_bytes()[:8] == PNG


def test_offset_run_without_figure_fails(tmp_path):
    write_run(tmp_path / "slow_temp_-40_vddd_1.08_sample_1", ["the search did not bracket the threshold"])
    with pytest.raises(plot_results.ResultError, match="vos_mv"):
        plot_results.offset_samples(tmp_path)


def test_offset_without_runs_fails(tmp_path):
    assert plot_results.main(["offset", str(tmp_path), "--output", str(tmp_path / "o.png")]) == 1


# TEMPERATURE

def test_temperature_points_sorted_with_code_and_error(tmp_path):
    for temp, code, error in ((125, 40, 0.31), (-40, 61, 0.52), (27, 53, 0.38)):
        write_run(tmp_path / f"typ_temp_{temp}.0", [f"code = {code}", f"err_vout0 = {error / 2}",
                                                    f"err_pct = {error}"])
    points = plot_results.temperature_points(tmp_path)
    assert points == [(-40, 61, 0.52), (27, 53, 0.38), (125, 40, 0.31)]
    output = tmp_path / "temperature.png"
    assert plot_results.main(["temperature", str(tmp_path), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == PNG


def test_temperature_garbled_figure_fails(tmp_path):
    write_run(tmp_path / "typ_temp_-40.0", ["code = 61", "err_pct = nan%"])
    write_run(tmp_path / "typ_temp_125.0", ["code = 40", "err_pct = 0.3"])
    with pytest.raises(plot_results.ResultError, match="err_pct"):
        plot_results.temperature_points(tmp_path)


# COMPLIANCE

def write_sweep(path, voltage, currents):
    rows = []
    for index, volts in enumerate(voltage):
        row = []
        for output in range(4):
            row += [volts, currents[index, output]]
        rows.append(row)
    np.savetxt(path, rows)


def test_compliance_trace_keeps_each_output(tmp_path):
    voltage = np.linspace(0.5, 2.3, 19)
    currents = np.outer(1 + 0.001 * (voltage - 1.2), [10e-6, 10.1e-6, 9.9e-6, 10.2e-6])
    path = tmp_path / "tree_compliance.dat"
    write_sweep(path, voltage, currents)
    read_voltage, read_currents = plot_results.compliance_trace(path)
    assert read_voltage == pytest.approx(voltage)
    assert read_currents[:, 1] == pytest.approx(currents[:, 1])
    assert read_currents[:, 3] == pytest.approx(currents[:, 3])
    output = tmp_path / "compliance.png"
    assert plot_results.main(["compliance", str(path), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == PNG


def test_compliance_trace_with_missing_columns_fails(tmp_path):
    path = tmp_path / "tree_compliance.dat"
    np.savetxt(path, [[0.5, 1e-5], [0.6, 1e-5], [0.7, 1e-5]])
    with pytest.raises(plot_results.ResultError, match="columns"):
        plot_results.compliance_trace(path)


# MODEL YIELD

def test_yield_errors_take_the_worst_output(tmp_path):
    log = tmp_path / "typ" / "yield" / "run.log"
    log.parent.mkdir(parents=True)
    target = 0.6 / 60e3
    log.write_text("\n".join([
        "VCD info: nothing",
        f"startup 0 54 9.9e-06 1e-05 0.6 {target} {1.02 * target} {target} {target}",
        f"startup 1 53 9.9e-06 1e-05 0.6 {target} {target} {0.96 * target} {target}",
        "model.sv:68: $finish called",
    ]) + "\n")
    errors = plot_results.yield_errors(log)
    assert errors == pytest.approx([2.0, 4.0])
    output = tmp_path / "yield.png"
    assert plot_results.main(["yield", str(log), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == PNG


def test_yield_unfinished_start_up_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("startup 0 54 9.9e-06 1e-05 0.6 1e-05 1e-05 1e-05 1e-05\nstartup 1 unfinished\n")
    with pytest.raises(plot_results.ResultError, match="did not finish"):
        plot_results.yield_errors(log)


# TRACKING OVER TEMPERATURE

def write_tracking(path, rows):
    path.parent.mkdir(parents=True)
    np.savetxt(path, rows, header="ramp_end_c upd_tied temp_c code sensed_lsb tracked_pct held_pct")


def test_tracking_curve_keeps_every_column(tmp_path):
    rows = [[125, 0, 27, 54, -0.3, -0.2, -0.2], [125, 0, 28, 54, 0.4, 0.3, 0.5],
            [-40, 1, 27, 54, -0.3, -0.2, -0.2], [-40, 1, 26, 55, -0.5, -0.4, -0.6]]
    path = tmp_path / "typ" / "tracking.dat"
    write_tracking(path, rows)
    table = plot_results.tracking_curve(path)
    assert table.shape == (4, 7)
    assert table[3].tolist() == [-40, 1, 26, 55, -0.5, -0.4, -0.6]
    output = tmp_path / "tracking.png"
    assert plot_results.main(["temperature_tracking", str(path), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == PNG


def test_tracking_curve_short_or_garbled_fails(tmp_path):
    path = tmp_path / "a" / "tracking.dat"
    write_tracking(path, [[125, 0, 27, 54, -0.3, -0.2], [125, 0, 28, 54, 0.4, 0.3]])
    with pytest.raises(plot_results.ResultError, match="columns"):
        plot_results.tracking_curve(path)
    garbled = tmp_path / "b" / "tracking.dat"
    garbled.parent.mkdir()
    garbled.write_text("125 0 27 54 -0.3 -0.2 x\n125 0 28 54 0.4 0.3 0.5\n")
    with pytest.raises(plot_results.ResultError):
        plot_results.tracking_curve(garbled)
    assert plot_results.main(["temperature_tracking", str(tmp_path / "none.dat"), "--output",
                              str(tmp_path / "t.png")]) == 1
