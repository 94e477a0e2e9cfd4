import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_calibration  # noqa: E402


def write_trace(path, codes, done_from):
    """A wrdata-style file: time and value for each column, one row a step."""
    rows = []
    for step, code in enumerate(codes):
        time = step * 1e-6
        values = [3.3, 0.6 * (85 + code) / 140, 1.2 * (step >= done_from)]
        values += [1.2 * ((code >> bit) & 1) for bit in range(6, -1, -1)]
        row = []
        for value in values:
            row += [time, value]
        rows.append(row)
    np.savetxt(path, rows)


def test_code_follows_bits_msb_first(tmp_path):
    path = tmp_path / "trace.dat"
    write_trace(path, [64, 96, 80, 88, 84, 86, 87, 1], done_from=7)
    time, trace = plot_calibration.read_trace(path)
    assert list(plot_calibration.trim_code(trace, 0.6)) == [64, 96, 80, 88, 84, 86, 87, 1]
    assert time[1] == pytest.approx(1e-6)


def test_plot_is_written(tmp_path):
    path = tmp_path / "trace.dat"
    write_trace(path, [64, 32, 48, 56, 52, 54, 55, 55], done_from=7)
    output = tmp_path / "plot.png"
    assert plot_calibration.main([str(path), "--vddd", "1.2", "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "trace.dat"
    np.savetxt(path, np.ones((4, 6)))
    with pytest.raises(plot_calibration.TraceError, match="columns"):
        plot_calibration.read_trace(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "trace.dat"
    path.write_text("0 1 2\nnot numbers\n")
    output = tmp_path / "plot.png"
    assert plot_calibration.main([str(path), "--vddd", "1.2", "--output", str(output)]) == 1
    assert plot_calibration.main([str(tmp_path / "absent.dat"), "--vddd", "1.2", "--output", str(output)]) == 1
    assert not output.exists()


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "trace.dat"
    write_trace(path, [64, 32, 48], done_from=2)
    table = np.loadtxt(path)
    table[:, 0] = table[::-1, 0]
    np.savetxt(path, table)
    with pytest.raises(plot_calibration.TraceError, match="backwards"):
        plot_calibration.read_trace(path)
