import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def extract(folder, *cells, timeout=600):
    """signoff's extraction of built cells into folder, its logs in folder/logs, so that it never empties
    build/signoff/sar8 while a sign-off runs; the folder."""
    result = subprocess.run(["signoff", "extract", "signoff/sar8.toml", *cells, "--to", str(folder), "--out",
                             str(folder / "logs")], cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_lacis(*args, cwd):
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "lacis", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def lacis(tmp_path):
    """Run the lacis command in an empty folder."""
    def call(*args):
        return run_lacis(*args, cwd=tmp_path)
    call.folder = tmp_path
    return call


def written_cases(factory, script):
    """Run a case generator of tests/cases into a fresh temporary folder."""
    folder = factory.mktemp(os.path.splitext(script)[0])
    env = dict(os.environ, PYTHONPATH=ROOT)
    subprocess.run([sys.executable, os.path.join(CASES, script), str(folder)], check=True, timeout=120, env=env)
    return folder


def one_line_error(result):
    """A refused input: exit status 2, nothing on stdout and one line on stderr."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("lacis: error: ")
    return lines[0]


PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
# process, temperature and capacitor corner of the specification's corners
CORNERS = {"tt": ("tt", 27, "typ"), "ss_cold": ("ss", -40, "wcs"), "ss_hot": ("ss", 85, "wcs"),
           "ff_cold": ("ff", -40, "bcs"), "ff_hot": ("ff", 85, "bcs")}


def signoff_header(corner="tt", seed=None):
    """Model lines of the form that signoff writes for a corner and, with seed, a mismatch sample."""
    process, temp, cap = CORNERS[corner]
    tail = "_mismatch" if seed is not None else ""
    lines = [f"* {corner}" + (f" sample {seed}" if seed is not None else ""),
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}", f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
             f".lib {MODELS}/cornerRES.lib res_typ{tail}", f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
             f".lib {MODELS}/cornerHBT.lib hbt_typ{tail}", f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".include {MODELS}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {temp}", ".param vdd=3.3"]
    return "\n".join(lines) + "\n"


def ngspice_env(folder):
    """Environment for ngspice with the kit's start-up file and one thread, as in sign-off."""
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)
    with open(os.path.join(PDK, "libs.tech", "ngspice", ".spiceinit")) as handle:
        (init / ".spiceinit").write_text(handle.read() + "\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(PDK), SPICE_USERINIT_DIR=str(init))


def run_deck(folder, deck, netlist, corner="tt", seed=None, timeout=300):
    """Run a bench deck on a netlist in ngspice, under a signoff header; return the result."""
    with open(deck) as handle:
        body = handle.read().split("\n", 1)[1]
    (folder / "run.sp").write_text(signoff_header(corner, seed) + f".include {netlist}\n" + body)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=ngspice_env(folder), capture_output=True,
                          text=True, timeout=timeout)


def one_line(result, code=0):
    """A run that failed as a bench must: exit status code, one line in all and no figure; the line."""
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    assert result.returncode == code, result.stdout + result.stderr
    assert len(lines) == 1, result.stdout + result.stderr
    assert " = " not in lines[0]
    return lines[0]


def patched_copy(folder, source, patch):
    """A copy of source in folder with a deliberate test bug from tests/cases applied."""
    target = folder / os.path.basename(source)
    with open(source) as handle:
        target.write_text(handle.read())
    result = subprocess.run(["patch", "-s", str(target), os.path.join(CASES, patch)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return target
