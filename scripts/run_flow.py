#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBERTY = {
    "slow": KIT_LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def route_violations(log_text):
    """Violations left after the last iteration of the detailed router."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("no DRT-0199 count in the route log")
    if "Post processing." not in log_text[log_text.rfind("DRT-0199"):]:
        raise FlowError("the route log ends before the router's post processing")
    return int(counts[-1])


def slack_figures(sta_output):
    """The setup and hold slack that flow/sta.tcl prints, in ns."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", sta_output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} appears {len(found)} times in the STA output")
        value = float(found[0])
        if not math.isfinite(value):
            raise FlowError(f"{name} is {found[0]}")
        figures[name] = value
    return figures


def worst(per_corner):
    """The least slack of each figure over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {name: min(figures[name] for figures in per_corner.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # yosys-abc hangs on a long temporary path.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with code {result.returncode}, see {work / 'flow.log'}")
    return work / "results/ihp-sg13g2/sar/base", work / "logs/ihp-sg13g2/sar/base"


def time_corner(results, corner, work):
    environment = {
        **os.environ,
        "LIBERTY": str(CORNER_LIBERTY[corner]),
        "NETLIST": str(results / "6_final.v"),
        "SPEF": str(results / "6_final.spef"),
        "SDC": str(ROOT / "flow" / "sar.sdc"),
    }
    for name in ("LIBERTY", "NETLIST", "SPEF", "SDC"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                            capture_output=True, text=True, env=environment)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at {corner}: {result.stderr.strip()}")
    return slack_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="SAR through the stock OpenROAD flow, timed at slow and fast")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow")
    work = parser.parse_args().work.resolve()

    try:
        results, logs = run_flow(work)
        violations = route_violations((logs / "5_2_route.log").read_text())
        per_corner = {corner: time_corner(results, corner, work) for corner in CORNER_LIBERTY}
        figures = worst(per_corner)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in per_corner.items():
        print(f"# {corner}: setup {slack['setup_slack_ns']:.4f} ns, hold {slack['hold_slack_ns']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
