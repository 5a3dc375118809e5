# ----------------------------------------------------------------------------
# spice.py   Corners and ngspice runner for the sizing scripts
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# ss_hot is not a sign-off corner: at 0.7 V the slow process discharges
# slowest hot and at the high supply, so the front end is budgeted there too.
CORNERS = {
    "tt":     dict(process="tt", vdd=1.20, temp=27,  rc="typ"),
    "slow":   dict(process="ss", vdd=1.08, temp=-20, rc="wcs"),
    "fast":   dict(process="ff", vdd=1.32, temp=85,  rc="bcs"),
    "ss_hot": dict(process="ss", vdd=1.32, temp=85,  rc="wcs"),
}

MAX_PARALLEL = 2


def model_lines(corner):
    setting = CORNERS[corner]
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{setting['process']}",
        f".lib cornerCAP.lib cap_{setting['rc']}",
        f".lib cornerRES.lib res_{setting['rc']}",
        f".temp {setting['temp']}",
    ])


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run(deck, folder):
    """Run one deck in its own folder; raise unless ngspice finished cleanly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    lowered = log.lower()
    if result.returncode != 0 or "error" in lowered or "timestep too small" in lowered:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log


def run_all(jobs):
    """Run (deck, folder) pairs, at most two at once."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] == 0:
        raise ValueError(f"{path}: {len(names)} names against {data.shape} data")
    return {name: data[:, column] for column, name in enumerate(names)}


def measurements(log, names):
    """Pick 'name = value' lines out of a log; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            found[parts[0].lower()] = float(parts[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"measurements failed: {', '.join(missing[:5])}")
    return found
