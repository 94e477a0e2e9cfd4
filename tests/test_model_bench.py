import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

UNIT = 70e-9


def leg_row(draw=0, unit=UNIT, weights=(1, 2, 4, 8, 16, 32, 64), fixed=85, half=0.5, ratio=1.002,
            tracks=(1.0, 1.0, 1.0, 1.0)):
    """A leg_currents line as the deck prints it, at code 64."""
    idac = unit * (fixed + weights[6])
    sense = ratio * idac
    return [draw, idac, unit * fixed] + [unit * weight for weight in weights] + [unit * half, sense] + [
        track * sense for track in tracks]


def nominal_parameters(**changes):
    row = {"unit_a": UNIT, "fixed_units": 85.0, "half_units": 0.5, "tree_ratio": 1.0, "tree_offset_a": 0.0,
           "tau_s": 0.47e-6,
           "offset_v": 0.0, "noise_v": 0.0}
    row.update({f"weight{bit}": float(2 ** bit) for bit in range(7)})
    row.update({f"out_ratio{index}": 1.0 for index in range(4)})
    row.update(changes)
    return row


# HEADER

def test_mismatch_header_switches_sections_and_sets_the_seed():
    header = "\n".join([".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerRES.lib res_wcs",
                        ".lib /kit/cornerDIO.lib dio_ss", ".option seed=1 method=gear reltol=1e-4"])
    text = model_bench.mismatch_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert ".option method=gear reltol=1e-4\n" in text
    assert ".option method=gear reltol=1e-4 seed=5\n" in model_bench.mismatch_header(header, 5)


def test_mismatch_header_without_sections_fails():
    with pytest.raises(BenchError):
        model_bench.mismatch_header(".temp 27\n.param vdd=3.3\n")


# DECKS

def test_run_deck_returns_the_log(tmp_path):
    header = ".param level=2\n"
    body = "divider\nV1 top 0 {level}\nR1 top mid 1k\nR2 mid 0 3k\n.control\nop\nlet half = v(mid)\necho \"mid $&half\"\n.endc\n.end\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    log = model_bench.run_deck(tmp_path / "divider", body, header, netlist)
    assert model_bench.records(log, "mid", 1)[0, 0] == pytest.approx(1.5)


def test_run_deck_fails_on_a_simulator_error(tmp_path):
    body = "broken\nV1 top 0 1\nR1 top 0 1k\n.control\nop\nlet gone = v(nowhere)\n.endc\n.end\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(BenchError):
        model_bench.run_deck(tmp_path / "broken", body, "", netlist)


# RECORDS

def test_records_read_tagged_lines():
    log = "Note: something\nleg 1 2.5e-6\nleg 2 -3\nother 1 2\n"
    rows = model_bench.records(log, "leg", 2)
    assert rows.tolist() == [[1, 2.5e-6], [2, -3]]


@pytest.mark.parametrize("line", ["leg 1", "leg 1 nan", "leg 1 2 3", "leg 1 x"])
def test_records_reject_garbled_lines(line):
    with pytest.raises(BenchError):
        model_bench.records(f"{line}\n", "leg", 2)


# FITS

def test_fit_legs_known_answer():
    fit = model_bench.fit_legs(np.array([leg_row(weights=(1, 2, 4, 8, 16, 30, 64), tracks=(1.01, 1, 1, 0.98))]))[0]
    # The unit is the sum of the binary legs over 127, here 125 units of 70 nA.
    unit = UNIT * 125 / 127
    assert fit["unit_a"] == pytest.approx(unit, rel=1e-9)
    assert fit["fixed_units"] == pytest.approx(85 * UNIT / unit, rel=1e-9)
    assert fit["weight5"] == pytest.approx(30 * UNIT / unit, rel=1e-9)
    assert fit["weight6"] == pytest.approx(64 * UNIT / unit, rel=1e-9)
    assert fit["half_units"] == pytest.approx(0.5 * UNIT / unit, rel=1e-9)
    assert fit["tree_ratio"] == pytest.approx(1.002, rel=1e-9)
    assert fit["idac_a"] == pytest.approx(149 * UNIT, rel=1e-9)
    assert fit["track0"] == pytest.approx(1.01, rel=1e-9)
    assert fit["track3"] == pytest.approx(0.98, rel=1e-9)


def test_fit_legs_rejects_probes_that_miss_idac():
    row = leg_row()
    row[2] *= 2
    with pytest.raises(BenchError):
        model_bench.fit_legs(np.array([row]))


@pytest.mark.parametrize("column", [1, 5, 11])
def test_fit_legs_rejects_a_dead_leg(column):
    row = leg_row()
    row[column] = 0
    with pytest.raises(BenchError):
        model_bench.fit_legs(np.array([row]))


def test_fit_legs_without_rows_fails():
    with pytest.raises(BenchError):
        model_bench.fit_legs(np.zeros((0, 16)))


def test_spreads_known_answer():
    # Bits 0 and 1 move by +-0.02 units in opposite directions, so the unit stays put. Each has a
    # sample variance of 0.02^2 4/3 over the four draws, and the Pelgrom coefficient averages
    # variance over weight across the seven bits: 0.02 sqrt((4/3)(1 + 1/2)/7).
    signs = [1, -1, 1, -1]
    rows = []
    for draw, sign in enumerate(signs):
        weights = [1 + 0.02 * sign, 2 - 0.02 * sign, 4, 8, 16, 32, 64]
        rows.append(leg_row(draw, weights=weights, tracks=(1 + 0.002 * sign, 1, 1, 1)))
    spread = model_bench.spreads(model_bench.fit_legs(np.array(rows)))
    assert spread["weight_pelgrom"] == pytest.approx(0.02 * np.sqrt(2 / 7), rel=1e-6)
    # One output of four moves by 0.2%, the other three not at all.
    assert spread["track"] == pytest.approx(0.002 * np.sqrt(4 / 15), rel=1e-6)
    assert spread["unit_rel"] == pytest.approx(0, abs=1e-12)


def test_spreads_need_three_draws():
    with pytest.raises(BenchError):
        model_bench.spreads(model_bench.fit_legs(np.array([leg_row(0), leg_row(1)])))


def test_fit_tree_known_answer():
    # 10 uA at code 64 gives 10.03 uA at SENSE; an incremental gain of 0.99 leaves 130 nA of offset.
    fit = {"tree_ratio": 1.003, "idac_a": 10e-6, "isense_a": 10.03e-6}
    ratio, offset, tau = model_bench.fit_tree(np.array([[0.99, 4.7e-7]]), fit)
    assert ratio == pytest.approx(0.99)
    assert offset == pytest.approx(130e-9, rel=1e-6)
    assert tau == pytest.approx(4.7e-7)


@pytest.mark.parametrize("row", [[0.5, 4.7e-7], [-1.0, 4.7e-7], [1.0, -4.7e-7], [1.0, 1e-3]])
def test_fit_tree_rejects_a_response_unlike_dc(row):
    fit = {"tree_ratio": 1.0, "idac_a": 10e-6, "isense_a": 10e-6}
    with pytest.raises(BenchError):
        model_bench.fit_tree(np.array([row]), fit)


def test_fit_tree_without_response_fails():
    with pytest.raises(BenchError):
        model_bench.fit_tree(np.zeros((0, 2)), {"tree_ratio": 1.0, "idac_a": 10e-6, "isense_a": 10e-6})


def test_fit_comparator_known_answer():
    offsets = np.array([[0, 1.0, 7.0], [1, -1.0, 7.0], [2, 3.0, 7.0]])
    mean, sigma, noise = model_bench.fit_comparator(offsets, np.array([[7e-4]]), 3)
    assert mean == pytest.approx(1e-3)
    assert sigma == pytest.approx(2e-3)
    assert noise == pytest.approx(1e-4)


def test_fit_comparator_missing_offset_or_noise_fails():
    offsets = np.array([[0, 1.0, 7.0], [1, -1.0, 7.0]])
    with pytest.raises(BenchError):
        model_bench.fit_comparator(offsets, np.array([[7e-4]]), 3)
    with pytest.raises(BenchError):
        model_bench.fit_comparator(np.vstack([offsets, [2, 0, 7]]), np.array([[-7e-4]]), 3)


def test_transistor_code():
    assert model_bench.transistor_code("x\ncode = 54\nerr_pct = 0.3\n") == 54
    with pytest.raises(BenchError):
        model_bench.transistor_code("DONE never rose, or too late to read the outputs\n")


# YIELD

def test_yield_figures_known_answer():
    target = 0.6 / 60e3
    rows = [nominal_parameters()] * 4
    outputs = np.full((4, 4), target)
    outputs[1, 2] *= 1.05
    outputs[2, 0] *= 0.975
    sense = np.array([target, target, target, target + 2 * UNIT])
    yield_pct, sense_pct = model_bench.yield_figures(rows, sense, outputs)
    assert yield_pct == pytest.approx(75)
    assert sense_pct == pytest.approx(75)


# MODEL IN ICARUS

def test_model_finds_the_code_of_the_target(tmp_path):
    # 10 uA is 142.857 units of 70 nA, so code 58 is nearest above 85 fixed units.
    codes, sense, outputs = model_bench.run_model(tmp_path, [nominal_parameters(), nominal_parameters(weight5=16.0)])
    assert codes[0] == 58
    assert sense[0] == pytest.approx(UNIT * (85 + 58), rel=1e-6)
    assert outputs[0] == pytest.approx([UNIT * (85 + 58)] * 4, rel=1e-6)
    # With half a weight on bit 5 the search ends at code 63 (47 units) and the rounding step
    # carries into bit 6.
    assert codes[1] == 64
    # An offset of two LSB at SENSE raises the code by two.
    # Two units of offset current in the tree lower it by two, and the outputs follow SENSE.
    codes, sense, outputs = model_bench.run_model(tmp_path / "offset", [
        nominal_parameters(offset_v=2 * 0.6 * UNIT / 1e-5),
        nominal_parameters(tree_offset_a=2 * UNIT, out_ratio1=1.01)])
    assert codes.tolist() == [60, 56]
    assert sense[1] == pytest.approx(UNIT * (85 + 56 + 2), rel=1e-6)
    assert outputs[1, 1] == pytest.approx(1.01 * sense[1], rel=1e-6)


def test_model_rejects_a_garbled_draws_file(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "model_rows", lambda parameters: "1 2 3\n")
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, [nominal_parameters()])
