"""Model headers in the sign-off tool's form, and a runner for one deck."""
import os
import subprocess
import time
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STUDY = Path(__file__).resolve().parent

# name: (process, temperature, cap corner)
CORNERS = {
    "tt": ("tt", 27, "typ"),
    "ss_cold": ("ss", -40, "wcs"),
    "ss_hot": ("ss", 85, "wcs"),
    "ff_cold": ("ff", -40, "bcs"),
    "ff_hot": ("ff", 85, "bcs"),
}


def header(corner, seed=None):
    process, temp, cap = CORNERS[corner]
    end = "_mismatch" if seed is not None else ""
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerRES.lib res_typ{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
             f".lib {MODELS}/cornerHBT.lib hbt_typ{end}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".include {MODELS}/sg13g2_bondpad.lib"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", ".param vdd=3.3"]
    return "\n".join(lines) + "\n"


def run(folder, deck_text, timeout=1800):
    """Write the deck in its own folder beside the sign-off .spiceinit and run ngspice in batch mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's start-up file, with one thread a run as in sign-off
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text)
    start = time.time()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    seconds = time.time() - start
    (folder / "log.txt").write_text(proc.stdout + "\n--- stderr\n" + proc.stderr)
    return proc.returncode, proc.stdout, seconds
