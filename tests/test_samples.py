# ============================================================================
# test_samples.py
# One figure over a run's mismatch samples, and the offset bench
# ============================================================================

import math

import pytest

from gurnard_sizer import samples, spice

import stand_in

# ============================================================================
# Run folders of known samples
# ============================================================================

# Five known LP offsets, A: mean 0.2 uA; squared deviations 0.09, 0.25, 0,
# 0.49 and 0.25 uA2 over n - 1 = 4 give a sample sigma of sqrt(0.27) uA
KNOWN       = [0.5e-6, -0.3e-6, 0.2e-6, 0.9e-6, -0.3e-6]
KNOWN_MEAN  = 0.2e-6
KNOWN_SIGMA = math.sqrt(0.27) * 1e-6


def folder_of(tmp_path, values, figure="lp_offset_a", bench="offset", corner="tt"):
    """A spec folder with one run.log a sample, as signoff leaves them."""
    for index, value in enumerate(values, 1):
        run = tmp_path / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        text = value if isinstance(value, str) else f"{figure} = {value!r}"
        (run / "run.log").write_text(f"Circuit: offset bench\ntrim_code = 7\n{text}\n")
    return tmp_path


def test_three_sigma_of_known_offsets(tmp_path):
    values = samples.read_samples(folder_of(tmp_path, KNOWN), "offset", "lp_offset_a", len(KNOWN))
    assert values == KNOWN
    found = samples.spread(values)
    assert found["mean"] == pytest.approx(KNOWN_MEAN, rel=1e-9)
    assert found["sigma"] == pytest.approx(KNOWN_SIGMA, rel=1e-9)
    assert found["high"] == pytest.approx(KNOWN_MEAN + 3 * KNOWN_SIGMA, rel=1e-9)
    assert found["low"] == pytest.approx(KNOWN_MEAN - 3 * KNOWN_SIGMA, rel=1e-9)
    # the reading is the bound of larger magnitude: here the upper one
    assert found["three_sigma"] == pytest.approx(KNOWN_MEAN + 3 * KNOWN_SIGMA, rel=1e-9)


def test_negative_mean_reads_the_lower_bound():
    found = samples.spread([-value for value in KNOWN])
    assert found["three_sigma"] == pytest.approx(KNOWN_MEAN + 3 * KNOWN_SIGMA, rel=1e-9)
    assert found["low"] == pytest.approx(-(KNOWN_MEAN + 3 * KNOWN_SIGMA), rel=1e-9)


@pytest.mark.parametrize("order", ["least_first", "greatest_first"])
def test_extremes_in_both_orders(tmp_path, order):
    # the least and greatest of KNOWN at the two ends, in either order
    ends = [-0.3e-6, 0.9e-6] if order == "least_first" else [0.9e-6, -0.3e-6]
    values = [ends[0], 0.5e-6, 0.2e-6, -0.3e-6, ends[1]]
    found = samples.spread(values)
    assert found["three_sigma"] == pytest.approx(KNOWN_MEAN + 3 * KNOWN_SIGMA, rel=1e-9)
    text = samples.table(values, "lp_offset_a")
    assert "| least | -3e-07 |" in text and "| greatest | 9e-07 |" in text


def test_command_line_prints_the_table(tmp_path, capsys):
    folder = folder_of(tmp_path, KNOWN)
    assert samples.main([str(folder), "offset", "lp_offset_a", "--samples", "5"]) == 0
    out = capsys.readouterr().out
    assert out.count("\n| ") >= 5 + 7
    assert f"| 3-sigma reading | {KNOWN_MEAN + 3 * KNOWN_SIGMA:.4g} |" in out


# ============================================================================
# Faults of the input: each fails with one line and prints nothing
# ============================================================================

def refused(tmp_path, capsys, folder, count, message, figure="lp_offset_a"):
    assert samples.main([str(folder), "offset", figure, "--samples", str(count)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1, captured.err
    assert message in captured.err, captured.err


def test_missing_sample_fails(tmp_path, capsys):
    # five samples asked for, four in the folder
    refused(tmp_path, capsys, folder_of(tmp_path, KNOWN[:4]), 5, "tt_sample_5/run.log: no such log")


def test_sample_without_the_figure_fails(tmp_path, capsys):
    folder = folder_of(tmp_path, KNOWN[:2] + ["p_settle_v = 1e-9"] + KNOWN[3:])
    refused(tmp_path, capsys, folder, 5, "tt_sample_3/run.log: no lp_offset_a line")


@pytest.mark.parametrize("line", ["lp_offset_a = 1.2e-6A", "lp_offset_a = nan", "lp_offset_a = "])
def test_garbled_value_fails(tmp_path, capsys, line):
    folder = folder_of(tmp_path, KNOWN[:1] + [line] + KNOWN[2:])
    refused(tmp_path, capsys, folder, 5, "garbled lp_offset_a")


def test_logged_error_fails(tmp_path, capsys):
    folder = folder_of(tmp_path, KNOWN[:1] + ["Error: measure lp_offset failed"] + KNOWN[2:])
    refused(tmp_path, capsys, folder, 5, "the run logged an error")


def test_one_sample_has_no_sigma(tmp_path, capsys):
    refused(tmp_path, capsys, folder_of(tmp_path, KNOWN[:1]), 1, "a sigma needs 2 samples or more")


# ============================================================================
# Offset bench on the stand-in
# ============================================================================

@pytest.mark.parametrize("offset", [1e-6, -0.4e-6], ids=["out", "in"])
def test_offset_bench_reads_a_known_offset(tmp_path, offset):
    found = spice.run("offset.sp", tmp_path / "run",
                      netlists=stand_in.netlist_folder(tmp_path / "standin", lp_offset=offset))
    assert found["lp_offset_a"] == pytest.approx(offset, rel=0.01)

