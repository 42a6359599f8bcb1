"""Kit paths and ngspice runs for the project's own scripts."""

import os
import subprocess
import tempfile
from pathlib import Path

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set, so the kit cannot be found")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
    "slow_cold": {"process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 3.6, "temp": 125, "res": "bcs", "cap": "bcs"},
    "fast_warm": {"process": "ff", "vdd": 3.6, "temp": 85, "res": "bcs", "cap": "bcs"},
}


def header(corner):
    """Model cards and temperature of one locked corner."""
    setting = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{setting['process']}",
        f".lib {MODELS}/cornerRES.lib res_{setting['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{setting['cap']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]) + "\n"


def run(deck, folder=None):
    """Run a deck in batch mode on one thread and return its output; a failed run raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="indmux_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {OSDI}/psp103.osdi\nosdi {OSDI}/r3_cmc.osdi\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "deck.log").write_text(text)
    if done.returncode != 0 or "Error" in text or "error:" in text.lower() and "no error" not in text.lower():
        raise RuntimeError(f"ngspice failed in {folder}: {text[-2000:]}")
    return text
