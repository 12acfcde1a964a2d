# ============================================================================
# spice.py
# Runs one bench deck in its own folder
# ============================================================================

"""Run one ngspice deck of benches/ at the typical corner, in its own folder.

The folder holds copies of benches/ and netlist/ in the same layout, so the
deck's relative includes hold, and a copy of the kit's .spiceinit beside the
deck, which also sets the variable ROOT to the folder for the decks' scripts
and the simulator options of the sign-off configuration. Figures are the
lines 'name = number' that the deck prints.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess

# ============================================================================
# Constants
# ============================================================================

ROOT     = pathlib.Path(__file__).resolve().parents[2]
KIT      = "ihp-sg13g2"
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE   = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# The [spice] options of signoff/biquad.toml, so that the project's own runs
# solve the operating points that sign-off solves: without rshunt the first
# op at fo codes 1 and 2 failed gmin and source stepping (doc/biquad.md,
# section 4.7)
OPTIONS  = "rshunt=1e12"
ERRORS   = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                      r"timestep too small|could not find include file|unable to open|no such vector|"
                      r"undefined parameter|is not available")


class BenchError(RuntimeError):
    """A bench that could not run, or printed something that is no figure."""


# ============================================================================
# Folder
# ============================================================================

def kit_path(relative, kit=KIT):
    """Path of a file or folder of the kit; an unknown kit or a missing path raises."""
    if kit != KIT:
        raise BenchError(f"kit '{kit}' is not served; only {KIT} is")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = pathlib.Path(root, kit, relative)
    if not path.exists():
        raise BenchError(f"{path}: no such file or folder")
    return path


def spiceinit(kit=KIT):
    """Path of the kit's .spiceinit."""
    return kit_path("libs.tech/ngspice/.spiceinit", kit)


def prepare(folder, benches=None, netlists=None, kit=KIT):
    """Copy benches and netlists into folder, with .spiceinit beside the decks."""
    folder = pathlib.Path(folder)
    benches = pathlib.Path(benches or ROOT / "benches")
    netlists = pathlib.Path(netlists or ROOT / "netlist")
    for source, name in ((benches, "benches"), (netlists, "netlist")):
        if not source.is_dir():
            raise BenchError(f"{source}: no such folder")
        shutil.rmtree(folder / name, ignore_errors=True)
        shutil.copytree(source, folder / name)
    # ROOT: the folder stands for the project's root, as signoff's $ROOT
    # does, so 'source $ROOT/benches/NAME.ctl' finds the copied scripts
    init = (folder / "benches/.spiceinit")
    init.write_text(spiceinit(kit).read_text() + "\nset num_threads=1\n"
                    + f"option {OPTIONS}\n" + f'setcs ROOT = "{folder.resolve()}"\n')
    return folder / "benches"


# ============================================================================
# Run
# ============================================================================

def figures(text):
    """{name: value} of the lines 'name = number'; anything else with '=' raises."""
    found = {}
    for line in text.splitlines():
        if "=" not in line or line.lstrip().startswith(("Doing analysis", "Reference value")):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"figure {name} is not a number: '{value}'")
        found[name.lower()] = float(value)
    return found


def run(deck, folder, benches=None, netlists=None, kit=KIT):
    """Run benches/DECK in folder; return its figures or raise BenchError."""
    decks = prepare(folder, benches, netlists, kit)
    path = decks / deck
    if not path.is_file():
        raise BenchError(f"{deck}: no such deck")
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=decks, env=environment, text=True,
                              capture_output=True)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    log = done.stdout + done.stderr
    (pathlib.Path(folder) / f"{pathlib.Path(deck).stem}.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or faults:
        raise BenchError(f"{deck}: ngspice failed (exit {done.returncode}): "
                         + "; ".join(faults[:3] or ["no message"]))
    found = figures(done.stdout)
    if not found:
        raise BenchError(f"{deck}: printed no figure")
    return found
