#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURES = ("iddd_ua", "logic_ua", "done_us", "code", "half", "iddd_track_ua", "logic_track_ua", "track_tests",
           "track_code")
ALONE = ("logic_ua", "done_us", "code", "half", "logic_track_ua", "track_tests", "track_code")
LEAKAGE = ("leakage_na",)

# Pins of the synthesised SAR as benches/logic_cells.spice connects them
PINS = ("clk core_ok dec done en half ph_amp ph_lat ph_pre ph_rst recal track "
        "trim[0] trim[1] trim[2] trim[3] trim[4] trim[5] trim[6] upd wdn wide wup VDD VSS").split()

# Switched off in the copy of the MOS parameters. Without voltage limiting in the compiled PSP103,
# Newton iterates of kilovolts overflow these currents and the run stops. The high-voltage MOS
# need it too: with the low-voltage ones alone, runs at tt stopped at 3.6 and 8.5 us.
SWITCHES = ("swigate", "swimpact", "swgidl")
PARAMETERS = ("sg13g2_moslv_parm.lib", "sg13g2_moshv_parm.lib")

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "vdd": 3.3, "vddd": 1.2, "temp": 27},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
           "vdd": 2.7, "vddd": 1.08, "temp": -40},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
           "vdd": 3.6, "vddd": 1.32, "temp": 125},
}
OPTIONS = ".option seed=1 method=gear reltol=1e-4 rshunt=1e12"
BLOCKS = ("core", "supply_monitor", "level_shifter", "trim_dac", "mirror_tree", "sense_window", "comparator")


class CheckError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise CheckError("PDK_ROOT does not hold the ihp-sg13g2 kit")
    return Path(root, "ihp-sg13g2")


def switch_off(text):
    """Set the switches to zero on every model of a parameter file."""
    models = len(re.findall(r"^\.model\s", text, flags=re.MULTILINE))
    if models == 0:
        raise CheckError("no .model in the parameter file")
    for switch in SWITCHES:
        text, count = re.subn(rf"(\b{switch}\s*=\s*)[-+0-9.eE]+", r"\g<1>0.0", text)
        if count != models:
            raise CheckError(f"{switch} is set {count} times for {models} models")
    return text


def copy_models(target, source=None):
    source = Path(source) if source else kit() / "libs.tech" / "ngspice" / "models"
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    for name in PARAMETERS:
        parameters = target / name
        parameters.write_text(switch_off(parameters.read_text()))
    return target


def header(corner, models):
    settings = CORNERS[corner]
    lines = [f".lib {models / 'cornerMOSlv.lib'} {settings['mos']}",
             f".lib {models / 'cornerMOShv.lib'} {settings['mos']}",
             f".lib {models / 'cornerRES.lib'} {settings['res']}",
             f".lib {models / 'cornerCAP.lib'} {settings['cap']}",
             f".lib {models / 'cornerHBT.lib'} {settings['hbt']}",
             f".lib {models / 'cornerDIO.lib'} {settings['dio']}",
             f".include {models / 'sg13g2_bondpad.lib'}",
             OPTIONS, f".temp {settings['temp']}",
             f".param vdd={settings['vdd']}", f".param vddd={settings['vddd']}"]
    return "\n".join(lines) + "\n"


def subckt_pins(text, name):
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CheckError(f"no subcircuit {name} in the netlist")


def replay_pwl(name, node, samples, step=0.005):
    """A waveform of a co-simulated run as a PWL source, with the points where it stands still left out."""
    samples = list(samples)
    if len(samples) < 2:
        raise CheckError(f"no {node} waveform in the co-simulated run")
    kept = [samples[0]]
    for previous, sample in zip(samples, samples[1:]):
        if abs(sample[1] - kept[-1][1]) > step:
            if previous is not kept[-1]:
                kept.append(previous)
            kept.append(sample)
    if kept[-1] is not samples[-1]:
        kept.append(samples[-1])
    times = [time for time, _ in kept]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CheckError(f"the {node} waveform does not run forward in time")
    lines = [f"{name} {node} 0 pwl("] + [f"+ {time:.10e} {value:.6e}" for time, value in kept] + ["+ )"]
    return "\n".join(lines) + "\n"


def read_waveforms(path, count=2):
    """Columns of a wrdata file of count vectors, each as (time, value) pairs."""
    waveforms = [[] for _ in range(count)]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 * count:
            raise CheckError(f"{path}: unparsed line {line!r}")
        for index, waveform in enumerate(waveforms):
            waveform.append((float(words[2 * index]), float(words[2 * index + 1])))
    return waveforms


def decisions_sources(path):
    """DEC and CORE_OK of a co-simulated run, so the SAR alone starts and decides as it did."""
    dec, core_ok = read_waveforms(path)
    return replay_pwl("Vdec", "dec_src", dec) + replay_pwl("Vok", "ok_src", core_ok)


def write_deck(deck, logic, corner, models, folder, netlist, decisions=None):
    folder = Path(folder).resolve()
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    title, body = Path(deck).read_text().split("\n", 1)
    if "$LOGIC" not in body:
        raise CheckError(f"{deck} does not include $LOGIC")
    folder.mkdir(parents=True, exist_ok=True)
    logic_file = folder / f"logic_{logic}.spice"
    logic_file.write_text((ROOT / "benches" / logic_file.name).read_text().replace("$ROOT", str(ROOT)))
    body = body.replace("$LOGIC", str(logic_file))
    if "$DECISIONS" in body:
        if decisions is None:
            raise CheckError(f"{deck} needs the DEC waveform of a co-simulated run")
        pwl = folder / "decisions.spice"
        pwl.write_text(decisions_sources(decisions))
        body = body.replace("$DECISIONS", str(pwl))
    includes = [cells] + [ROOT / "circuits" / f"{block}.spice" for block in BLOCKS]
    if logic == "cells":
        netlist = Path(netlist).resolve()
        if subckt_pins(netlist.read_text(), "sar") != PINS:
            raise CheckError(f"the pins of sar in {netlist} are not those that the bench connects")
        includes.append(netlist)
    text = title + "\n" + header(corner, Path(models).resolve())
    text += "".join(f'.include "{path}"\n' for path in includes) + body
    text = text.replace("$ROOT", str(ROOT))
    osdi = sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       + "".join(f"osdi {path}\n" for path in osdi))
    path = folder / "run.sp"
    path.write_text(text)
    return path


def read_figures(log, names=FIGURES):
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            figures[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError("no " + ", ".join(missing) + " in the log")
    return figures


def run(deck, logic, corner, models, folder, netlist, minutes, names=FIGURES, decisions=None):
    path = write_deck(deck, logic, corner, models, folder, netlist, decisions)
    folder = path.parent
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise CheckError(f"{corner} {logic}: ngspice ran longer than {minutes} minutes")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    figures = read_figures(log, names)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def compare(results):
    """Tables of the corners in the search and in tracking, and what differs between the runs.

    A VDDD total is the co-simulated run's analog share (its VDDD less the output buffers in the
    co-simulated SAR's meter) plus the kit cells' own current over the same window.
    """
    search = ["Search, EN to DONE, limit 30 uA",
              "| Corner | Analog VDDD (uA) | Logic VDDD (uA) | VDDD (uA) | Code | DONE (us) "
              "| Co-simulation code | Co-simulation DONE (us) |",
              "|---|---|---|---|---|---|---|---|"]
    tracking = ["Tracking, nine tests from DONE + 4 us, limit 30 uA",
                "| Corner | Analog VDDD (uA) | Logic VDDD (uA) | VDDD (uA) | Tests | Co-simulation tests "
                "| Code at end | Co-simulation code at end |",
                "|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner, runs in results.items():
        cells, cosim = runs.get("alone"), runs.get("cosim")
        if cells is None or cosim is None:
            failures.append(f"{corner}: a run is missing")
            continue
        missing = [f"{name} of the cells" for name in ALONE if name not in cells]
        missing += [f"{name} of the co-simulation" for name in FIGURES if name not in cosim]
        if missing:
            failures.append(f"{corner}: no " + ", ".join(missing))
            continue

        analog = cosim["iddd_ua"] - cosim["logic_ua"]
        search.append(f"| {corner} | {analog:.3f} | {cells['logic_ua']:.3f} | {analog + cells['logic_ua']:.3f} "
                      f"| {cells['code']:.0f}{'+' if cells['half'] else ''} | {cells['done_us']:.2f} "
                      f"| {cosim['code']:.0f}{'+' if cosim['half'] else ''} | {cosim['done_us']:.2f} |")
        analog = cosim["iddd_track_ua"] - cosim["logic_track_ua"]
        tracking.append(f"| {corner} | {analog:.3f} | {cells['logic_track_ua']:.3f} "
                        f"| {analog + cells['logic_track_ua']:.3f} | {cells['track_tests']:.0f} "
                        f"| {cosim['track_tests']:.0f} | {cells['track_code']:.0f} | {cosim['track_code']:.0f} |")

        if (cells["code"], cells["half"]) != (cosim["code"], cosim["half"]):
            failures.append(f"{corner}: code differs from the co-simulation")
        if abs(cells["done_us"] - cosim["done_us"]) > 0.5:
            failures.append(f"{corner}: DONE differs from the co-simulation")
        if cells["track_tests"] != cosim["track_tests"]:
            failures.append(f"{corner}: tests in tracking differ from the co-simulation")
        for name, figures in (("cells", cells), ("co-simulation", cosim)):
            if figures["track_code"] != figures["code"]:
                failures.append(f"{corner}: code of the {name} moved in tracking")

    notes = []
    for corner, runs in results.items():
        if "kit" in runs and "cosim" in runs:
            kit_run, copy_run = runs["kit"], runs["cosim"]
            notes.append(f"{corner}: co-simulated VDDD {kit_run['iddd_ua']:.3f} uA in the search and "
                         f"{kit_run['iddd_track_ua']:.3f} uA in tracking on the kit's models, "
                         f"{copy_run['iddd_ua']:.3f} and {copy_run['iddd_track_ua']:.3f} uA on the copy")
    return "\n".join(search + [""] + tracking + [""] + notes).rstrip("\n"), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="VDDD current with the SAR as kit cells, on a copy of the models.")
    sub = parser.add_subparsers(dest="command", required=True)
    models = sub.add_parser("models", help="copy the kit's models with the switches off")
    models.add_argument("target", type=Path)
    single = sub.add_parser("run", help="one corner with one kind of logic")
    single.add_argument("--corner", choices=sorted(CORNERS), required=True)
    single.add_argument("--logic", choices=("cells", "cosim", "alone"), required=True,
                        help="alone: the SAR as kit cells with DEC from --decisions, a co-simulated run")
    single.add_argument("--decisions", type=Path)
    single.add_argument("--models", type=Path, help="the copy; the kit's own models if left out")
    single.add_argument("--netlist", type=Path, default=ROOT / "build" / "sar" / "sar_cells.spice")
    single.add_argument("--folder", type=Path, required=True)
    single.add_argument("--minutes", type=float, default=150)
    leakage = sub.add_parser("leakage", help="the SAR held in reset on the kit's models and on the copy")
    leakage.add_argument("--corner", choices=sorted(CORNERS), required=True)
    leakage.add_argument("--models", type=Path, required=True)
    leakage.add_argument("--netlist", type=Path, default=ROOT / "build" / "sar" / "sar_cells.spice")
    leakage.add_argument("--folder", type=Path, required=True)
    report = sub.add_parser("report", help="compare the runs of each corner")
    report.add_argument("results", type=Path, nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "models":
            copy_models(args.target)
        elif args.command == "run":
            models = args.models or kit() / "libs.tech" / "ngspice" / "models"
            if args.logic == "alone":
                figures = run(ROOT / "benches" / "logic_power.sp", "cells", args.corner, models, args.folder,
                              args.netlist, args.minutes, ALONE, args.decisions)
            else:
                figures = run(ROOT / "benches" / "power_cells.sp", args.logic, args.corner, models, args.folder,
                              args.netlist, args.minutes)
            (args.folder / "figures.json").write_text(json.dumps(figures))
            print(f"{args.corner} {args.logic}: " + ", ".join(f"{key} = {value:g}" for key, value in figures.items()))
        elif args.command == "leakage":
            deck = ROOT / "benches" / "leakage_cells.sp"
            kit_models = kit() / "libs.tech" / "ngspice" / "models"
            shipped = run(deck, "cells", args.corner, kit_models, args.folder / "kit", args.netlist, 10, LEAKAGE)
            copied = run(deck, "cells", args.corner, args.models, args.folder / "copy", args.netlist, 10, LEAKAGE)
            share = 100 * (shipped["leakage_na"] - copied["leakage_na"]) / shipped["leakage_na"]
            print(f"{args.corner}: leakage_kit_na = {shipped['leakage_na']:.3f}, "
                  f"leakage_copy_na = {copied['leakage_na']:.3f}, switched_off_pct = {share:.1f}")
        else:
            results = {}
            for path in args.results:
                corner, logic = path.parent.name.split("_")
                results.setdefault(corner, {})[logic] = json.loads(path.read_text())
            table, failures = compare(results)
            print(table)
            for failure in failures:
                print(failure)
            return 1 if failures else 0
    except (OSError, ValueError, KeyError, CheckError) as error:
        print(f"iddd_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
