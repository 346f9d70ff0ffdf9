# ==============================================================================
# spice.py  ngspice runs for the sizing sweeps
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 25},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 125},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def header(corner="tt"):
    """Model and condition lines of one corner, as sign-off writes them."""
    chosen = CORNERS[corner]
    folder = pdk_root() / MODELS
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib {chosen['mos']}",
        f".lib {folder}/cornerRES.lib {chosen['res']}",
        f".lib {folder}/cornerCAP.lib {chosen['cap']}",
        f".temp {chosen['temp']}",
        f".param vdd={chosen['vdd']}",
    ]) + "\n"


def run(deck, folder, name="sweep"):
    """Run one deck in its own folder on one thread and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # start-up file
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((pdk_root() / OSDI).glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return log


def measures(log):
    """{name: value} of the lines 'name = number' in a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found
