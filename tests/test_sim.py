# ============================================================================
# test_sim.py
# make sim: refusals, samples and its verdict line
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from gurnard_sizer import sim, spice

ROOT   = spice.ROOT
VENV   = pathlib.Path(sys.executable).parents[1]
IGNORE = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache",
                                "*.egg-info")

# ============================================================================
# Project copy
# ============================================================================


@pytest.fixture
def project(tmp_path):
    """A copy of the project, file times kept, so make renders only what changed."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=IGNORE)
    return copy


def make_sim(folder, **values):
    """Exit status and output of make sim in folder, on this project's .venv.

    PYTHONPATH puts the copy's own package ahead of the editable install, so
    the copy renders its netlists as its own root.
    """
    arguments = [f"{name}={value}" for name, value in values.items()]
    done = subprocess.run(["make", "--no-print-directory", "sim", f"VENV={VENV}", *arguments],
                          cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(folder / "src")))
    return done.returncode, done.stdout, done.stderr


# ============================================================================
# Refusals before any run folder changes
# ============================================================================

def test_changed_sizes_without_update_is_refused(project):
    sizes = project / "sizes/biquad.toml"
    text, count = re.subn(r"(?m)^c1_units = 20 ", "c1_units = 10 ", sizes.read_text())
    assert count == 1
    text, count = re.subn(r"(?m)^dummies  = 30 ", "dummies  = 40 ", text)
    assert count == 1
    sizes.write_text(text)
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="ac", JOBS=1)
    assert status != 0
    lines = [line for line in error.splitlines() if line.startswith("make sim:")]
    assert len(lines) == 1 and "make update-netlists" in lines[0], error
    assert "netlist/biquad.spice" in lines[0]
    assert not (project / "build/signoff").exists()


@pytest.mark.parametrize("corner", ["typ", "tt,typ", "tt,", ""], ids=["typ", "one_of_two", "trailing_comma", "empty"])
def test_wrong_corner_is_refused_before_the_run_folder_changes(project, corner):
    marker = project / "build/signoff/biquad.sim.ac/spec/ac/tt/run.log"
    marker.parent.mkdir(parents=True)
    marker.write_text("the last run\n")
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="ac", CORNER=corner, JOBS=1)
    assert status != 0
    assert "corner" in error and "signoff/biquad.limits.toml" in error, error
    assert marker.read_text() == "the last run\n"


def test_unknown_bench_is_refused(project):
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="acx", JOBS=1)
    assert status != 0
    assert "bench 'acx' is not in signoff/biquad.toml" in error
    assert not (project / "build/signoff").exists()


@pytest.mark.parametrize("name, value", [("SAMPLES", "-1"), ("SAMPLES", "ten"), ("JOBS", "0")])
def test_garbled_counts_are_refused(project, name, value):
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="ac", **{name: value})
    assert status != 0
    assert f"{name} must be a whole count" in error
    assert not (project / "build/signoff").exists()


def test_missing_limits_file_is_refused(project):
    (project / "signoff/biquad.limits.toml").unlink()
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="ac", JOBS=1)
    assert status != 0
    assert "signoff/biquad.limits.toml: no such file" in error


# ============================================================================
# SAMPLES=0: one run at the corner, and the verdict line
# ============================================================================

def test_no_samples_runs_one_sample(project):
    status, out, error = make_sim(project, BLOCK="biquad", BENCH="ac", CORNER="tt", SAMPLES=0,
                                  JOBS=1)
    assert status == 0, error[-2000:]
    first = [line for line in out.splitlines() if line.startswith("make sim:")]
    assert first[0].startswith("make sim: bench ac of biquad at tt on the schematic, 1 run a corner")
    assert "results in build/signoff/biquad.sim.ac/spec" in first[0]
    runs = sorted(path.name for path in (project / "build/signoff/biquad.sim.ac/spec/ac").iterdir())
    assert runs == ["tt"]
    # at tt on the schematic the ac rows meet but fo_ap_bp and br_notch
    # (doc/biquad.md, sections 5.1, 5.2 and 6.2), and every run gives its
    # values
    assert first[-1] == "make sim: missed: row fo_ap_bp, br_notch; every run gave its values"


# ============================================================================
# Verdict of signoff sim's lines
# ============================================================================

MET    = "row fo_5mhz, met on the schematic: 4982270 Hz (at least 4250000, at most 5750000) at tt"
MISSED = "row q_4_mismatch, missed on the schematic: 6.52863 (at least 3.2, at most 4.8) at tt sample 8"
VOID   = "row idd_10mhz, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error"


def test_verdict_met():
    assert sim.verdict([MET], 0) == (0, "met: every row of the bench (fo_5mhz)")


@pytest.mark.parametrize("order", [(MET, MISSED), (MISSED, MET)], ids=["met_first", "missed_first"])
def test_verdict_missed_in_both_orders(order):
    status, line = sim.verdict(list(order), 1)
    assert status == 0
    assert line == "missed: row q_4_mismatch; every run gave its values"


def test_verdict_marks_a_stretch_row():
    line = "row fo_untrimmed, missed on the schematic: 3893640 Hz (at least 4250000) at slow_hot"
    status, text = sim.verdict([MET, line], 1, stretch={"fo_untrimmed"})
    assert (status, text) == (0, "missed: row fo_untrimmed (stretch); every run gave its values")


def test_stretch_rows_are_read_from_both_files():
    _, config, _, limits = sim.configuration("biquad", ROOT)
    stretch = sim.stretch_rows(config, limits)
    assert "fo_untrimmed" in stretch
    assert "fo_5mhz" not in stretch


@pytest.mark.parametrize("order", [(MISSED, VOID), (VOID, MISSED)], ids=["missed_first", "void_first"])
def test_verdict_void_wins_in_both_orders(order):
    status, line = sim.verdict(list(order), 1)
    assert status == 1
    assert "idd_10mhz" in line


@pytest.mark.parametrize("lines, status", [([], 0), (["SIGNOFF ERROR: no such bench"], 2),
                                           (["row fo_5mhz, garbled"], 0)],
                         ids=["nothing", "error", "garbled"])
def test_verdict_without_rows_fails(lines, status):
    assert sim.verdict(lines, status)[0] == 1


def test_corner_check_takes_a_list():
    limits = ROOT / "signoff/biquad.limits.toml"
    assert sim.check_corners("tt,slow_hot", limits) == ["tt", "slow_hot"]
    with pytest.raises(sim.SimError, match="no corner typ"):
        sim.check_corners("typ", limits)
