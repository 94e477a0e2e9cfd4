#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("checks", "failures", "unknown_outputs")


class BenchError(RuntimeError):
    pass


def bench_figures(output):
    """The counts that the logic bench prints at its end."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} appears {len(found)} times in the bench's output")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError("the bench made no check")

    # Every failure must have said what failed.
    reported = len(re.findall(r"^FAIL ", output, re.MULTILINE))
    if reported != figures["failures"]:
        raise BenchError(f"{reported} FAIL lines against failures = {figures['failures']}")
    return figures


def run_bench(sources, work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (work / "logic_tb.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp failed with code {result.returncode}: {output.strip()[-400:]}")
    return output


def main():
    parser = argparse.ArgumentParser(description="SAR and real-number model in Icarus, with the reset test")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sar.sv")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "lavbiascal_model.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "tests" / "logic" / "logic_tb.sv")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic")
    arguments = parser.parse_args()

    try:
        output = run_bench([arguments.rtl, arguments.model, arguments.bench], arguments.work)
        figures = bench_figures(output)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(f"# {line}")
    print(f"# {figures['checks']} checks")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
