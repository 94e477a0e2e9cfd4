import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import iddd_check  # noqa: E402


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def subckts(text):
    """Map each subcircuit of a SPICE file to its pins, and list its element lines."""
    text = re.sub(r"\n\+", " ", text)
    pins, elements, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = words[2:]
            elements[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "XxCc":
            elements[current].append(words)
    return pins, elements


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-C", str(ROOT), "cells"], check=True, capture_output=True)
    return (ROOT / "build" / "sar" / "sar_cells.spice").read_text()


def test_cells_follow_the_kit_pin_order(netlist):
    library, _ = subckts((kit_cells() / "spice" / "sg13g2_stdcell.spice").read_text())
    pins, elements = subckts(netlist)
    cells = [words for words in elements["sar"] if words[0][0] in "Xx"]
    instances = re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", (ROOT / "build" / "sar" / "sar_cells.v").read_text(),
                           flags=re.MULTILINE)
    assert len(cells) == len(instances) > 100
    for words in cells:
        master, nodes = words[-1], words[1:-1]
        assert master in library, words
        assert len(nodes) == len(library[master]), words
        for pin, node in zip(library[master], nodes):
            if pin in ("VDD", "VSS"):
                assert node == pin, words
            else:
                assert node not in ("VDD", "VSS"), words
    # The SAR's 45 register bits: the ready, RECAL, TRACK and UPD synchronisers (2, 3, 2 and 3),
    # the count of UPD held high (6), the two-bit state, phase (2), step (3), code (7), HALF, DONE,
    # the three phase registers, and the tracker's window (3), votes (2), pending step (2), last
    # step (2) and discard flag.
    assert sum(words[-1].startswith("sg13g2_dfrbp") for words in cells) == 45


def test_ports_are_those_the_bench_connects(netlist):
    pins, _ = subckts(netlist)
    assert pins["sar"] == iddd_check.PINS
    assert iddd_check.subckt_pins(netlist, "sar") == iddd_check.PINS


def test_every_net_has_one_wire_load(netlist):
    _, elements = subckts(netlist)
    nets = {node for words in elements["sar"] if words[0][0] in "Xx" for node in words[1:-1]} - {"VDD", "VSS"}
    loads = [words for words in elements["sar"] if words[0][0] in "Cc"]
    assert sorted(words[1] for words in loads) == sorted(nets)
    assert all(words[2:] == ["VSS", "2f"] for words in loads)


def test_unknown_cell_fails(netlist, tmp_path):
    garbled = tmp_path / "sar_cells.v"
    text = (ROOT / "build" / "sar" / "sar_cells.v").read_text()
    garbled.write_text(text.replace("sg13g2_inv_1 ", "sg13g2_inv_9 ", 1))
    output = tmp_path / "sar_cells.spice"
    environment = {**os.environ, "KIT": str(kit_cells()), "NETLIST": str(garbled), "OUTPUT": str(output),
                   "LIBERTY": str(kit_cells() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"), "WIRE_LOAD": "2f"}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "cells_spice.tcl")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "sg13g2_inv_9" in result.stdout + result.stderr
    assert not output.exists()
