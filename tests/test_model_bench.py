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


def test_header_at_sets_the_temperature():
    header = ".lib /kit/cornerMOShv.lib mos_ss\n.temp -40\n.param vdd=2.7\n"
    text = model_bench.header_at(header, 85)
    assert ".temp 85\n" in text and "-40" not in text
    assert ".param vdd=2.7\n" in text
    assert model_bench.header_temperature(header) == -40
    assert model_bench.header_temperature(text) == 85


@pytest.mark.parametrize("header", [".param vdd=2.7\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(BenchError):
        model_bench.header_at(header, 85)


def test_header_temperature_missing_fails():
    with pytest.raises(BenchError):
        model_bench.header_temperature(".param vdd=2.7\n")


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


def test_fit_offset_known_answer():
    mean, sigma, gain = model_bench.fit_offset([[1.0, 6.0], [-1.0, 7.0], [3.0, 8.0]], 3)
    assert mean == pytest.approx(1e-3)
    assert sigma == pytest.approx(2e-3)
    assert gain == pytest.approx(7.0)


def test_fit_offset_missing_draw_or_gain_fails():
    with pytest.raises(BenchError):
        model_bench.fit_offset([[1.0, 7.0], [-1.0, 7.0]], 3)
    with pytest.raises(BenchError):
        model_bench.fit_offset([[1.0, 7.0], [-1.0, 7.0], [3.0, 0.0]], 3)


def test_noise_estimate_known_answer():
    assert model_bench.noise_estimate(np.array([[7e-4]]), 7.0) == pytest.approx(1e-4)


@pytest.mark.parametrize("rows, gain", [(np.array([[-7e-4]]), 7.0), (np.zeros((0, 1)), 7.0), (np.array([[7e-4]]), 0.0)])
def test_noise_estimate_without_total_or_gain_fails(rows, gain):
    with pytest.raises(BenchError):
        model_bench.noise_estimate(rows, gain)


def test_figures_take_the_last_value_of_each_name():
    log = "vos_hit = 1\nvos_mv = 0.3\nsearch_runs = 7\nvos_mv = -0.45\npreamp_gain = 6.5\n"
    assert model_bench.figures(log, ["vos_mv", "preamp_gain"]) == [-0.45, 6.5]


@pytest.mark.parametrize("log", ["preamp_gain = 6.5\n", "vos_mv = x\npreamp_gain = 6.5\n",
                                 "vos_mv = nan\npreamp_gain = 6.5\n"])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(BenchError):
        model_bench.figures(log, ["vos_mv", "preamp_gain"])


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


# TEMPERATURE FIT

def fit_points(units):
    """(temperature, parameters) at each fit temperature, each with its own unit current."""
    points = []
    for temp, unit in zip(model_bench.FIT_TEMPERATURES, units):
        row = nominal_parameters(unit_a=unit, noise_v=1e-5)
        points.append((temp, row))
    return points


def test_temperature_table_rises_in_temperature():
    points = fit_points([60e-9, 70e-9, 80e-9, 90e-9])
    table = model_bench.temperature_table(points[::-1])
    assert table[:, 0].tolist() == list(model_bench.FIT_TEMPERATURES)
    assert table[:, 1] == pytest.approx([60e-9, 70e-9, 80e-9, 90e-9])
    assert table.shape[1] == 1 + len(model_bench.TEMPERATURE_FIELDS) == 19
    assert "offset_v" not in model_bench.TEMPERATURE_FIELDS
    assert table[0, 1 + model_bench.TEMPERATURE_FIELDS.index("weight6")] == 64


def test_temperature_table_short_repeated_or_garbled_fails():
    points = fit_points([60e-9, 70e-9, 80e-9, 90e-9])
    with pytest.raises(BenchError):
        model_bench.temperature_table(points[:3])
    with pytest.raises(BenchError):
        model_bench.temperature_table(points[:3] + [(points[2][0], points[3][1])])
    garbled = dict(points[3][1], tau_s=float("nan"))
    with pytest.raises(BenchError):
        model_bench.temperature_table(points[:3] + [(points[3][0], garbled)])
    missing = dict(points[3][1])
    del missing["noise_v"]
    with pytest.raises(BenchError):
        model_bench.temperature_table(points[:3] + [(points[3][0], missing)])


def test_model_follows_the_temperature_fit(tmp_path):
    # 10 uA over 85 fixed units gives code 40 at 80 nA and code 82 at 60 nA (81.67 codes). Halfway
    # from 27 to 85 C the unit is 70 nA, which gives code 58; beyond 125 C the 125 C row holds.
    table = model_bench.temperature_table(fit_points([50e-9, 80e-9, 60e-9, 100e-9]))
    np.savetxt(tmp_path / "fit.txt", table)
    draws = tmp_path / "draws.txt"
    draws.write_text(model_bench.model_rows([nominal_parameters()]))
    codes = {}
    for temp in (56, 200, -100):
        log = model_bench.run_icarus(tmp_path / str(temp), "startup_tb.sv", [
            f"+draws={draws}", f"+temperature_fit={tmp_path / 'fit.txt'}", f"+temp_c={temp}"])
        codes[temp] = int(model_bench.records(log, "startup", 9)[0, 1])
    assert codes == {56: 58, 200: 15, -100: 115}


def test_model_rejects_a_short_temperature_fit(tmp_path):
    (tmp_path / "fit.txt").write_text("-40 1e-7 85\n")
    draws = tmp_path / "draws.txt"
    draws.write_text(model_bench.model_rows([nominal_parameters()]))
    with pytest.raises(BenchError):
        model_bench.run_icarus(tmp_path, "startup_tb.sv", [f"+draws={draws}", f"+temperature_fit={tmp_path / 'fit.txt'}"])


# TRACKING RECORDS

def test_sense_current_and_vref_known_answer():
    row = nominal_parameters(tree_ratio=0.99, tree_offset_a=80e-9, offset_v=1e-3)
    # Code 5 is bits 0 and 2, five units above the 85 fixed ones.
    assert model_bench.sense_current(row, 5) == pytest.approx(0.99 * UNIT * 90 + 80e-9)
    # A comparator that decides 1 mV high needs VREF 1 mV lower for the same threshold.
    assert model_bench.vref_for(row, 1e-5) == pytest.approx(0.6 - 1e-3)
    assert model_bench.step_units(row, 63) == pytest.approx(1.0)
    assert model_bench.step_units(nominal_parameters(weight6=63.6), 63) == pytest.approx(0.6)


def test_hold_cases_known_answer():
    row = nominal_parameters(weight6=64.2, offset_v=0.5e-3)
    cases = model_bench.hold_cases(row, 54)
    names = [case["name"] for case in cases]
    assert len(cases) == 14 and len(set(names)) == 14
    by_name = dict(zip(names, cases))
    volts = UNIT * 60e3

    half = by_name["half_code_from_54"]
    assert half["start_code"] == 54 and by_name["half_code_from_55"]["start_code"] == 55
    assert half["test_vref"] == pytest.approx(volts * (85 + 54.5) - 0.5e-3)
    assert half["lead_vref"] == pytest.approx(volts * (85 + 54.25) - 0.5e-3)
    assert by_name["half_code_from_55"]["lead_vref"] == pytest.approx(volts * (85 + 54.75) - 0.5e-3)

    # Measured weights: a step of 1.2 units, edges 0.625 above 63 and below 64.
    assert by_name["measured_up_edge_from_63"]["test_vref"] == pytest.approx(volts * (85 + 63.625) - 0.5e-3)
    assert by_name["measured_down_edge_from_64"]["test_vref"] == pytest.approx(volts * (85 + 63.575) - 0.5e-3)
    assert by_name["measured_middle_from_63"]["test_vref"] == pytest.approx(volts * (85 + 63.6) - 0.5e-3)

    # Forced DNL: bit 6 is the lower bits and 1.5 units, whatever it measured.
    forced = by_name["forced_dnl_middle_from_64"]
    assert model_bench.step_units(forced["parameters"], 63) == pytest.approx(1.5)
    assert forced["parameters"]["weight6"] == pytest.approx(64.5)
    assert row["weight6"] == 64.2
    assert by_name["forced_dnl_down_edge_from_63"]["test_vref"] == pytest.approx(volts * (85 + 63.875) - 0.5e-3)
    assert by_name["forced_dnl_up_edge_from_64"]["lead_vref"] == pytest.approx(volts * (85 + 64.25) - 0.5e-3)


def test_hold_cases_without_a_code_above_fail():
    with pytest.raises(BenchError):
        model_bench.hold_cases(nominal_parameters(), 127)


def ramp_rows(sensed, tracked, held):
    return np.column_stack([np.arange(len(sensed)), np.full(len(sensed), 54), sensed, tracked, held])


def test_temperature_figures_take_the_worst_magnitude():
    first = ramp_rows([0.2, -0.9, 0.4], [0.1, -0.6, 0.3], [0.0, 2.0, 5.5])
    second = ramp_rows([0.5, 0.7, -0.1], [0.4, 0.5, 0.0], [0.0, -6.5, -11.0])
    expected = (0.9, 0.6, 11.0)
    assert model_bench.temperature_figures([(125, False, first), (-40, True, second)]) == pytest.approx(expected)
    assert model_bench.temperature_figures([(-40, True, second), (125, False, first)]) == pytest.approx(expected)


def test_temperature_figures_without_ramps_fail():
    with pytest.raises(BenchError):
        model_bench.temperature_figures([])
    with pytest.raises(BenchError):
        model_bench.temperature_figures([(125, False, np.zeros((0, 5)))])


def test_write_curve_keeps_every_ramp(tmp_path):
    first = ramp_rows([0.2, -0.9], [0.1, -0.6], [0.0, 2.0])
    second = ramp_rows([0.5, 0.7, -0.1], [0.4, 0.5, 0.0], [0.0, -6.5, -11.0])
    path = tmp_path / "tracking.dat"
    model_bench.write_curve(path, [(125, False, first), (-40, True, second)])
    table = np.loadtxt(path)
    assert table.shape == (5, 7)
    assert table[:, 0].tolist() == [125, 125, -40, -40, -40]
    assert table[:, 1].tolist() == [0, 0, 1, 1, 1]
    assert table[4, 6] == pytest.approx(-11.0)


# TRACKING IN ICARUS

def test_hold_counts_the_steps_to_a_target_in_both_directions(tmp_path):
    # With the offset in VREF, a target 3.25 units above code 40 ends 0.25 above code 43, and one
    # 2.25 units below code 41 ends 0.25 below code 39; a sign slip on the offset (0.24 unit here)
    # would take one more step.
    row = nominal_parameters(offset_v=1e-3)
    lsb = UNIT

    def case(start, lead_units, target_units):
        return {"name": f"from_{start}", "parameters": row, "start_code": start,
                "lead_vref": model_bench.vref_for(row, model_bench.sense_current(row, start) + lead_units * lsb),
                "test_vref": model_bench.vref_for(row, model_bench.sense_current(row, 40) + target_units * lsb)}

    changes, finals = model_bench.run_hold(tmp_path, [case(40, 0.25, 3.25), case(41, -0.25, -1.25)], tests=60)
    assert changes.tolist() == [3, 2]
    assert finals.tolist() == [43, 39]


def test_hold_rejects_a_case_that_started_elsewhere(tmp_path):
    row = nominal_parameters()
    vref = model_bench.vref_for(row, model_bench.sense_current(row, 40) + 0.25 * UNIT)
    case = {"name": "wrong", "parameters": row, "start_code": 41, "lead_vref": vref, "test_vref": vref}
    with pytest.raises(BenchError, match="started at code 40"):
        model_bench.run_hold(tmp_path, [case], tests=10)


def test_temperature_ramps_follow_the_fit(tmp_path, monkeypatch):
    # The unit holds below 27 C and rises towards 85 C so that the ideal code falls by about two
    # codes a degree. Warming to 29 C the tracker steps down to the code within the window, and
    # the held trim's outputs end high by the unit's rise; cooling to 25 C nothing moves.
    monkeypatch.setattr(model_bench, "RAMP_ENDS", (29.0, 25.0))
    monkeypatch.setattr(model_bench, "DEGREE_NS", 200e3)
    monkeypatch.setattr(model_bench, "SETTLE_NS", 100e3)
    cold, hot = 1e-5 / 139.2, 1e-5 / 81
    table = model_bench.temperature_table(fit_points([cold, cold, hot, hot]))
    runs = model_bench.run_temperature(tmp_path, table, 0.0)
    assert [(end, tied) for end, tied, _ in runs] == [(29, False), (29, True), (25, False), (25, True)]

    warm = cold + (hot - cold) * 2 / 58
    ideal = 1e-5 / warm - 85
    for _, _, rows in runs[:2]:
        assert len(rows) == 4
        assert rows[0, 1] == 54 and rows[0, 2] == pytest.approx(-0.2, abs=1e-3)
        assert rows[-1, 1] == np.floor(ideal + 0.625)
        assert rows[-1, 2] == pytest.approx(rows[-1, 1] - ideal, abs=1e-3)
        assert rows[-1, 4] == pytest.approx(100 * (warm * 139 * 60e3 / 0.6 - 1), rel=1e-3)
    for _, _, rows in runs[2:]:
        assert rows[:, 1].tolist() == [54] * 4
        assert rows[:, 4] == pytest.approx(rows[:, 3])
        assert rows[:, 2] == pytest.approx(-0.2, abs=1e-3)
