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
