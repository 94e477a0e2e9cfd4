import json
import re
import sys
from pathlib import Path

import pytest

from decks import CASES, ROOT, run_deck

sys.path.insert(0, str(ROOT / "scripts"))

import iddd_check  # noqa: E402

def stand_in(logic, top="stub_top_power_window.spice"):
    return {"$ROOT/circuits/lavbiascal.spice": CASES / top, "$LOGIC": CASES / logic}


PARAMETERS = """.model nch psp103va type = +1
+ swgeo = 1.0 swigate = 1.0 swimpact = 1.0
+ swgidl = 1.0 swjuncap = 3.0
.model pch psp103va type = -1
+ swigate       =  1.0   swimpact      =  1.0
+ swgidl = 1.0
"""


def test_switches_are_off_on_every_model():
    text = iddd_check.switch_off(PARAMETERS)
    assert text.count("swigate = 0.0") == 1 and text.count("swigate       =  0.0") == 1
    assert "swimpact      =  0.0" in text and text.count("swgidl = 0.0") == 2
    assert "swgeo = 1.0" in text and "swjuncap = 3.0" in text


def test_a_model_without_a_switch_fails():
    with pytest.raises(iddd_check.CheckError, match="swgidl"):
        iddd_check.switch_off(PARAMETERS.replace("+ swgidl = 1.0\n", "", 1))
    with pytest.raises(iddd_check.CheckError, match="no .model"):
        iddd_check.switch_off("* empty\n")


def test_model_copy_leaves_the_kit_untouched(tmp_path):
    source = tmp_path / "kit"
    source.mkdir()
    for name in iddd_check.PARAMETERS:
        (source / name).write_text(PARAMETERS)
    (source / "cornerMOSlv.lib").write_text(".lib mos_tt\n.endl\n")
    copy = iddd_check.copy_models(tmp_path / "copy", source)
    for name in iddd_check.PARAMETERS:
        assert (source / name).read_text() == PARAMETERS
        assert "swigate = 0.0" in (copy / name).read_text()
    assert (copy / "cornerMOSlv.lib").exists()


def test_subcircuit_pins_across_continuation_lines():
    text = "* netlist\n.SUBCKT sar clk en\n+ trim[0] VDD VSS\nX1 a b VDD VSS sg13g2_inv_1\n.ENDS sar\n"
    assert iddd_check.subckt_pins(text, "sar") == ["clk", "en", "trim[0]", "VDD", "VSS"]
    with pytest.raises(iddd_check.CheckError):
        iddd_check.subckt_pins(text, "sar_cells")


def test_decks_include_every_block_of_the_top():
    top = re.sub(r"\n\+", " ", (ROOT / "circuits" / "lavbiascal.spice").read_text())
    used = {line.split()[-1] for line in top.splitlines() if line[:1].upper() == "X"}
    assert used == set(iddd_check.BLOCKS) - {"lavbiascal"}


def test_power_bench_known_answer(tmp_path):
    # The stand-in top draws 20 uA from VDDD once EN is high and 2.7 uA more while WUP is high,
    # which is 12 of the 27 us in tracking. The stand-in SAR draws 5 uA in the search, 2 uA in
    # the first test after DONE and 8 uA in the nine that follow.
    figures, log = run_deck("benches/power_cells.sp", tmp_path, stand_in("stub_logic.spice"))
    figures = iddd_check.read_figures(log)
    assert figures["iddd_ua"] == pytest.approx(25.0, abs=0.1)
    assert figures["logic_ua"] == pytest.approx(5.0, abs=0.02)
    assert figures["done_us"] == pytest.approx(28.0, abs=0.05)
    assert figures["code"] == 83
    assert figures["half"] == 1
    assert figures["iddd_track_ua"] == pytest.approx(29.2, abs=0.05)
    assert figures["logic_track_ua"] == pytest.approx(8.0, abs=0.02)
    assert figures["track_tests"] == 9
    assert figures["track_code"] == 83


def test_power_bench_reads_the_code_after_tracking(tmp_path):
    figures, log = run_deck("benches/power_cells.sp", tmp_path, stand_in("stub_logic_step.spice"))
    figures = iddd_check.read_figures(log)
    assert figures["code"] == 83 and figures["track_code"] == 82


def test_power_bench_without_done_gives_no_figures(tmp_path):
    figures, log = run_deck("benches/power_cells.sp", tmp_path, stand_in("stub_logic_undone.spice"))
    assert "DONE never rose" in log
    with pytest.raises(iddd_check.CheckError, match="iddd_ua"):
        iddd_check.read_figures(log)


CELLS = {"logic_ua": 1.3, "done_us": 28.0, "code": 83, "half": 0,
         "logic_track_ua": 2.5, "track_tests": 9, "track_code": 83}
COSIM = {"iddd_ua": 1.1, "logic_ua": 0.03, "done_us": 28.0, "code": 83, "half": 0,
         "iddd_track_ua": 4.2, "logic_track_ua": 0.2, "track_tests": 9, "track_code": 83}


def test_report_adds_the_analog_share_to_the_cells():
    # Analog share 1.1 - 0.03 uA in the search and 4.2 - 0.2 uA in tracking.
    table, failures = iddd_check.compare({"tt": {"alone": CELLS, "cosim": COSIM}})
    assert failures == []
    assert "| tt | 1.070 | 1.300 | 2.370 | 83 | 28.00 | 83 | 28.00 |" in table
    assert "| tt | 4.000 | 2.500 | 6.500 | 9 | 9 | 83 | 83 |" in table
    search, tracking = table.split("\n\n")[:2]
    assert search.startswith("Search") and "2.370" not in tracking
    assert tracking.startswith("Tracking") and "6.500" not in search


def test_report_flags_a_code_done_or_test_that_differs():
    def failures(cells=None, cosim=None):
        return iddd_check.compare({"tt": {"alone": dict(CELLS, **(cells or {})),
                                          "cosim": dict(COSIM, **(cosim or {}))}})[1]

    assert failures(cosim={"code": 84, "track_code": 84}) == ["tt: code differs from the co-simulation"]
    assert failures(cosim={"half": 1}) == ["tt: code differs from the co-simulation"]
    assert failures(cosim={"done_us": 31.0}) == ["tt: DONE differs from the co-simulation"]
    assert failures(cells={"track_tests": 4}) == ["tt: tests in tracking differ from the co-simulation"]
    assert failures(cells={"track_code": 84}) == ["tt: code of the cells moved in tracking"]
    assert failures(cosim={"track_code": 82}) == ["tt: code of the co-simulation moved in tracking"]


def test_report_notes_the_kit_run_and_fails_on_a_missing_run_or_figure():
    table, _ = iddd_check.compare({"tt": {"alone": CELLS, "cosim": COSIM,
                                          "kit": dict(COSIM, iddd_ua=1.2, iddd_track_ua=4.3)}})
    assert ("tt: co-simulated VDDD 1.200 uA in the search and 4.300 uA in tracking on the kit's models, "
            "1.100 and 4.200 uA on the copy") in table
    _, failures = iddd_check.compare({"ff": {"cosim": COSIM}})
    assert failures == ["ff: a run is missing"]
    cells = {name: value for name, value in CELLS.items() if name != "logic_track_ua"}
    table, failures = iddd_check.compare({"ss": {"alone": cells, "cosim": COSIM}})
    assert failures == ["ss: no logic_track_ua of the cells"] and "| ss |" not in table


def test_report_command_fails_on_a_missing_figure(tmp_path, capsys):
    paths = []
    for logic, figures in (("alone", CELLS), ("cosim", dict(COSIM, track_code=None))):
        folder = tmp_path / f"tt_{logic}"
        folder.mkdir()
        paths.append(folder / "figures.json")
        paths[-1].write_text(json.dumps({k: v for k, v in figures.items() if v is not None}))
    assert iddd_check.main(["report", *map(str, paths)]) == 1
    assert "tt: no track_code of the co-simulation" in capsys.readouterr().out
    paths[1].write_text("{")
    assert iddd_check.main(["report", *map(str, paths)]) == 1


def test_decisions_keep_their_edges_and_drop_flat_points():
    samples = [(0, 0), (1e-6, 0), (2e-6, 0), (2.01e-6, 0.6), (2.02e-6, 1.2), (3e-6, 1.2), (4e-6, 1.2), (4.01e-6, 0),
               (5e-6, 0)]
    lines = iddd_check.replay_pwl("Vdec", "dec_src", samples).splitlines()
    points = [tuple(float(word) for word in line[1:].split()) for line in lines[1:-1]]
    assert points == [(0, 0), (2e-6, 0), (2.01e-6, 0.6), (2.02e-6, 1.2), (4e-6, 1.2), (4.01e-6, 0), (5e-6, 0)]
    assert lines[0] == "Vdec dec_src 0 pwl(" and lines[-1] == "+ )"


def test_close_edges_keep_their_order():
    lines = iddd_check.replay_pwl("Vdec", "dec_src", [(0, 0), (2.0000001e-6, 0), (2.0000002e-6, 1.2)]).splitlines()
    times = [float(line[1:].split()[0]) for line in lines[1:-1]]
    assert times == sorted(set(times)) and len(times) == 3


def test_both_waveforms_are_replayed(tmp_path):
    data = tmp_path / "decisions.dat"
    data.write_text(" 0 0 0 0\n 1e-6 1.2 1e-6 0\n 2e-6 1.2 2e-6 1.2\n")
    text = iddd_check.decisions_sources(data)
    assert "Vdec dec_src 0 pwl(\n+ 0.0000000000e+00 0.000000e+00\n+ 1.0000000000e-06 1.200000e+00" in text
    assert "Vok ok_src 0 pwl(\n+ 0.0000000000e+00 0.000000e+00\n+ 1.0000000000e-06 0.000000e+00" in text


def test_garbled_or_missing_decisions_fail(tmp_path):
    garbled = tmp_path / "decisions.dat"
    garbled.write_text(" 0.0 0.0 0.0 0.0\n 1e-6 0.0\n")
    with pytest.raises(iddd_check.CheckError, match="unparsed"):
        iddd_check.decisions_sources(garbled)
    with pytest.raises(iddd_check.CheckError, match="no dec_src"):
        iddd_check.replay_pwl("Vdec", "dec_src", [(0, 0)])
    with pytest.raises(iddd_check.CheckError, match="forward"):
        iddd_check.replay_pwl("Vdec", "dec_src", [(0, 0), (1e-6, 1.2), (1e-6, 0)])


def stand_in_decisions(folder):
    decisions = folder / "decisions.spice"
    decisions.write_text(iddd_check.replay_pwl("Vdec", "dec_src", [(0, 0), (80e-6, 0)])
                         + iddd_check.replay_pwl("Vok", "ok_src", [(0, 1.2), (80e-6, 1.2)]))
    return decisions


def test_logic_bench_known_answer(tmp_path):
    # The stand-in SAR draws 5 uA in the search and 8 uA in tracking through the meter. The real
    # level shifters beside it, WUP's too, do not count.
    decisions = stand_in_decisions(tmp_path)
    figures, log = run_deck("benches/logic_power.sp", tmp_path,
                            {"$LOGIC": CASES / "stub_logic.spice", "$DECISIONS": decisions},
                            cells=[ROOT / "circuits" / "level_shifter.spice"])
    figures = iddd_check.read_figures(log, iddd_check.ALONE)
    assert figures["logic_ua"] == pytest.approx(5.0, abs=0.02)
    assert figures["done_us"] == pytest.approx(28.0, abs=0.05)
    assert figures["code"] == 83
    assert figures["half"] == 1
    assert figures["logic_track_ua"] == pytest.approx(8.0, abs=0.02)
    assert figures["track_tests"] == 9
    assert figures["track_code"] == 83


def test_logic_bench_reads_the_code_after_tracking(tmp_path):
    decisions = stand_in_decisions(tmp_path)
    figures, log = run_deck("benches/logic_power.sp", tmp_path,
                            {"$LOGIC": CASES / "stub_logic_step.spice", "$DECISIONS": decisions},
                            cells=[ROOT / "circuits" / "level_shifter.spice"])
    figures = iddd_check.read_figures(log, iddd_check.ALONE)
    assert figures["code"] == 83 and figures["track_code"] == 82


def test_logic_bench_without_done_gives_no_figures(tmp_path):
    decisions = stand_in_decisions(tmp_path)
    figures, log = run_deck("benches/logic_power.sp", tmp_path,
                            {"$LOGIC": CASES / "stub_logic_undone.spice", "$DECISIONS": decisions},
                            cells=[ROOT / "circuits" / "level_shifter.spice"])
    assert "DONE never rose" in log
    with pytest.raises(iddd_check.CheckError, match="logic_ua"):
        iddd_check.read_figures(log, iddd_check.ALONE)
