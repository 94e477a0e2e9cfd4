#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
OFFSET_RUN = re.compile(r"^(typ|slow|fast)_temp_(-?[\d.]+)_vddd_[\d.]+_sample_(\d+)$")
TEMPERATURE_RUN = re.compile(r"^typ_temp_(-?[\d.]+)$")


class ResultError(Exception):
    pass


def read_figures(log):
    """Every 'name = number' line of a run log, the last one of each name."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ResultError(f"cannot read {log}: {error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            if np.isfinite(value):
                figures[match[1]] = value
    return figures


def figure(log, name):
    figures = read_figures(log)
    if name not in figures:
        raise ResultError(f"{log} prints no '{name} = number'")
    return figures[name]


# OFFSET

def offset_samples(bench_dir):
    """Offset of every sample of the offset_sigma runs, by corner and temperature."""
    samples = {}
    for run in sorted(Path(bench_dir).iterdir()):
        match = OFFSET_RUN.match(run.name)
        if match:
            key = (match[1], float(match[2]))
            samples.setdefault(key, []).append(figure(run / "run.log", "vos_mv"))
    if not samples:
        raise ResultError(f"{bench_dir} holds no offset_sigma runs")
    return samples


def plot_offset(samples, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = np.concatenate([np.asarray(v) for v in samples.values()])
    edges = np.linspace(min(values.min(), -1.5), max(values.max(), 1.5), 25)
    figure_, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for (corner, temp), offsets in sorted(samples.items()):
        sigma = np.std(offsets, ddof=1)
        axes.hist(offsets, bins=edges, histtype="step", label=f"{corner}, {temp:g} °C: σ {sigma:.2f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, loc="upper right")
    figure_.tight_layout()
    figure_.savefig(output)


# TEMPERATURE

def temperature_points(bench_dir):
    """Temperature, trim code and worst output error of each calibrate run at typ."""
    points = []
    for run in Path(bench_dir).iterdir():
        match = TEMPERATURE_RUN.match(run.name)
        if match:
            log = run / "run.log"
            points.append((float(match[1]), figure(log, "code"), figure(log, "err_pct")))
    if len(points) < 2:
        raise ResultError(f"{bench_dir} holds {len(points)} calibrate runs over temperature, at least 2 needed")
    return sorted(points)


def plot_temperature(points, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps, codes, errors = (np.asarray(column) for column in zip(*points))
    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(temps, codes, "o-")
    top.set_ylabel("trim code")
    bottom.plot(temps, errors, "o-")
    bottom.axhline(3, color="grey", linestyle="--", label="limit")
    bottom.set_ylim(0, 3.3)
    bottom.set_ylabel("output error (%)")
    bottom.set_xlabel("temperature (°C)")
    bottom.legend(loc="center right")
    figure_.tight_layout()
    figure_.savefig(output)


# COMPLIANCE

def compliance_trace(path):
    """Output voltage and the current of each output from the tree's DC sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ResultError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 8 or table.shape[0] < 3:
        raise ResultError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                          f"expected 8 columns of voltage and current")
    voltage = table[:, 0]
    if np.any(np.diff(voltage) <= 0):
        raise ResultError(f"{path}: the sweep voltage does not rise")
    return voltage, table[:, 1::2]


def plot_compliance(traces, output):
    """traces: (label, voltage, currents) of each run; IOUT0 of each is drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for label, voltage, currents in traces:
        nominal = currents[np.argmin(np.abs(voltage - 1.2)), 0]
        axes.plot(voltage, 100 * (currents[:, 0] / nominal - 1), label=label)
    axes.axhspan(-1, 1, color="grey", alpha=0.15, label="±1 %")
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("IOUT0 change from 1.2 V (%)")
    axes.legend(fontsize=7, loc="lower right")
    figure_.tight_layout()
    figure_.savefig(output)


# MODEL YIELD

def yield_errors(log, vref=0.6, rsense=60e3):
    """Worst output error in percent of every model start-up in a yield run's log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ResultError(f"cannot read {log}: {error}") from None
    errors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "startup":
            continue
        if len(fields) != 10:
            raise ResultError(f"{log}: a start-up that did not finish or a garbled line: {line!r}")
        try:
            outputs = np.array([float(value) for value in fields[6:10]])
        except ValueError:
            raise ResultError(f"{log}: a garbled line: {line!r}") from None
        errors.append(100 * np.max(np.abs(outputs / (vref / rsense) - 1)))
    if not errors:
        raise ResultError(f"{log} reports no model start-up")
    return np.array(errors)


def plot_yield(runs, output):
    """runs: (label, errors) of each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    edges = np.linspace(0, 3.2, 33)
    for label, errors in runs:
        within = 100 * np.mean(errors <= 3)
        axes.hist(np.clip(errors, 0, 3.2), bins=edges, histtype="step",
                  label=f"{label}: {len(errors)} draws, {within:.1f} % within 3 %")
    axes.axvline(3, color="grey", linestyle="--")
    axes.set_xlabel("worst output error (%)")
    axes.set_ylabel("draws")
    axes.legend(fontsize=7, loc="upper right")
    figure_.tight_layout()
    figure_.savefig(output)


# TRACKING OVER TEMPERATURE

def tracking_curve(path):
    """The model bench's tracking curve: ramp end, UPD tied, temperature, code, sensed error in LSB,
    and the tracked and held output errors in percent."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ResultError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 7 or table.shape[0] < 2:
        raise ResultError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                          f"expected 7 columns of ramp, temperature, code and errors")
    if not np.all(np.isfinite(table)):
        raise ResultError(f"{path} holds a value that is not a number")
    return table


def plot_tracking(curves, output):
    """curves: (label, table) of each corner; the ramps with UPD pulsed are drawn, both ends joined."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    for label, table in curves:
        pulsed = table[table[:, 1] == 0]
        pulsed = pulsed[np.argsort(pulsed[:, 2], kind="stable")]
        line, = top.plot(pulsed[:, 2], pulsed[:, 5], label=f"{label}, tracked")
        top.plot(pulsed[:, 2], pulsed[:, 6], color=line.get_color(), linestyle="--", label=f"{label}, held")
        bottom.plot(pulsed[:, 2], pulsed[:, 4], color=line.get_color(), label=label)
    for limit in (-3, 3):
        top.axhline(limit, color="grey", linestyle=":")
    for limit in (-1.1, 1.1):
        bottom.axhline(limit, color="grey", linestyle=":")
    top.set_ylabel("output error (%)")
    top.legend(fontsize=7, loc="best", ncol=2)
    bottom.set_ylabel("sensed error (LSB)")
    bottom.set_xlabel("temperature (°C)")
    bottom.legend(fontsize=7, loc="lower right")
    figure_.tight_layout()
    figure_.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' runs.")
    commands = parser.add_subparsers(dest="plot", required=True)
    offset = commands.add_parser("offset", help="offset distribution from the offset bench's run folders")
    offset.add_argument("runs", help="the offset bench's folder of runs (spec/offset)")
    temperature = commands.add_parser("temperature", help="trim code and error from calibrate runs over temperature")
    temperature.add_argument("runs", help="the calibrate bench's folder of runs (spec/calibrate)")
    compliance = commands.add_parser("compliance", help="outputs against their voltage from the tree's DC sweep")
    compliance.add_argument("traces", nargs="+", help="tree_compliance.dat of each run of the tree_dc bench")
    model_yield = commands.add_parser("yield", help="model yield from the model bench's yield runs")
    model_yield.add_argument("logs", nargs="+", help="yield/run.log of each corner's model run")
    tracking = commands.add_parser("temperature_tracking",
                                   help="held and tracked errors over the model bench's temperature ramps")
    tracking.add_argument("curves", nargs="+", help="tracking.dat of each corner's model run")
    for command in (offset, temperature, compliance, model_yield, tracking):
        command.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.plot == "offset":
            plot_offset(offset_samples(args.runs), args.output)
        elif args.plot == "temperature":
            plot_temperature(temperature_points(args.runs), args.output)
        elif args.plot == "temperature_tracking":
            plot_tracking([(Path(curve).parent.name, tracking_curve(curve)) for curve in args.curves], args.output)
        elif args.plot == "yield":
            plot_yield([(Path(log).parent.parent.name, yield_errors(log)) for log in args.logs], args.output)
        else:
            plot_compliance([(Path(trace).parent.name, *compliance_trace(trace)) for trace in args.traces],
                            args.output)
    except ResultError as error:
        print(f"plot_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
