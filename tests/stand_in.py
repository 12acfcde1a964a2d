# ============================================================================
# stand_in.py
# Shared helpers of the biquad bench tests
# ============================================================================

"""The controlled-source stand-in of the biquad with its parameters set,
and the benches' post scripts, loaded as modules or run as signoff runs
them, under the system python3."""

import importlib.util
import re
import shutil
import subprocess

from gurnard_sizer import spice

ROOT    = spice.ROOT
STANDIN = ROOT / "tests/cases/standin/biquad.spice"


def netlist_folder(folder, **values):
    """A netlist folder holding the stand-in with its parameters set."""
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", text, count=1)
        assert count == 1, name
    folder.mkdir(parents=True)
    (folder / "biquad.spice").write_text(text)
    return folder


def load_post(name):
    """benches/NAME.py as a module, for its functions."""
    path = ROOT / f"benches/{name}.py"
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def run_post(name, folder):
    """Exit code, stdout and stderr of benches/NAME.py on folder, under python3."""
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    done = subprocess.run([python, str(ROOT / f"benches/{name}.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr
