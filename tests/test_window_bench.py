import math

import numpy as np
import pytest

from decks import CASES, run_deck

# The bench's timing: six window edges 4 us apart from 13 us, SENSE read 2 us after each.
FIRST_EDGE = 13e-6
PHASE = 4e-6
READ = 2e-6

# The stand-in DAC has 94 fixed units of 80 nA and the stand-in tree copies IDAC to SENSE,
# so the unit is 4.8 mV at SENSE and code 31 puts SENSE at 0.6 V.
UNIT_V = 80e-9 * 60e3
SENSE_POLE = 60e3 * (5e-12 + 30e-15)
WINDOW_LAG = 0.5e-6

# The stand-in shifter's OUT crosses VDDA/2 after 1.65/1.8 of its delay (40 ns rising,
# 25 ns falling), which follows the control's own edge by half a nanosecond.
RISE = 0.5e-9 + 40e-9 * 1.65 / 1.8
FALL = 0.5e-9 + 25e-9 * 1.65 / 1.8


def cells(tree, window, dac="dac"):
    """Stand-ins for the bench's cells, with the tree and window given as files."""
    return [CASES / f"stub_cells_{name}.spice" for name in ["core", "shifter_a", dac]] + [tree, window]


def missing(figures, name):
    return name not in figures or not math.isfinite(figures[name])


def sense_model(up, down, extra):
    """SENSE (V about its off level) against time, behind the window's lag and the pin's pole."""
    steps = [(up, RISE), (extra, RISE), (-up - extra, FALL), (-down, RISE), (-extra, RISE), (down + extra, FALL)]
    starts = [FIRST_EDGE + index * PHASE + delay for index, (_, delay) in enumerate(steps)]

    def sense(time):
        level = np.zeros_like(time)
        for (size, _), start in zip(steps, starts):
            elapsed = np.clip(time - start, 0, None)
            left = (WINDOW_LAG * np.exp(-elapsed / WINDOW_LAG) - SENSE_POLE * np.exp(-elapsed / SENSE_POLE))
            level += size * UNIT_V * np.where(time > start, 1 - left / (WINDOW_LAG - SENSE_POLE), 0)
        return level

    return sense


def expected(up, down, extra, sensitivity):
    """Figures that the bench must print for the stand-in window and outputs."""
    sense = sense_model(up, down, extra)
    ends = [FIRST_EDGE + index * PHASE for index in range(7)]
    levels = [sense(np.linspace(end - 1e-6, end, 20001)).mean() for end in ends]
    reads = [sense(np.array([FIRST_EDGE + index * PHASE + READ]))[0] for index in range(6)]
    errors = [abs(read - level) / UNIT_V for read, level in zip(reads, levels[1:])]
    span = sense(np.linspace(FIRST_EDGE, FIRST_EDGE + 6 * PHASE, 240001))
    quiet = 100 * sensitivity * max(span.max(), -span.min())
    # Each window against the off level interpolated from the off phases around it.
    return {"up_units": (levels[1] - (2 * levels[0] + levels[3]) / 3) / UNIT_V,
            "wide_up_units": (levels[2] - (levels[0] + 2 * levels[3]) / 3) / UNIT_V,
            "down_units": ((2 * levels[3] + levels[6]) / 3 - levels[4]) / UNIT_V,
            "wide_down_units": ((levels[3] + 2 * levels[6]) / 3 - levels[5]) / UNIT_V,
            "settle_lsb": max(errors), "quiet_pct": quiet, "errors": errors}


def variant(folder, name, changes):
    """A stand-in with (old, new) text changes."""
    text = (CASES / f"stub_cells_{name}.spice").read_text()
    for old, new in changes:
        if old not in text:
            raise ValueError(f"stub_cells_{name}.spice does not hold {old}")
        text = text.replace(old, new)
    path = folder / f"stub_cells_{name}.spice"
    path.write_text(text)
    return path


# Up, down and extra units, and the changes to the stand-in tree. In a the largest step is
# the last edge (wide down to off) and the most sensitive output is IOUT1, which sees SENSE's
# lowest level; in b they are the third edge (wide up to off) and IOUT3, at SENSE's highest.
WINDOWS = {"a": (0.5, 0.75, 0.4, []),
           "b": (0.75, 0.5, 0.4, [("s1=0.2", "s1=0.1"), ("s3=0.1", "s3=0.2")])}


@pytest.mark.parametrize("name", WINDOWS)
def test_window_known_answer(name, tmp_path):
    up, down, extra, tree_changes = WINDOWS[name]
    stand_ins = [variant(tmp_path, "window_a", [("up=0.5 down=0.75", f"up={up} down={down}")]),
                 variant(tmp_path, "tree_window", tree_changes)]
    figures, log = run_deck("benches/window.sp", tmp_path, cells=cells(*stand_ins))
    assert figures.get("code") == 31, log
    assert figures["unit_na"] == pytest.approx(80, abs=0.01)
    answer = expected(up, down, extra, 0.2)
    for figure in ["up_units", "down_units", "wide_up_units", "wide_down_units"]:
        assert figures[figure] == pytest.approx(answer[figure], abs=2e-3), figure
    # The lag leaves a few thousandths of a step at the end of a phase.
    assert answer["up_units"] == pytest.approx(up, rel=0.01)
    assert answer["wide_down_units"] == pytest.approx(down + extra, rel=0.01)
    # The largest step leaves a fifth more than the next, and the tests' default tolerance
    # reads SENSE to about 2% of that error.
    errors = sorted(answer["errors"])
    assert errors[-2] < 0.8 * errors[-1]
    assert figures["settle_lsb"] == pytest.approx(answer["settle_lsb"], rel=0.03)
    assert figures["quiet_pct"] == pytest.approx(answer["quiet_pct"], rel=0.01)
    assert figures["off_pa"] == pytest.approx(5, abs=0.01)


def test_window_against_drifting_sense(tmp_path):
    # SENSE drifts by 96 uV (0.02 units) a phase, which the interpolated off levels remove.
    stand_ins = [CASES / "stub_cells_window_a.spice", variant(tmp_path, "tree_window", [("drift=0", "drift=40")])]
    figures, log = run_deck("benches/window.sp", tmp_path, cells=cells(*stand_ins))
    answer = expected(0.5, 0.75, 0.4, 0.2)
    for figure in ["up_units", "down_units", "wide_up_units", "wide_down_units"]:
        assert figures.get(figure) == pytest.approx(answer[figure], abs=2e-3), log


def test_window_sinking_on_up_reads_negative(tmp_path):
    stand_ins = [variant(tmp_path, "window_a", [("Bwindow VDDA SENSE", "Bwindow SENSE VDDA")]),
                 CASES / "stub_cells_tree_window.spice"]
    figures, log = run_deck("benches/window.sp", tmp_path, cells=cells(*stand_ins))
    assert figures.get("up_units") == pytest.approx(-expected(0.5, 0.75, 0.4, 0.2)["up_units"], abs=2e-3), log
    assert figures["down_units"] < 0


def test_dead_window_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/window.sp", tmp_path,
                            cells=cells(CASES / "stub_cells_tree_window.spice", CASES / "stub_cells_window_dead.spice"))
    assert "no window figures" in log, log
    for name in ["up_units", "down_units", "wide_up_units", "wide_down_units", "settle_lsb", "quiet_pct"]:
        assert missing(figures, name), name


def test_dac_without_code_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/window.sp", tmp_path, cells=cells(
        CASES / "stub_cells_tree_window.spice", CASES / "stub_cells_window_a.spice", dac="dac_dead"))
    assert "no window figures" in log, log
    for name in ["code", "up_units", "settle_lsb", "quiet_pct"]:
        assert missing(figures, name), name
