import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = "VDDD VSS VCLAMP INP INN PH_RST PH_PRE PH_AMP PH_LAT DEC".split()


LABELS = """import klayout.db as db
layout = db.Layout()
layout.read(gds)
for shape in layout.cell("comparator").shapes(layout.layer(10, 25)).each():
    if shape.is_text():
        print("label", shape.text.string)
"""


ROWS = """import klayout.db as db
namespace = {"__name__": "layout"}
exec(open(source).read(), namespace)
ports, devices = namespace["read_netlist"](netlist)
layout = db.Layout()
layout.technology_name = "sg13g2"
drawing = namespace["Drawing"](layout, layout.create_cell("rows"))
for kind, left, right in namespace["build_rows"](drawing, devices, namespace["HALF_LENGTH"]):
    print("row", ",".join(unit["name"] for unit in left), ",".join(unit["name"] for unit in right))
"""
INTERDIGITATED = [("XMpass_p", "XMpass_n"), ("XMxh_n", "XMyh_n"), ("XMxa_p", "XMya_p"), ("XMn1", "XMn2"),
                  ("XMp1", "XMp2"), ("XMl1", "XMl2"), ("XMl3", "XMl4"), ("XMl5", "XMl6")]
OPPOSITE = [("XMra", "XMrc"), ("XMni1", "XMni2"), ("XMo1", "XMo2"), ("XMs1", "XMs2")]


def klayout(script, **values):
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")
    if not kit.is_dir():
        raise RuntimeError("PDK_ROOT does not hold the ihp-sg13g2 kit")
    command = ["klayout", "-zz"] + [word for name, value in values.items() for word in ("-rd", f"{name}={value}")]
    return subprocess.run(command + ["-r", str(script)], env={**os.environ, "KLAYOUT_PATH": str(kit)},
                          capture_output=True, text=True, timeout=300)


def draw(netlist, output):
    return klayout(ROOT / "layout" / "comparator.py", netlist=netlist, output=output)


def test_comparator_draws_every_port(tmp_path):
    done = draw(ROOT / "circuits" / "comparator.spice", tmp_path / "comparator.gds")
    assert done.returncode == 0, done.stdout + done.stderr
    script = tmp_path / "labels.py"
    script.write_text(LABELS)
    read = klayout(script, gds=tmp_path / "comparator.gds")
    assert read.returncode == 0, read.stdout + read.stderr
    labels = [line.split()[1] for line in read.stdout.splitlines() if line.startswith("label ")]
    assert sorted(labels) == sorted(PORTS)


@pytest.mark.parametrize("line", ["Rbad a b 1k", "XMbad a b c VSS sg13_lv_nfet w=1u l=1u"])
def test_element_without_pcell_fails(line, tmp_path):
    text = (ROOT / "circuits" / "comparator.spice").read_text().replace(".ends comparator",
                                                                        f"{line}\n.ends comparator")
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    done = draw(netlist, tmp_path / "comparator.gds")
    assert done.returncode != 0
    assert not (tmp_path / "comparator.gds").exists()


def rows_of(netlist, tmp_path):
    script = tmp_path / "rows.py"
    script.write_text(ROWS)
    done = klayout(script, source=ROOT / "layout" / "comparator.py", netlist=netlist)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split(" ")[1:] for line in done.stdout.splitlines() if line.startswith("row ")]
    assert rows, done.stdout + done.stderr
    return [(left.split(",") if left else [], right.split(",") if right else []) for left, right in rows]


def test_matched_pairs_interleave(tmp_path):
    rows = rows_of(ROOT / "circuits" / "comparator.spice", tmp_path)
    for first, second in INTERDIGITATED:
        found = [(left, right) for left, right in rows if first in left + right]
        assert len(found) == 1, (first, second)
        left, right = found[0]
        sequence = [name for name in left[::-1] + right if name in (first, second)]
        assert sequence.count(first) == sequence.count(second) >= 2, (first, second, sequence)
        assert all(a != b for a, b in zip(sequence, sequence[1:])), (first, second, sequence)
        # every unit faces one of the other member across the middle
        facing = [(a, b) for a, b in zip(left, right) if {a, b} & {first, second}]
        assert all({a, b} == {first, second} for a, b in facing), (first, second, facing)


def test_unsplittable_pair_fails(tmp_path):
    text = (ROOT / "circuits" / "comparator.spice").read_text()
    for name, nets in (("XMl5", "o1 o2"), ("XMl6", "o2 o1")):
        line = f"{name} {nets} VSS VSS sg13_lv_nmos w=0.5u"
        assert line in text
        text = text.replace(line, line.replace("w=0.5u", "w=0.25u"))
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    script = tmp_path / "rows.py"
    script.write_text(ROWS)
    done = klayout(script, source=ROOT / "layout" / "comparator.py", netlist=netlist)
    assert "do not split into two equal units" in done.stdout + done.stderr
    assert "row " not in done.stdout


def test_other_pairs_sit_opposite(tmp_path):
    rows = rows_of(ROOT / "circuits" / "comparator.spice", tmp_path)
    for first, second in OPPOSITE:
        places = [(index, position) for index, (left, right) in enumerate(rows)
                  for position, name in enumerate(left) if name == first]
        mirrored = [(index, position) for index, (left, right) in enumerate(rows)
                    for position, name in enumerate(right) if name == second]
        assert places and places == mirrored, (first, second)


def test_pair_of_two_kinds_fails(tmp_path):
    text = (ROOT / "circuits" / "comparator.spice").read_text().replace(
        "XMn2 ni2 y d VSS sg13_lv_nmos", "XMn2 ni2 y d VSS sg13_hv_nmos")
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(text)
    script = tmp_path / "rows.py"
    script.write_text(ROWS)
    done = klayout(script, source=ROOT / "layout" / "comparator.py", netlist=netlist)
    assert done.returncode != 0 or "not of one kind" in done.stdout + done.stderr
    assert "row " not in done.stdout
