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

from gurnard_sizer import model, spice

ROOT    = spice.ROOT
STANDIN = ROOT / "tests/cases/standin/biquad.spice"

# Stand-in noise: lp_noise = 1 copies the noise current of RNOISE into LP
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15              # 27 C
R_NOISE   = 1e3                 # ohm, RNOISE of the stand-in
BAND      = (1e3, 10e6)         # Hz, the benches' integral, 1 kHz to 2*fo
NOISE_REL = 0.10                # hand value against .noise


# Element values of tests/cases/standin/biquad.spice
C_STANDIN   = 10e-12            # C1 and C2
CP_STANDIN  = 0.001e-12
RX3_STANDIN = 1e3
# Rx1 after the trim search, VT/(2*IB1); it moves only CP's pole here
RX1_STANDIN = 3.09e3

# Stand-in resonances on BR, HP and AP, and the window of hf_peak
PEAK_HZ    = 100e6              # Hz, each resonance's default frequency
PEAK_Q     = 2.0                # peak_q, the width of every resonance
HF_TOP_HZ  = 300e6              # Hz, top of the hf_peak window
HF_OUTPUTS = ("hp", "br", "ap")
HF_POINTS  = 2000               # hand grid from 4*fo to HF_TOP_HZ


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


# ============================================================================
# Model biquad and out-of-band peak by hand
# ============================================================================

def biquad(fo=5e6, q=1.0, ap_detune=0.0):
    """The model biquad of the stand-in at fo and Q: C1 = C2 = 10 pF,
    gm2 = 1/Rx2, gm1*Rx1 = 1/Q and Rx3 off the AP condition by ap_detune."""
    rx2 = 1 / (2 * math.pi * fo * C_STANDIN)
    gain = 1 / q                # gm1*Rx1
    return model.Biquad(rx1=RX1_STANDIN, rx2=rx2, rx3=RX3_STANDIN * (1 + ap_detune),
                        gm1=gain / RX1_STANDIN, gm2=1 / rx2, gm3=2 * gain / RX3_STANDIN,
                        c1=C_STANDIN, c2=C_STANDIN, cp=CP_STANDIN)


def resonance(frequency, height_db, peak_hz=PEAK_HZ, peak_q=PEAK_Q):
    """Factor of one stand-in resonance: 1 + (h - 1)*B(f), B the band-pass of
    unit peak at peak_hz, so that its magnitude is h at peak_hz."""
    ratio = 10 ** (height_db / 20)
    u = frequency / peak_hz
    band = (1j * u / peak_q) / (1 - u * u + 1j * u / peak_q)
    return 1 + (ratio - 1) * band


def hf_peak_db(biquad, fo, peaks=None):
    """hf_peak of the stand-in at one code by hand, dB.

    The highest |HP|, |BR| and |AP| of the model biquad, each times its
    resonance, from 4*fo to 300 MHz over |BR| at fo/10; fo the code's nominal.
    peaks maps an output to (height in dB, frequency in Hz).
    """
    peaks = peaks or {}
    reference = abs(model.transfer(biquad, "br", fo / 10))
    start = 4 * fo
    grid = [start * (HF_TOP_HZ / start) ** (index / HF_POINTS) for index in range(HF_POINTS + 1)]
    top = 0.0
    for output in HF_OUTPUTS:
        height, frequency = peaks.get(output, (0.0, PEAK_HZ))
        for point in grid:
            top = max(top, abs(resonance(point, height, frequency) * model.transfer(biquad, output, point)))
    return 20 * math.log10(top / reference)

