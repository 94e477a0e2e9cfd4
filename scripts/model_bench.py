#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SAR = ROOT / "rtl" / "sar.sv"
FIT_DRAWS = 6
YIELD_DRAWS = 1000
MISMATCH_SEED = 11
YIELD_SEED = 7
VREF = 0.6
RSENSE = 60e3
TOLERANCE = 0.03
FIELDS = ["unit_a", "fixed_units"] + [f"weight{bit}" for bit in range(7)] + [
    "half_units", "tree_ratio", "tree_offset_a"] + [f"out_ratio{index}" for index in range(4)] + ["tau_s", "offset_v", "noise_v"]

# Eight draws know the offset's sigma to about 26% (one sigma of the estimate), and the model's
# records use the offset without mismatch, so more draws would buy little for their CPU.
OFFSET_DRAWS = 8
OFFSET_SEED = 301
FIT_TEMPERATURES = (-40.0, 27.0, 85.0, 125.0)
TEMPERATURE_FIELDS = [name for name in FIELDS if name != "offset_v"]

# Tracking records
WINDOW_UNITS = 0.625
HOLD_TESTS = 1000
HOLD_SEED = 5
LEAD_UNITS = 0.25
CARRY_CODE = 63
START_C = 27.0
RAMP_ENDS = (125.0, -40.0)
DEGREE_NS = 100e3
SETTLE_NS = 200e3
UPD_PERIOD_NS = 15e3
UPD_HIGH_NS = 5e3


class BenchError(RuntimeError):
    pass


# DECKS

def mismatch_header(text, seed=None):
    """The corner's header with the kit's mismatch sections, and the given seed or none."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+)\s*$", line, re.I)
        if match and not match[2].endswith("_mismatch"):
            line = f"{match[1]}{match[2]}_mismatch"
        if line.lower().startswith(".option"):
            line = re.sub(r"\s*\bseed=\S+", "", line)
            if seed is not None:
                line += f" seed={seed}"
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise BenchError("the header names no section that has a mismatch variant")
    if seed is not None and not any(line.lower().startswith(".option") for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def header_at(header, temp):
    """The header with its temperature line set to temp."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\.temp\s", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} temperature lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)\s*$", header, re.I | re.M)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError("the header gives no temperature") from None


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    osdi = sorted(Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError("the kit has no compiled device models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, body, header, netlist, extra=None, minutes=10):
    """Run a deck body (title line first) after the header and netlist, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    title, rest = body.split("\n", 1)
    (folder / "header.spice").write_text(header)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {folder / 'header.spice'}\n.include {netlist}\n"
                    + rest.replace("$ROOT", str(ROOT)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{folder.name}: {cpu:.1f} CPU-s", file=sys.stderr)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if line.startswith("Error") or "simulation(s) aborted" in line]
    if done.returncode != 0 or failed:
        raise BenchError(f"{folder.name}: ngspice failed: {(failed or [f'exit {done.returncode}'])[0]}")
    return log


def figures(log, names):
    """The last 'name = number' value of each name; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]}: unreadable line '{line}'") from None
            if not np.isfinite(value):
                raise BenchError(f"{match[1]}: garbled line '{line}'")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return [found[name] for name in names]


def records(log, tag, width):
    """Rows of numbers printed after a tag, each exactly width numbers long."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                row = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"{tag}: unreadable line '{line}'") from None
            if len(row) != width or not all(np.isfinite(row)):
                raise BenchError(f"{tag}: garbled line '{line}'")
            rows.append(row)
    return np.array(rows).reshape(-1, width)


# FITS

def fit_legs(rows):
    """Model parameters of each draw from its leg currents.

    A row is the draw's index, IDAC at code 64, the fixed units, bits 0 to 6, the half unit,
    SENSE and the four outputs.
    """
    if len(rows) == 0:
        raise BenchError("no leg currents")
    fits = []
    for row in rows:
        idac, fixed, legs, half, sense, outputs = row[1], row[2], row[3:10], row[10], row[11], row[12:16]
        if idac <= 0 or sense <= 0 or min(legs) <= 0 or fixed <= 0 or half <= 0:
            raise BenchError("a leg, IDAC or SENSE carries no current")
        # At code 64 IDAC is the fixed units and bit 6, so a probe on the wrong device shows here.
        if abs(fixed + legs[6] - idac) > 0.01 * idac:
            raise BenchError(f"IDAC {idac:.4g} A is not the sum of its legs {fixed + legs[6]:.4g} A")
        unit = legs.sum() / 127
        fits.append({"unit_a": unit, "fixed_units": fixed / unit,
                     **{f"weight{bit}": legs[bit] / unit for bit in range(7)},
                     "half_units": half / unit, "tree_ratio": sense / idac, "idac_a": idac, "isense_a": sense,
                     **{f"track{index}": outputs[index] / sense for index in range(4)}})
    return fits


def spreads(fits):
    """One-sigma spreads of the draws. Weights share one Pelgrom coefficient, sigma = s sqrt(w)."""
    if len(fits) < 3:
        raise BenchError("too few mismatch draws for a spread")

    def column(name):
        return np.array([fit[name] for fit in fits])

    weights = np.array([column(f"weight{bit}") for bit in range(7)])
    pelgrom = np.sqrt(np.mean(weights.var(axis=1, ddof=1) / weights.mean(axis=1)))
    tracks = np.concatenate([column(f"track{index}") / column(f"track{index}").mean() for index in range(4)])
    return {"unit_rel": column("unit_a").std(ddof=1) / column("unit_a").mean(),
            "fixed_units": column("fixed_units").std(ddof=1),
            "weight_pelgrom": pelgrom,
            "half_units": column("half_units").std(ddof=1),
            "tree_ratio": column("tree_ratio").std(ddof=1),
            "track": tracks.std(ddof=1)}


def fit_tree(rows, fit):
    """Incremental ratio, offset current and time constant of the tree from its AC response.

    The AC gain is the tree's incremental ratio, which lies below its DC ratio because the tree's
    own bias adds a current to SENSE. The low-frequency delay is the time constant.
    """
    if len(rows) != 1:
        raise BenchError("no AC response of the tree")
    gain, tau = rows[0]
    offset = fit["isense_a"] - gain * fit["idac_a"]
    if abs(gain - fit["tree_ratio"]) > 0.02 * fit["tree_ratio"] or not 0 < tau < 10e-6:
        raise BenchError(f"tree AC gain {gain:.4g} or delay {tau:.4g} s does not fit its DC ratio {fit['tree_ratio']:.4g}")
    return gain, offset, tau


def fit_offset(samples, draws):
    """Offset mean and sigma in volts, and the mean preamplifier gain, from rows of offset in mV and gain."""
    samples = np.asarray(samples, dtype=float).reshape(-1, 2)
    if len(samples) != draws or draws < 3:
        raise BenchError(f"{len(samples)} of {draws} comparator offsets measured")
    if not np.all(samples[:, 1] > 0):
        raise BenchError("a comparator draw has no positive preamplifier gain")
    offset_v = samples[:, 0] * 1e-3
    return offset_v.mean(), offset_v.std(ddof=1), samples[:, 1].mean()


def noise_estimate(noise_rows, gain):
    """Noise estimate in volts rms at the input, from the output total and the preamplifier's gain."""
    if len(noise_rows) != 1 or not noise_rows[0, 0] > 0:
        raise BenchError("no positive noise total from the comparator")
    if not gain > 0:
        raise BenchError("no positive preamplifier gain to refer the noise to the input")
    return noise_rows[0, 0] / gain


def temperature_table(points):
    """Rows of the model's temperature fit, from (temperature, parameters) at each fit temperature."""
    points = sorted(points, key=lambda point: point[0])
    temps = [temp for temp, _ in points]
    if len(points) != len(FIT_TEMPERATURES) or len(set(temps)) != len(temps):
        raise BenchError(f"temperature fit at {temps}, {len(FIT_TEMPERATURES)} distinct temperatures needed")
    rows = []
    for temp, parameters in points:
        try:
            row = [temp] + [float(parameters[name]) for name in TEMPERATURE_FIELDS]
        except KeyError as error:
            raise BenchError(f"the fit at {temp:g} C has no {error}") from None
        if not all(np.isfinite(row)) or parameters["unit_a"] <= 0 or parameters["tau_s"] <= 0:
            raise BenchError(f"the fit at {temp:g} C is garbled")
        rows.append(row)
    return np.array(rows)


# MODEL

def model_rows(parameters):
    return "".join(" ".join(f"{row[name]:.9e}" for name in FIELDS) + "\n" for row in parameters)


def run_icarus(folder, bench, arguments, log_name="run.log"):
    """Build the SAR, the model and a model testbench, run it with the plusargs, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(bench).stem}.vvp"
    sources = [SAR, MODEL / "lavbiascal_model.sv", MODEL / bench]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True,
                          timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{folder.name}/{log_name}: {cpu:.1f} CPU-s", file=sys.stderr)
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0 or "FATAL" in log:
        last = log.strip().splitlines()[-1] if log.strip() else f"exit {done.returncode}"
        raise BenchError(f"{bench} failed: {last}")
    return log


def run_model(folder, parameters):
    """Start the model once for each parameter set and return (code, IDAC) of each start-up."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "draws.txt").write_text(model_rows(parameters))
    log = run_icarus(folder, "startup_tb.sv", [f"+draws={folder / 'draws.txt'}"])
    if "unfinished" in log:
        raise BenchError("a model start-up never finished")
    rows = records(log, "startup", 9)
    if len(rows) != len(parameters) or not np.array_equal(rows[:, 0], np.arange(len(parameters))):
        raise BenchError(f"{len(rows)} of {len(parameters)} model start-ups reported")
    return rows[:, 1].astype(int), rows[:, 3], rows[:, 5:9]


def yield_figures(parameters, sense, outputs, vref=VREF, rsense=RSENSE, tolerance=TOLERANCE):
    """Shares in percent: every output within the tolerance of VREF/R, and SENSE within one LSB."""
    target = vref / rsense
    within = np.all(np.abs(outputs / target - 1) <= tolerance, axis=1)
    lsb = np.array([row["unit_a"] * row["tree_ratio"] for row in parameters])
    return 100 * within.mean(), 100 * (np.abs(sense - target) <= lsb).mean()


def draw_parameters(nominal, spread, offset_sigma, count, seed):
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(count):
        row = dict(nominal)
        row["unit_a"] = nominal["unit_a"] * (1 + spread["unit_rel"] * rng.standard_normal())
        row["fixed_units"] = nominal["fixed_units"] + spread["fixed_units"] * rng.standard_normal()
        for bit in range(7):
            weight = nominal[f"weight{bit}"]
            row[f"weight{bit}"] = weight + spread["weight_pelgrom"] * np.sqrt(weight) * rng.standard_normal()
        row["half_units"] = nominal["half_units"] + spread["half_units"] * rng.standard_normal()
        row["tree_ratio"] = nominal["tree_ratio"] + spread["tree_ratio"] * rng.standard_normal()
        for index in range(4):
            row[f"out_ratio{index}"] = nominal[f"out_ratio{index}"] * (1 + spread["track"] * rng.standard_normal())
        row["offset_v"] = nominal["offset_v"] + offset_sigma * rng.standard_normal()
        rows.append(row)
    return rows


# TRACKING RECORDS

def sense_current(parameters, code):
    """SENSE current at a code, without the half unit or a window."""
    units = parameters["fixed_units"] + sum(parameters[f"weight{bit}"] for bit in range(7) if code >> bit & 1)
    return parameters["tree_ratio"] * parameters["unit_a"] * units + parameters["tree_offset_a"]


def vref_for(parameters, current, rsense=RSENSE):
    """VREF that puts the comparator's threshold at a SENSE current, its offset included."""
    return current * rsense - parameters["offset_v"]


def step_units(parameters, code):
    """Step of SENSE from code to code + 1, in units at SENSE."""
    return (sense_current(parameters, code + 1) - sense_current(parameters, code)) / (
        parameters["tree_ratio"] * parameters["unit_a"])


def hold_cases(nominal, code):
    """Hold cases, each started below and above its target.

    A target at a half code above code, then the middle and both edges of the carry band with the
    measured weights and with bit 6 raised to a step of 1.5 units. The band's edges are the up
    test's threshold at 63 and the down test's at 64, with the normal window.
    """
    if not 0 <= code < 127:
        raise BenchError(f"no half code above code {code}")
    forced = dict(nominal)
    forced["weight6"] = sum(nominal[f"weight{bit}"] for bit in range(6)) + 1.5
    cases = []

    def add(name, parameters, low, target):
        lsb = parameters["tree_ratio"] * parameters["unit_a"]
        leads = ((low, sense_current(parameters, low) + LEAD_UNITS * lsb),
                 (low + 1, sense_current(parameters, low + 1) - LEAD_UNITS * lsb))
        for start, lead in leads:
            cases.append({"name": f"{name}_from_{start}", "parameters": parameters, "start_code": start,
                          "lead_vref": vref_for(parameters, lead), "test_vref": vref_for(parameters, target)})

    add("half_code", nominal, code, (sense_current(nominal, code) + sense_current(nominal, code + 1)) / 2)
    for label, parameters in (("measured", nominal), ("forced_dnl", forced)):
        up_edge = sense_current(parameters, CARRY_CODE) + parameters["unit_a"] * WINDOW_UNITS
        down_edge = sense_current(parameters, CARRY_CODE + 1) - parameters["unit_a"] * WINDOW_UNITS
        add(f"{label}_up_edge", parameters, CARRY_CODE, up_edge)
        add(f"{label}_middle", parameters, CARRY_CODE, (up_edge + down_edge) / 2)
        add(f"{label}_down_edge", parameters, CARRY_CODE, down_edge)
    return cases


def run_hold(folder, cases, tests=HOLD_TESTS, seed=HOLD_SEED):
    """Code changes after DONE of each hold case over its window tests."""
    lines = []
    for index, case in enumerate(cases):
        values = [case["parameters"][name] for name in FIELDS] + [case["lead_vref"], case["test_vref"]]
        lines.append(" ".join(f"{value:.12e}" for value in values) + f" {seed + index} {tests}\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.txt").write_text("".join(lines))
    log = run_icarus(folder, "track_hold_tb.sv", [f"+cases={folder / 'cases.txt'}"])
    if "unfinished" in log:
        raise BenchError("a hold case never started or stopped testing")
    rows = records(log, "track_hold", 5).astype(int)
    if len(rows) != len(cases) or not np.array_equal(rows[:, 0], np.arange(len(cases))):
        raise BenchError(f"{len(rows)} of {len(cases)} hold cases reported")
    for row, case in zip(rows, cases):
        if row[1] != case["start_code"]:
            raise BenchError(f"hold case {case['name']} started at code {row[1]}, not {case['start_code']}")
        if row[4] < tests:
            raise BenchError(f"hold case {case['name']} ran {row[4]} of {tests} tests")
    return rows[:, 3], rows[:, 2]


def run_temperature(folder, table, offset_v, seed=HOLD_SEED):
    """Each ramp from START_C with UPD pulsed and tied high: (end, tied, rows of the reports)."""
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "temperature_fit.txt", table, fmt="%.12e")
    runs = []
    for end in RAMP_ENDS:
        for tied in (False, True):
            name = f"ramp_{end:g}_{'tied' if tied else 'pulsed'}.log"
            log = run_icarus(folder, "track_temperature_tb.sv", [
                f"+temperature_fit={folder / 'temperature_fit.txt'}", f"+offset_v={offset_v:.9e}", f"+seed={seed}",
                f"+temp_c={START_C:g}", f"+start_c={START_C:g}", f"+end_c={end:g}", f"+degree_ns={DEGREE_NS:g}",
                f"+settle_ns={SETTLE_NS:g}", f"+upd_period_ns={0 if tied else UPD_PERIOD_NS:g}",
                f"+upd_high_ns={UPD_HIGH_NS:g}"], name)
            if "unfinished" in log:
                raise BenchError(f"{name}: the start-up never finished")
            rows = records(log, "track_temperature", 5)
            expected = int(round(abs(end - START_C))) + 2
            if len(rows) != expected:
                raise BenchError(f"{name}: {len(rows)} of {expected} reports")
            runs.append((end, tied, rows))
    return runs


def temperature_figures(runs):
    """Worst sensed error in LSB, worst tracked output error and worst held output error in %."""
    if not runs:
        raise BenchError("no temperature ramp")
    rows = np.vstack([rows for _, _, rows in runs])
    if rows.shape[1] != 5 or len(rows) == 0:
        raise BenchError("garbled temperature reports")
    return tuple(float(np.max(np.abs(rows[:, column]))) for column in (2, 3, 4))


def write_curve(path, runs):
    table = np.vstack([np.column_stack([np.full(len(rows), end), np.full(len(rows), float(tied)), rows])
                       for end, tied, rows in runs])
    np.savetxt(path, table, fmt="%.6g",
               header="ramp_end_c upd_tied temp_c code sensed_lsb tracked_pct held_pct")


def transistor_code(log):
    match = re.search(r"^code = ([0-9.eE+-]+)\s*$", log, re.M)
    if not match:
        raise BenchError("the transistor calibration printed no code")
    return int(round(float(match[1])))


# BENCH

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, OSError) as error:
        raise BenchError(f"no sign-off environment: {error}") from None

    corner_temp = header_temperature(header)

    # COMPARATOR OFFSET
    # The whole comparator's threshold from the offset bench's own search, one draw a run. The
    # model takes the offset of the comparator without mismatch, the mean that eight draws
    # know only to about 0.25 mV at fast.
    offset_deck = (ROOT / "benches" / "offset.sp").read_text()
    samples = []
    for index in range(OFFSET_DRAWS):
        log = run_deck(work / f"offset{index + 1}", offset_deck, mismatch_header(header, OFFSET_SEED + index), netlist,
                       minutes=5)
        samples.append(figures(log, ["vos_mv", "preamp_gain"]))
    offset_mean, offset_sigma, gain = fit_offset(samples, OFFSET_DRAWS)
    log = run_deck(work / "offset_nominal", offset_deck, header, netlist, minutes=5)
    offset_nominal = figures(log, ["vos_mv"])[0] * 1e-3

    # BLOCKS AT EACH TEMPERATURE
    # The noise at each temperature is referred to the input by the preamplifier's gain at the
    # corner's own temperature, which the offset draws measure.
    dac_tree = (MODEL / "dac_tree.sp").read_text()
    noise_deck = (MODEL / "comparator_noise.sp").read_text()
    fits = {}
    for temp in sorted(set(FIT_TEMPERATURES) | {corner_temp}):
        at = header_at(header, temp)
        log = run_deck(work / f"fit_{temp:g}", dac_tree, at, netlist, {"draws.spice": ".param draws=1 seed=1\n"})
        fit = fit_legs(records(log, "leg_currents", 16))[0]
        fit["tree_ratio"], fit["tree_offset_a"], fit["tau_s"] = fit_tree(records(log, "tree_ac", 2), fit)
        for index in range(4):
            fit[f"out_ratio{index}"] = fit[f"track{index}"]
        log = run_deck(work / f"noise_{temp:g}", noise_deck, at, netlist)
        fit["noise_v"] = noise_estimate(records(log, "comparator_noise", 1), gain)
        fit["offset_v"] = offset_nominal
        fits[temp] = fit
    nominal = fits[corner_temp]
    table = temperature_table([(temp, fits[temp]) for temp in FIT_TEMPERATURES])

    # MISMATCH SPREADS
    log = run_deck(work / "draws", dac_tree, mismatch_header(header), netlist,
                   {"draws.spice": f".param draws={FIT_DRAWS} seed={MISMATCH_SEED}\n"})
    spread = spreads(fit_legs(records(log, "leg_currents", 16)))

    # TRANSISTOR CALIBRATION
    log = run_deck(work / "calibrate", (ROOT / "benches" / "calibrate.sp").read_text(), header, netlist, minutes=20)
    code_transistor = transistor_code(log)

    # MODEL AT THE CORNER
    codes, _, _ = run_model(work / "model", [nominal])
    draws = draw_parameters(nominal, spread, offset_sigma, YIELD_DRAWS, YIELD_SEED)
    _, draw_sense, draw_outputs = run_model(work / "yield", draws)
    yield_pct, sense_pct = yield_figures(draws, draw_sense, draw_outputs)

    # TRACKING RECORDS
    changes, _ = run_hold(work / "track_hold", hold_cases(nominal, min(codes[0], 126)))
    runs = run_temperature(work / "track_temperature", table, offset_nominal)
    sensed_lsb, tracked_pct, held_pct = temperature_figures(runs)
    write_curve(work / "tracking.dat", runs)

    print(f"unit_na = {nominal['unit_a'] * 1e9:.4f}")
    print(f"fixed_units = {nominal['fixed_units']:.4f}")
    print(f"weight6_units = {nominal['weight6']:.4f}")
    print(f"half_units = {nominal['half_units']:.4f}")
    print(f"tree_ratio = {nominal['tree_ratio']:.5f}")
    print(f"tree_offset_na = {nominal['tree_offset_a'] * 1e9:.3f}")
    print(f"tau_ns = {nominal['tau_s'] * 1e9:.2f}")
    for temp in FIT_TEMPERATURES:
        print(f"unit_na_{'m' if temp < 0 else ''}{abs(temp):g} = {fits[temp]['unit_a'] * 1e9:.4f}")
    print(f"unit_leg_sigma_pct = {100 * spread['weight_pelgrom']:.4f}")
    print(f"track_sigma_pct = {100 * spread['track']:.4f}")
    print(f"offset_nominal_mv = {offset_nominal * 1e3:.4f}")
    print(f"offset_mean_mv = {offset_mean * 1e3:.4f}")
    print(f"offset_sigma_mv = {offset_sigma * 1e3:.4f}")
    print(f"preamp_gain = {gain:.3f}")
    print(f"noise_uv_estimate = {nominal['noise_v'] * 1e6:.2f}")
    print(f"code_transistor = {code_transistor}")
    print(f"code_model = {codes[0]}")
    print(f"code_error_lsb = {abs(codes[0] - code_transistor)}")
    print(f"yield_pct = {yield_pct:.2f}")
    print(f"sense_lsb_pct = {sense_pct:.2f}")
    print(f"carry_step_units = {step_units(nominal, CARRY_CODE):.4f}")
    print(f"track_hold_changes = {int(changes.max())}")
    print(f"track_temperature_lsb = {sensed_lsb:.4f}")
    print(f"track_output_pct = {tracked_pct:.4f}")
    print(f"held_error_pct = {held_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
