import math

import pytest

from decks import CASES, run_deck


def cells(*names):
    return [CASES / f"stub_cells_{name}.spice" for name in names]


def missing(figures, name):
    return name not in figures or not math.isfinite(figures[name])


def errors(log):
    return [line for line in log.splitlines() if line.lower().startswith(("error", "warning from checkvalid"))]


def reference(folder, body, vdd=3.3, vddd=1.2):
    """Figures of a small deck of kit devices, for answers that the deck's own loads set."""
    folder.mkdir()
    deck = folder / "reference.sp"
    deck.write_text(f"reference\n{body}\n.end\n")
    figures, log = run_deck(deck, folder, vdd=vdd, vddd=vddd)
    assert not errors(log), log
    return figures


# CORE

def test_core_known_answer(tmp_path):
    figures, log = run_deck("benches/core.sp", tmp_path, cells=cells("core", "monitor", "dac"))
    assert not errors(log), log
    assert figures["iunit_na"] == pytest.approx(80, abs=0.05)
    # The deck counts 85 fixed units, so 10 uA is 125 units less 85.
    assert figures["code_10ua"] == pytest.approx(40, abs=0.05)
    assert figures["loop_gain"] == pytest.approx(0.4, abs=0.002)
    # Own 4 uA, mirror 0.8333 uA, IBIAS 1.0417 uA and ICORE 0.5 uA.
    assert figures["idd_core_ua"] == pytest.approx(6.375, abs=0.005)
    assert figures["ibias_ua"] == pytest.approx(1.25 * 0.5 / 0.6, abs=0.001)
    assert figures["vclamp_v"] == pytest.approx(0.55 * 3.3, abs=0.001)
    # The IDAC figure is the load diode at code 127 (17.68 uA), not at code 0 (7.52 uA).
    diode = "XL{0} {0} {0} 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1\nI{0} 0 {0} {1}"
    loads = reference(tmp_path / "reference", "\n".join([diode.format("top", "17.68u"), diode.format("bottom", "7.52u"),
                      ".control", "op", "let top_v = v(top)", "let bottom_v = v(bottom)",
                      'echo "top_v = $&top_v"', 'echo "bottom_v = $&bottom_v"', ".endc"]))
    assert loads["top_v"] - loads["bottom_v"] > 0.02
    assert figures["vidac_v"] == pytest.approx(loads["top_v"], abs=0.001)


def test_core_probe_without_loop_gives_no_loop_gain(tmp_path):
    figures, log = run_deck("benches/core.sp", tmp_path, cells=cells("core_dead", "monitor", "dac"))
    assert missing(figures, "loop_gain"), log
    assert figures["ibias_ua"] == pytest.approx(0, abs=1e-6)


def test_core_dac_without_code_gives_no_code(tmp_path):
    figures, log = run_deck("benches/core.sp", tmp_path, cells=cells("core", "monitor", "dac_dead"))
    assert figures["iunit_na"] == pytest.approx(0, abs=1e-6), log
    assert missing(figures, "code_10ua")


# CORE START-UP

@pytest.mark.parametrize("vdd, check, ratio", [(3.3, 2.7, 0.9), (2.7, 2.65, 2.65 / 2.7)])
def test_core_start_known_answer(vdd, check, ratio, tmp_path):
    # IBIAS follows VDDA/3 V up to 3 V and is flat above.
    figures, log = run_deck("benches/core_start.sp", tmp_path, vdd=vdd, cells=cells("core", "monitor", "dac"))
    assert not errors(log), log
    assert figures["check_v"] == check
    assert figures["i_ratio"] == pytest.approx(ratio, abs=0.002)


def test_core_start_without_current_gives_no_ratio(tmp_path):
    figures, log = run_deck("benches/core_start.sp", tmp_path, cells=cells("core_dead", "monitor", "dac"))
    assert missing(figures, "i_ratio"), log


# SUPPLY MONITOR

@pytest.mark.parametrize("vdd, vddd", [(3.3, 1.2), (2.7, 1.08)])
def test_monitor_known_answer(vdd, vddd, tmp_path):
    figures, log = run_deck("benches/monitor.sp", tmp_path, vdd=vdd, vddd=vddd, cells=cells("core", "monitor"))
    assert not errors(log), log
    assert figures["trip_v"] == pytest.approx(2.5, abs=0.002)
    assert figures["vddd_trip_v"] == pytest.approx((0.85 + math.sqrt(0.7225 + 0.4 * vddd)) / 2, abs=0.002)
    assert figures["hold_v"] == pytest.approx(0.6, abs=0.002)


def test_monitor_without_flag_gives_no_trip(tmp_path):
    figures, log = run_deck("benches/monitor.sp", tmp_path, cells=cells("core", "monitor_dead"))
    for name in ["trip_v", "vddd_trip_v", "hold_v"]:
        assert missing(figures, name), log


# MIRROR TREE

def follower_margin(loop):
    """Phase margin of loop/((1 + jf/1 MHz)(1 + jf/10 MHz))."""
    low, high = 1e5, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if loop / abs((1 + 1j * middle / 1e6) * (1 + 1j * middle / 1e7)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1e7))


def settle(lag, pole=None, time=2.0):
    """LSB of a 32-LSB step left after time (us) behind one lag, or two with SENSE's own pole."""
    if pole is None:
        return 32 * math.exp(-time / lag)
    return 32 * (lag * math.exp(-time / lag) - pole * math.exp(-time / pole)) / (lag - pole)


# Loop gain, SENSE rise and fall lags, IOUT rise and fall lags (us), IOUT over IDAC. The worst
# step is SENSE rising for a, IOUT falling for b, IOUT rising for c and SENSE falling for d.
TREES = {"a": (10, 0.6, 0.45, 0.4, 0.5, 0.98), "b": (20, 0.2, 0.25, 0.45, 0.6, 1.03),
         "c": (15, 0.25, 0.2, 0.55, 0.4, 1.0), "d": (10, 0.35, 0.55, 0.45, 0.4, 0.95)}


@pytest.mark.parametrize("variant", TREES)
def test_tree_known_answer(variant, tmp_path):
    loop, sense_rise, sense_fall, out_rise, out_fall, ratio = TREES[variant]
    figures, log = run_deck("benches/tree.sp", tmp_path, cells=cells(f"tree_{variant}"))
    assert not errors(log), log
    # SENSE has 60 kOhm and 5 pF of its own, a 0.3 us pole.
    errors_lsb = [settle(sense_rise, 0.3), settle(sense_fall, 0.3), settle(out_rise), settle(out_fall)]
    worst = max(errors_lsb)
    assert sorted(errors_lsb)[-2] < 0.8 * worst
    # The DAC's switches move the step about 12 ns late, which adds up to 3%.
    assert figures["settle_lsb"] == pytest.approx(worst, rel=0.04)
    assert figures["pm_deg"] == pytest.approx(follower_margin(loop), abs=0.5)
    assert figures["iout_ua"] == pytest.approx(10 * ratio, abs=0.01)
    # IDAC sits 1 V above a root of 1 kOhm over one plus the loop gain, and the gate 0.7 V above
    # a lift of 100 times the root, for an IDAC within 10% of 10 uA.
    root = 10e-6 * 1e3 / (1 + loop)
    assert figures["idac_v"] == pytest.approx(1 + root, abs=0.1 * root)
    assert figures["gate_v"] == pytest.approx(0.7 + 100 * root, abs=10 * root)
    assert figures["casc_v"] == pytest.approx(1.1, abs=1e-4)


def test_tree_without_loop_or_outputs_gives_no_margin_or_settling(tmp_path):
    figures, log = run_deck("benches/tree.sp", tmp_path, cells=cells("tree_dead"))
    assert missing(figures, "pm_deg"), log
    assert missing(figures, "settle_lsb")


# LEVEL SHIFTER

# Rise and fall delays (ns), VDDA current with OUT high and low (nA).
SHIFTERS = {"a": (40, 25, 30, 12), "b": (25, 60, 9, 21)}


@pytest.mark.parametrize("variant", ["a", "b"])
def test_shifter_known_answer(variant, tmp_path):
    rise, fall, high, low = SHIFTERS[variant]
    figures, log = run_deck("benches/shifter.sp", tmp_path, cells=cells(f"shifter_{variant}"))
    assert not errors(log), log
    assert figures["delay_ns"] == pytest.approx(max(rise, fall), abs=0.5)
    assert figures["static_na"] == pytest.approx(max(high, low), abs=0.2)
    assert figures["hold_ok"] == 1


def test_shifter_without_falling_edge_gives_no_delay(tmp_path):
    figures, log = run_deck("benches/shifter.sp", tmp_path, cells=cells("shifter_stuck"))
    assert missing(figures, "delay_ns"), log
    assert figures["hold_ok"] == 0


# COMPARATOR OFFSET

# Offset (mV), preamplifier gain, and what the search reports: the middle of its last
# 0.1 mV bracket and the number of decisions.
COMPARATORS = {"a": (0.37, 20, 0.35, 5), "b": (-1.13, 35, -1.15, 7)}


@pytest.mark.parametrize("variant", ["a", "b"])
def test_offset_known_answer(variant, tmp_path):
    offset, gain, found, runs = COMPARATORS[variant]
    figures, log = run_deck("benches/offset.sp", tmp_path, vddd=1.08, cells=cells(f"comparator_{variant}", "core"))
    assert not errors(log), log
    assert figures["vos_mv"] == pytest.approx(found, abs=1e-6)
    assert figures["vos_mv"] == pytest.approx(offset, abs=0.051)
    assert figures["preamp_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["search_runs"] == runs
    # The stand-in core gives VCLAMP at 0.55 VDDA.
    assert figures["vclamp_v"] == pytest.approx(0.55 * 3.3, abs=1e-4)


def test_offset_without_decision_gives_no_offset(tmp_path):
    figures, log = run_deck("benches/offset.sp", tmp_path, vddd=1.08, cells=cells("comparator_dead", "core"))
    assert missing(figures, "vos_mv"), log
    assert missing(figures, "preamp_gain")
    assert missing(figures, "vclamp_v")
    assert figures["search_runs"] == 1


def test_offset_beyond_the_search_gives_no_offset(tmp_path):
    figures, log = run_deck("benches/offset.sp", tmp_path, vddd=1.08, cells=cells("comparator_far", "core"))
    assert not errors(log), log
    assert missing(figures, "vos_mv")
    assert figures["preamp_gain"] == pytest.approx(20, rel=1e-3)
    assert figures["search_runs"] == 8


# COMPARATOR DC

# VCLAMP from the stand-in core is 0.55 VDDA, and each stand-in clamps its own drop below it.
@pytest.mark.parametrize("variant, clamp", [("a", 0.55 * 3.3 - 0.65), ("b", 0.55 * 3.3 - 0.75)])
def test_comparator_dc_known_answer(variant, clamp, tmp_path):
    figures, log = run_deck("benches/comparator_dc.sp", tmp_path, cells=cells(f"comparator_{variant}", "core"))
    assert not errors(log), log
    assert figures["clamp_v"] == pytest.approx(clamp, abs=1e-4)
    assert figures["vclamp_v"] == pytest.approx(0.55 * 3.3, abs=1e-4)
    # Threshold voltages from sweeps of the same devices, at 100 nA times W/L.
    sweeps = reference(tmp_path / "reference", "\n".join([
        "Vdd vddd 0 {vddd}", "Vn gate_n 0 0", "Vp gate_p 0 0",
        "XMn gate_n gate_n 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1",
        "XMp gate_p gate_p vddd vddd sg13_lv_pmos w=3u l=1u ng=1 m=1",
        ".control", "dc Vn 0 1 1m", "meas dc vtn find v(gate_n) when i(Vn)=-100n",
        "dc Vp 0 1.2 1m", "meas dc vgp find v(gate_p) when i(Vp)=300n", ".endc"]))
    assert figures["vtn_v"] == pytest.approx(sweeps["vtn"], abs=1e-3)
    assert figures["vtp_v"] == pytest.approx(1.2 - sweeps["vgp"], abs=1e-3)
    assert figures["vtsum_v"] == pytest.approx(sweeps["vtn"] + 1.2 - sweeps["vgp"], abs=2e-3)


def test_comparator_dc_without_inner_node_gives_no_clamp(tmp_path):
    figures, log = run_deck("benches/comparator_dc.sp", tmp_path, cells=cells("comparator_dead", "core"))
    assert missing(figures, "clamp_v"), log


# COMPARATOR PARKED

# Decisions for +0.5 mV and -0.5 mV, leakage (nA), and the charge of one decision: leakage
# over the 3 us window and the amplify current over 0.503 us.
PARKED = {"a": (1, 0, 40, 40e-9 * 3e-6 + 1e-6 * 0.503e-6), "b": (1, 1, 15, 15e-9 * 3e-6 + 2e-6 * 0.503e-6)}


@pytest.mark.parametrize("variant", ["a", "b"])
def test_comparator_park_known_answer(variant, tmp_path):
    high, low, leak, charge = PARKED[variant]
    figures, log = run_deck("benches/comparator_park.sp", tmp_path, cells=cells(f"comparator_{variant}", "core"))
    assert not errors(log), log
    assert figures["dec_pos"] == high
    assert figures["dec_neg"] == low
    assert figures["iddd_na"] == pytest.approx(leak, abs=0.1)
    assert figures["edec_pj"] == pytest.approx(1e12 * charge * 1.2, abs=0.002)
    assert figures["vclamp_v"] == pytest.approx(0.55 * 3.3, abs=1e-4)


def test_comparator_park_without_decision_fails_the_high_row(tmp_path):
    figures, log = run_deck("benches/comparator_park.sp", tmp_path, cells=cells("comparator_dead", "core"))
    assert figures["dec_pos"] == 0, log


# TREE AT DC

def test_tree_dc_known_answer(tmp_path):
    figures, log = run_deck("benches/tree_dc.sp", tmp_path, cells=cells("tree_match"))
    assert not errors(log), log
    assert figures["dev_vout1"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["dev_vout2"] == pytest.approx(2.0, abs=1e-3)
    # The worst is the largest magnitude, whichever its sign.
    assert figures["track_pct"] == pytest.approx(2.0, abs=1e-3)
    # IOUT2 has the steepest slope, 1 %/V over 1.8 V.
    assert figures["compliance_pct"] == pytest.approx(1.8, abs=1e-3)


def test_tree_dc_without_sense_current_gives_no_tracking(tmp_path):
    figures, log = run_deck("benches/tree_dc.sp", tmp_path, cells=cells("tree_open"))
    assert missing(figures, "track_pct"), log
    assert figures["compliance_pct"] == pytest.approx(0, abs=1e-6)
