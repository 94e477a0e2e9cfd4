import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold the ihp-sg13g2 kit")
    return Path(root, "ihp-sg13g2")


def header(vdd, vddd, temp):
    models = kit() / "libs.tech" / "ngspice" / "models"
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerMOShv.lib'} mos_tt",
             f".lib {models / 'cornerRES.lib'} res_typ", f".lib {models / 'cornerCAP.lib'} cap_typ",
             f".temp {temp}", f".param vdd={vdd}", f".param vddd={vddd}", f'.include "{cells}"']
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, replace=None, vdd=3.3, vddd=1.2, temp=27, minutes=5, cells=None):
    """Run a bench deck as the sign-off would, with stand-in files for some of its includes.

    cells lists stand-in files for the cells that the deck instantiates by name and the
    sign-off would supply.
    """
    text = (ROOT / deck).read_text()
    folder = Path(folder)
    for original, stand_in in (replace or {}).items():
        if original not in text:
            raise ValueError(f"{deck} does not include {original}")
        copy = folder / Path(stand_in).name
        copy.write_text(Path(stand_in).read_text().replace("$ROOT", str(ROOT)))
        text = text.replace(original, str(copy))
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    osdi = sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       + "".join(f"osdi {path}\n" for path in osdi))
    path = folder / "run.sp"
    includes = "".join(f'.include "{Path(cell).resolve()}"\n' for cell in cells or [])
    path.write_text(f"{title}\n{header(vdd, vddd, temp)}{includes}{body}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures, log
