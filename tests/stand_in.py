# ============================================================================
# stand_in.py
# Shared helpers of the biquad bench tests
# ============================================================================

"""The controlled-source stand-in of the biquad with its parameters set,
and the benches' post scripts, loaded as modules or run as signoff runs
them, under the system python3."""

import importlib.util
import math
import os
import re
import shutil
import subprocess

from gurnard_sizer import spice

ROOT    = spice.ROOT
STANDIN = ROOT / "tests/cases/standin/biquad.spice"

# Stand-in noise: lp_noise = 1 copies the noise current of RNOISE into LP
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15              # 27 C
R_NOISE   = 1e3                 # ohm, RNOISE of the stand-in
BAND      = (1e3, 10e6)         # Hz, the benches' integral, 1 kHz to 2*fo
NOISE_REL = 0.10                # hand value against .noise


def noise_density():
    """Hand value of the stand-in's LP noise density, A/sqrt(Hz): sqrt(4kT/R)."""
    return math.sqrt(4 * BOLTZMANN * KELVIN / R_NOISE)


def noise_rms():
    """Hand value of the stand-in's LP noise over BAND, A rms."""
    return noise_density() * math.sqrt(BAND[1] - BAND[0])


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
    return run_post_arguments(name, [str(folder)])


def run_post_arguments(name, arguments, environment=None):
    """Exit code, stdout and stderr of benches/NAME.py with arguments, under python3."""
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    done = subprocess.run([python, str(ROOT / f"benches/{name}.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, **(environment or {})))
    return done.returncode, done.stdout, done.stderr
