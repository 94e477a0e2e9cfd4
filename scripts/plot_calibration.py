#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("vdda", "sense", "done", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0")


class TraceError(Exception):
    pass


def read_trace(path):
    """Time and named columns of an ngspice wrdata file with COLUMNS in order."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TraceError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 2:
        raise TraceError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                         f"expected {2 * len(COLUMNS)} columns of time and value")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def trim_code(trace, threshold):
    """Trim word at each time point, from the seven bits against a logic threshold."""
    bits = [trace[f"trim{bit}"] > threshold for bit in range(7)]
    return sum(bit.astype(int) << position for position, bit in enumerate(bits))


def plot(time, trace, threshold, vref, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    code = trim_code(trace, threshold)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    microseconds = 1e6 * time
    top.plot(microseconds, 1e3 * trace["sense"], label="SENSE")
    top.axhline(1e3 * vref, color="grey", linestyle="--", label="VREF")
    top.set_ylabel("mV")
    top.set_ylim(0, 1.5e3 * vref)
    top.legend(loc="lower right")
    bottom.step(microseconds, code, where="post", label="TRIM")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (µs)")
    done = np.flatnonzero(trace["done"] > threshold)
    if done.size:
        for axis in (top, bottom):
            axis.axvline(microseconds[done[0]], color="tab:red", linewidth=0.8)
        bottom.annotate("DONE", (microseconds[done[0]], 64), color="tab:red", xytext=(4, 0),
                        textcoords="offset points")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot SENSE and the trim word of a calibration run.")
    parser.add_argument("trace", type=Path, help="wrdata file of the calibrate bench")
    parser.add_argument("--vddd", type=float, required=True, help="logic supply of the run, in V")
    parser.add_argument("--vref", type=float, default=0.6)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        time, trace = read_trace(args.trace)
    except TraceError as error:
        print(f"plot_calibration: {error}", file=sys.stderr)
        return 1
    plot(time, trace, args.vddd / 2, args.vref, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
