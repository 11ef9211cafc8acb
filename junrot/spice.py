"""Running ngspice on the kit models from Python."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# process, temperature, supply and passive corner of each locked corner
CORNERS = {
    "tt": {"mos": "mos_tt", "temp": 27, "vdd": 1.2, "res": "res_typ", "cap": "cap_typ"},
    "slow_cold": {"mos": "mos_ss", "temp": -40, "vdd": 1.08, "res": "res_wcs", "cap": "cap_wcs"},
    "fast_hot": {"mos": "mos_ff", "temp": 85, "vdd": 1.32, "res": "res_bcs", "cap": "cap_bcs"},
}


class SpiceError(RuntimeError):
    pass


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def run(deck, folder=None, timeout=600):
    """Run one deck in batch mode and return its stdout.

    The kit's .spiceinit is copied beside the deck, since it loads the OSDI models.
    """
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix="junrot_"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from exc
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        bad = [line for line in text.splitlines() if "rror" in line]
        raise SpiceError(f"ngspice failed in {folder}: " + "; ".join(bad[:5]))
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return text


def read_columns(path, names):
    """Read a wrdata file: each vector is written as a (scale, value) pair of columns."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise SpiceError(f"{path}: expected {2 * len(names)} columns, got {len(fields)}")
        values = [float(x) for x in fields]
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise SpiceError(f"{path}: no data")
    return rows
