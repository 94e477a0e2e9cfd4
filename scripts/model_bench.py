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
FIT_DRAWS = 6
YIELD_DRAWS = 1000
MISMATCH_SEED = 11
YIELD_SEED = 7
VREF = 0.6
RSENSE = 60e3
TOLERANCE = 0.03
FIELDS = ["unit_a", "fixed_units"] + [f"weight{bit}" for bit in range(7)] + [
    "half_units", "tree_ratio", "tree_offset_a"] + [f"out_ratio{index}" for index in range(4)] + ["tau_s", "offset_v", "noise_v"]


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


def fit_comparator(offsets, noise_rows, draws):
    """Offset mean and sigma in volts, and the noise estimate in volts rms at the input."""
    if len(offsets) != draws:
        raise BenchError(f"{len(offsets)} of {draws} comparator offsets measured")
    offset_v = offsets[:, 1] * 1e-3
    gain = offsets[:, 2]
    if len(noise_rows) != 1 or not noise_rows[0, 0] > 0:
        raise BenchError("no positive noise total from the comparator")
    return offset_v.mean(), offset_v.std(ddof=1), noise_rows[0, 0] / gain.mean()


# MODEL

def model_rows(parameters):
    return "".join(" ".join(f"{row[name]:.9e}" for name in FIELDS) + "\n" for row in parameters)


def run_model(folder, parameters):
    """Start the model once for each parameter set and return (code, IDAC) of each start-up."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "draws.txt").write_text(model_rows(parameters))
    image = folder / "startup.vvp"
    sources = [ROOT / "rtl" / "sar.sv", MODEL / "lavbiascal_model.sv", MODEL / "startup_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+draws={folder / 'draws.txt'}"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "unfinished" in log:
        raise BenchError("a model start-up failed or never finished")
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

    # BLOCKS
    dac_tree = (MODEL / "dac_tree.sp").read_text()
    log = run_deck(work / "fit", dac_tree, header, netlist, {"draws.spice": ".param draws=1 seed=1\n"})
    nominal = fit_legs(records(log, "leg_currents", 16))[0]
    nominal["tree_ratio"], nominal["tree_offset_a"], nominal["tau_s"] = fit_tree(records(log, "tree_ac", 2), nominal)
    log = run_deck(work / "draws", dac_tree, mismatch_header(header), netlist,
                   {"draws.spice": f".param draws={FIT_DRAWS} seed={MISMATCH_SEED}\n"})
    spread = spreads(fit_legs(records(log, "leg_currents", 16)))
    log = run_deck(work / "offset", (MODEL / "comparator_offset.sp").read_text(), mismatch_header(header, MISMATCH_SEED),
                   netlist)
    offsets = records(log, "comparator_offset", 3)
    log = run_deck(work / "noise", (MODEL / "comparator_noise.sp").read_text(), header, netlist)
    offset_mean, offset_sigma, noise = fit_comparator(offsets, records(log, "comparator_noise", 1), 3)
    nominal.update(offset_v=offset_mean, noise_v=noise)
    for index in range(4):
        nominal[f"out_ratio{index}"] = nominal[f"track{index}"]

    # TRANSISTOR CALIBRATION
    log = run_deck(work / "calibrate", (ROOT / "benches" / "calibrate.sp").read_text(), header, netlist, minutes=20)
    code_transistor = transistor_code(log)

    # MODEL AT THE CORNER
    codes, _, _ = run_model(work / "model", [nominal])
    draws = draw_parameters(nominal, spread, offset_sigma, YIELD_DRAWS, YIELD_SEED)
    _, draw_sense, draw_outputs = run_model(work / "yield", draws)
    yield_pct, sense_pct = yield_figures(draws, draw_sense, draw_outputs)

    print(f"unit_na = {nominal['unit_a'] * 1e9:.4f}")
    print(f"fixed_units = {nominal['fixed_units']:.4f}")
    print(f"weight6_units = {nominal['weight6']:.4f}")
    print(f"half_units = {nominal['half_units']:.4f}")
    print(f"tree_ratio = {nominal['tree_ratio']:.5f}")
    print(f"tree_offset_na = {nominal['tree_offset_a'] * 1e9:.3f}")
    print(f"tau_ns = {nominal['tau_s'] * 1e9:.2f}")
    print(f"unit_leg_sigma_pct = {100 * spread['weight_pelgrom']:.4f}")
    print(f"track_sigma_pct = {100 * spread['track']:.4f}")
    print(f"preamp_offset_mean_mv = {offset_mean * 1e3:.4f}")
    print(f"preamp_offset_sigma_mv = {offset_sigma * 1e3:.4f}")
    print(f"noise_uv_estimate = {noise * 1e6:.2f}")
    print(f"code_transistor = {code_transistor}")
    print(f"code_model = {codes[0]}")
    print(f"code_error_lsb = {abs(codes[0] - code_transistor)}")
    print(f"yield_pct = {yield_pct:.2f}")
    print(f"sense_lsb_pct = {sense_pct:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
