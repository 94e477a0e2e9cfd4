import math
import re
import subprocess

import pytest

from decks import CASES, ROOT, run_deck

TOP = "$ROOT/circuits/lavbiascal.spice"

# Stand-in tops: an ideal DAC of 94 fixed units and the trim word, 80.3 nA a
# unit, 0.2%/V of VDDA and 0.4%/V of output voltage.
UNIT = 80.3e-9
FIXED = 94
LINE = 0.002
SLOPE = 0.004
TARGET = 0.6 / 60e3


@pytest.fixture(scope="module", autouse=True)
def compiled_sar():
    subprocess.run(["make", "-C", str(ROOT), "sar"], check=True, capture_output=True)


def stand_in(variant):
    return {TOP: CASES / f"stub_top_{variant}.spice"}


def search(vdda):
    """Code that the rounding search settles on for the stand-in top."""
    scale = 1 + LINE * (vdda - 2.7)
    for code in range(128):
        if UNIT * (FIXED + code + 0.5) * scale * 60e3 > 0.6:
            return code
    return 127


# CALIBRATE

@pytest.mark.parametrize("variant", ["a", "b"])
def test_calibrate_known_answer(variant, tmp_path):
    figures, log = run_deck("benches/calibrate.sp", tmp_path, stand_in(variant))
    code = search(3.3)
    current = UNIT * (FIXED + code) * (1 + LINE * 0.6)
    errors = [abs(current / TARGET - 1), abs(1.02 * current * (1 + LINE * 0.6) / TARGET - 1),
              abs(0.97 * current / TARGET - 1), abs(current / TARGET - 1)]
    assert figures["code"] == code, log
    assert figures["err_pct"] == pytest.approx(100 * max(errors), abs=0.01)
    # The deck takes the LSB as the sensed current over its own count of fixed
    # units and the code, which differs from the stand-in's count.
    fixed = float(re.search(r"^\.param nfixed=(\d+)", (ROOT / "benches" / "calibrate.sp").read_text(), re.M)[1])
    lsb = current / (fixed + code)
    assert figures["sense_lsb"] == pytest.approx(abs(current - TARGET) / lsb, rel=0.01)
    # The flag rises at 2.2 V, 7.67 us; DONE rises on the 30th clock edge
    # after it. VDDA reaches 2.7 V at 9.18 us.
    assert figures["done_us"] == pytest.approx(37.5025 - (1 + 10 * 2.7 / 3.3), abs=0.05)


def test_calibrate_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/calibrate.sp", tmp_path, stand_in("dead"))
    assert "done_us" not in figures
    assert "err_pct" not in figures


# LINE AND COMPLIANCE

def held_cells(folder, *changes):
    """Stand-in cells of the bias path, with (old, new) text changes for a variant."""
    text = (CASES / "stub_top_held.spice").read_text()
    for old, new in changes:
        if old not in text:
            raise ValueError(f"stub_top_held.spice does not hold {old}")
        text = text.replace(old, new)
    path = folder / "stub_top_held.spice"
    path.write_text(text)
    return [path]


# Swapping two ports of the tree moves the line and slope outliers to other outputs.
SWAPPED = ("EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE", "EN_H IOUT0 IOUT2 IOUT3 IOUT1 SENSE")


@pytest.mark.parametrize("changes", [[], [SWAPPED]])
def test_line_known_answer(changes, tmp_path):
    figures, log = run_deck("benches/line.sp", tmp_path, cells=held_cells(tmp_path, *changes))
    assert figures["code"] == search(2.7), log
    # One output has the line sensitivity twice.
    rise = (1 + LINE * 0.9) ** 2
    fall = ((1 + LINE * (2.45 - 2.7)) / (1 + LINE * 0.9)) ** 2
    assert figures["dev_pct"] == pytest.approx(100 * (rise - 1), rel=0.01), log
    assert figures["low_pct"] == pytest.approx(100 * (1 - fall), rel=0.01)


def test_line_without_held_trim_at_low_supply(tmp_path):
    figures, log = run_deck("benches/line.sp", tmp_path, cells=held_cells(tmp_path, ("flag=2.2", "flag=2.5")))
    assert figures["dev_pct"] == pytest.approx(100 * ((1 + LINE * 0.9) ** 2 - 1), rel=0.01), log
    assert "low_pct" not in figures


@pytest.mark.parametrize("changes", [[], [SWAPPED]])
def test_compliance_known_answer(changes, tmp_path):
    figures, log = run_deck("benches/compliance.sp", tmp_path, cells=held_cells(tmp_path, *changes))
    assert figures["code"] == search(2.7), log
    assert figures["dev_pct"] == pytest.approx(100 * 2 * SLOPE * 1.8, rel=0.01), log


@pytest.mark.parametrize("deck", ["benches/line.sp", "benches/compliance.sp"])
@pytest.mark.parametrize("change, message", [
    (("flag=2.2", "flag=5"), "CORE_OK was low"),
    (("unit=80.3n", "unit=8.03n"), "SENSE never crossed VREF"),
    (("lag=20n", "lag=3u"), "SENSE had not settled"),
], ids=["supply_flag_low", "sense_below_vref", "sense_unsettled"])
def test_line_and_compliance_without_valid_search(deck, change, message, tmp_path):
    figures, log = run_deck(deck, tmp_path, cells=held_cells(tmp_path, change))
    assert message in log, log
    assert "dev_pct" not in figures
    assert "code" not in figures


# POWER

def test_power_known_answer(tmp_path):
    figures, log = run_deck("benches/power.sp", tmp_path, stand_in("a"))
    code = search(3.3)
    sense = UNIT * (FIXED + code) * (1 + LINE * 0.6)
    assert figures["idda_ua"] == pytest.approx(47 + 1e6 * sense, abs=0.05), log
    # 20 uA of the stand-in and a little for the output buffers, less what the
    # 100 nF decoupling gives up as VDDD sags by 20 uV.
    assert 19.9 <= figures["iddd_analog_ua"] <= 20.3
    assert "iddd_ua" not in figures


def test_power_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/power.sp", tmp_path, stand_in("dead"))
    assert "iddd_analog_ua" not in figures
    assert "idda_ua" not in figures


# RECYCLE

def test_recycle_known_answer(tmp_path):
    figures, log = run_deck("benches/recycle.sp", tmp_path, stand_in("a"))
    assert figures["cleared"] == 1, log
    assert figures["code"] == search(3.3)
    assert figures["code_step"] == 0
    # The second ramp starts 50 clocks after the first, so it ends alike.
    assert figures["done_us"] == pytest.approx(37.5025 - (1 + 10 * 2.7 / 3.3), abs=0.05)


def test_recycle_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/recycle.sp", tmp_path, stand_in("dead"))
    assert "cleared" not in figures
    assert "done_us" not in figures


# SUPPLY ORDER

def test_supply_order_known_answer(tmp_path):
    figures, log = run_deck("benches/supply_order.sp", tmp_path, stand_in("order"))
    assert figures["off_first_ua"] == pytest.approx(0, abs=1e-4), log
    assert figures["trim_first_v"] == pytest.approx(0, abs=1e-3)
    assert figures["off_lost_ua"] == pytest.approx(0, abs=1e-4)
    assert figures["trim_lost_v"] == pytest.approx(0, abs=1e-3)
    # EN and the flag follow VDDD past 0.6 V near 17.1 us, and DONE rises on the 30th
    # clock edge after it. VDDD reaches its value at 18 us.
    assert figures["done_us"] == pytest.approx(46.5025 - 18, abs=0.05)
    code = search(3.3)
    current = UNIT * (FIXED + code) * (1 + LINE * 0.6)
    worst = max(abs(current / TARGET - 1), abs(1.02 * current * (1 + LINE * 0.6) / TARGET - 1),
                abs(0.97 * current / TARGET - 1))
    assert figures["err_pct"] == pytest.approx(100 * worst, abs=0.01)
    # The supplies' rise and the fall run at trtol 1, the rest at 7.
    assert log.count("Reducing trtol to 1") == 2
    assert log.count("Override trtol to 7") == 2


def test_supply_order_sees_outputs_and_trim_held_without_vddd(tmp_path):
    figures, log = run_deck("benches/supply_order.sp", tmp_path, stand_in("unheld"))
    # Code 0 leaves 94 units in each of four outputs, and the top bit at VDDA.
    assert figures["off_first_ua"] == pytest.approx(4 * 1e6 * UNIT * FIXED * (1 + LINE * 0.6), rel=0.03), log
    assert figures["trim_first_v"] == pytest.approx(3.3, abs=0.01)
    assert figures["off_lost_ua"] > 30
    assert figures["trim_lost_v"] == pytest.approx(3.3, abs=0.01)


def test_supply_order_without_supply_flag_gives_no_search_figures(tmp_path):
    figures, log = run_deck("benches/supply_order.sp", tmp_path, stand_in("dead"))
    assert "done_us" not in figures, log
    assert "err_pct" not in figures
# FIRST DECISION

def first_target(threshold, offset=1.2):
    """VREF that the deck sets from the stand-in's SENSE at code 64, and the code it ends on."""
    scale = 1 + LINE * 0.6
    held = UNIT * (FIXED + 64) * scale * 60e3
    fixed = 85
    vref = held / (fixed + 64) * (fixed + threshold + offset)
    for code in range(128):
        if UNIT * (FIXED + code + 0.5) * scale * 60e3 > vref:
            return vref, code
    return vref, 127


@pytest.mark.parametrize("threshold", [64, 96])
def test_first_decision_known_answer(threshold, tmp_path):
    deck = (ROOT / "benches" / "first_decision.sp").read_text().replace(
        "threshold=64", f"threshold={threshold}")
    copy = tmp_path / "first_decision.sp"
    copy.write_text(deck)
    figures, log = run_deck(copy, tmp_path, stand_in("a"))
    vref, code = first_target(threshold)
    current = UNIT * (FIXED + code) * (1 + LINE * 0.6)
    assert figures["held_code"] == 64, log
    assert figures["vref_v"] == pytest.approx(vref, rel=1e-4)
    assert figures["code"] == code
    assert figures["sense_lsb"] == pytest.approx(abs(current - vref / 60e3) / (current / (85 + code)), rel=0.01)
    assert figures["first_error_lsb"] < 0.01


def test_first_decision_sees_unsettled_sense(tmp_path):
    figures, log = run_deck("benches/first_decision.sp", tmp_path, stand_in("overshoot"))
    # SENSE is 1% high at the first decision, 1.49 LSB of the deck's 149 units at code 64,
    # so bit 6 is cleared and the search ends at 64 against a target of 65.2.
    assert figures["first_error_lsb"] == pytest.approx(1.49, rel=0.01), log
    assert figures["code"] == 64
    assert figures["sense_lsb"] == pytest.approx(1.2, rel=0.01)


def test_first_decision_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/first_decision.sp", tmp_path, stand_in("dead"))
    assert "sense_lsb" not in figures
    assert "first_error_lsb" not in figures


# SLOW RAMP

def test_slow_ramp_known_answer(tmp_path):
    stub = tmp_path / "stub_top_flag.spice"
    stub.write_text((CASES / "stub_top_a.spice").read_text().replace("flag=2.2", "flag=2.45"))
    figures, log = run_deck("benches/slow_ramp.sp", tmp_path, {TOP: stub})
    # The flag rises at 2.45 V, 681.6 us into the ramp, and DONE 30 clocks later at 2.558 V.
    # The code is then held up to 3.6 V.
    assert figures["trip_v"] == pytest.approx(2.45, abs=0.005), log
    assert figures["search_v"] == pytest.approx(2.558, abs=0.005)
    code = search(figures["search_v"])
    assert figures["code"] == code
    current = UNIT * (FIXED + code) * (1 + LINE * 0.9)
    assert figures["sense_lsb"] == pytest.approx(abs(current - TARGET) / (current / (85 + code)), rel=0.01)


def test_slow_ramp_flag_before_the_clock_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/slow_ramp.sp", tmp_path, stand_in("a"))
    assert "last rose before the clock started" in log
    assert "sense_lsb" not in figures


def test_slow_ramp_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/slow_ramp.sp", tmp_path, stand_in("dead"))
    assert "sense_lsb" not in figures, log
    assert "code" not in figures


# TRACK

def test_track_known_answer(tmp_path):
    figures, log = run_deck("benches/track.sp", tmp_path, stand_in("track"))
    # Code 64 is held before the first decision, the search ends on 63, and three steps inside
    # UPD take the code to 66 against a target of 64 x 151/149 codes of the deck's 85 fixed units.
    assert figures["held_code"] == 64, log
    assert figures["start_code"] == 63
    assert figures["end_code"] == 66
    assert figures["outside_changes"] == 0
    target = (FIXED + 64) * (85 + 66) / (85 + 64)
    assert figures["follow_lsb"] == pytest.approx((target - FIXED - 66) * (85 + 66) / (FIXED + 66), rel=0.01)
    # IOUT2 drops by 0.045% in each amplify phase, more than IOUT1 rises (0.03%).
    assert figures["quiet_pct"] == pytest.approx(0.045, rel=0.01)
    # The outputs lag the code by 0.5 us, so after 2 us the step of 1/158 is e^-4 short.
    assert figures["settle_pct"] == pytest.approx(100 * math.exp(-4) / (FIXED + 64), rel=0.02)


def test_track_sees_a_step_after_upd_falls(tmp_path):
    # UPD of two clocks ends before the step lands 2.2 us after it rises. The stand-in's
    # ripple is swapped, so the larger one is now IOUT1's rise.
    deck = (ROOT / "benches" / "track.sp").read_text().replace("tupd_high=5u", "tupd_high=2u")
    copy = tmp_path / "track.sp"
    copy.write_text(deck)
    stub = tmp_path / "stub_top_swapped.spice"
    stub.write_text((CASES / "stub_top_track.spice").read_text().replace("rise=3e-4 fall=4.5e-4", "rise=4.5e-4 fall=3e-4"))
    figures, log = run_deck(copy, tmp_path, {TOP: stub})
    assert figures["outside_changes"] > 0, log
    assert figures["quiet_pct"] == pytest.approx(0.045, rel=0.01)


def test_track_without_supply_flag_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/track.sp", tmp_path, stand_in("dead"))
    for name in ("follow_lsb", "quiet_pct", "settle_pct", "outside_changes"):
        assert name not in figures, log
