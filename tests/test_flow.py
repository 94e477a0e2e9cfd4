import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from run_flow import FlowError, route_violations, slack_figures, worst  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 94 violations.
[INFO DRT-0199]   Number of violations = 143.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0267] cpu time = 00:00:02, elapsed time = 00:00:02, memory = 617.10 (MB)
[INFO DRT-0180] Post processing.
"""


def test_violations_of_the_last_iteration():
    assert route_violations(ROUTE_LOG) == 6


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_route_log_cut_short_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0180] Post processing.\n", ""))


def test_slack_keeps_value_and_sign():
    figures = slack_figures("report\nsetup_slack_ns = 298.7844\nhold_slack_ns = -0.1218\n")
    assert figures == {"setup_slack_ns": 298.7844, "hold_slack_ns": -0.1218}


@pytest.mark.parametrize("output", [
    "setup_slack_ns = 298.7844\n",
    "setup_slack_ns = 298.7844\nhold_slack_ns = nan\n",
    "setup_slack_ns = 298.7844\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.1 ns\n",
])
def test_missing_or_garbled_slack_fails(output):
    with pytest.raises((FlowError, ValueError)):
        slack_figures(output)


def test_worst_is_the_least_slack_of_both_corners():
    per_corner = {
        "slow": {"setup_slack_ns": 298.2, "hold_slack_ns": 0.29},
        "fast": {"setup_slack_ns": 299.5, "hold_slack_ns": -0.12},
    }
    assert worst(per_corner) == {"setup_slack_ns": 298.2, "hold_slack_ns": -0.12}


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


def test_flow_without_openroad_flow_scripts_fails(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "absent")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_flow.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
