# ============================================================================
# test_swing_bench.py
# Biquad swing bench and its post script
# ============================================================================

import math

import pytest

from gurnard_sizer import spice

import stand_in

swing = stand_in.load_post("biquad_swing")

# ============================================================================
# Synthetic run folders
# ============================================================================

POINTS    = 64                  # a period, as the deck writes
PERIODS   = 16
# LP = x + b*x^2 for x = A*sin(w*t): THD = HD2 = b*A/2, so 1 % at A = 0.02/b
PEAKS     = (0.1, 0.3, 0.9, 0.98)   # fractions of the class-A limit, as the deck


def write_code(folder, code, limit, one_percent, vces, log):
    """Records and log lines of one fo code; the 1 % point at one_percent A."""
    frequency = code * 62.5e3
    curvature = 0.02 / one_percent
    log.append(f"swing_frequency_hz_{code} = {frequency:.6g}")
    for index, (fraction, vce) in enumerate(zip(PEAKS, vces), 1):
        peak = fraction * limit
        lines = []
        for point in range(POINTS * PERIODS):
            time = point / (POINTS * frequency)
            x = peak * math.sin(2 * math.pi * frequency * time)
            lines.append(f" {time:.12e}  {x + curvature * x * x:.12e}")
        (folder / f"swing_{code}_{index}.data").write_text("\n".join(lines) + "\n")
        log.append(f"amplitude_a_{code}_{index} = {peak:.9g}")
        log.append(f"vce_max_v_{code}_{index} = {vce:.9g}")


def folder_with(tmp_path, codes):
    """A run folder; codes maps code -> (limit, 1 % point, four VCEs)."""
    folder = tmp_path / "run"
    folder.mkdir()
    log = ["trim_code = 8"]
    for code, (limit, one_percent, vces) in codes.items():
        write_code(folder, code, limit, one_percent, vces, log)
    log.append("p_settle_v = 1e-8")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def expected_vce(limit, one_percent, vces):
    """VCE at the 1 % point, log-log between the bracketing amplitudes."""
    peaks = [fraction * limit for fraction in PEAKS]
    for (low, high), (vce_low, vce_high) in zip(zip(peaks, peaks[1:]), zip(vces, vces[1:])):
        if low <= one_percent <= high:
            share = math.log(one_percent / low) / math.log(high / low)
            return vce_low * (vce_high / vce_low) ** share
    raise AssertionError("no bracket")


NOMINAL = {
    1:  (1.2e-6, 0.4e-6, (1.10, 1.11, 1.13, 1.14)),
    21: (26e-6, 9.0e-6, (1.17, 1.18, 1.20, 1.21)),
}

# ============================================================================
# Post script on synthetic folders
# ============================================================================


def test_one_percent_point_and_vce(tmp_path):
    found = swing.measure(folder_with(tmp_path, NOMINAL))
    for code, (limit, one_percent, vces) in NOMINAL.items():
        assert found[f"input_peak_a_{code}"] == pytest.approx(one_percent, rel=0.02)
        assert found[f"vce_max_v_{code}"] == pytest.approx(
            expected_vce(limit, one_percent, vces), rel=1e-3)
        # THD grows as the amplitude: 1 % at one_percent
        for index, fraction in enumerate(PEAKS, 1):
            assert found[f"thd_pct_{code}_{index}"] == pytest.approx(
                fraction * limit / one_percent, rel=0.01)


@pytest.mark.parametrize("highest", [1, 21], ids=["code_1_highest", "code_21_highest"])
def test_highest_over_codes_both_orders(tmp_path, highest):
    codes = {
        1:  (1.2e-6, 0.4e-6, (1.10, 1.11, 1.13, 1.14)),
        21: (26e-6, 9.0e-6, (1.10, 1.11, 1.13, 1.14)),
    }
    limit, one_percent, vces = codes[highest]
    codes[highest] = (limit, one_percent, tuple(vce + 0.2 for vce in vces))
    found = swing.measure(folder_with(tmp_path, codes))
    assert found["vce_max_v"] == pytest.approx(found[f"vce_max_v_{highest}"])
    other = 21 if highest == 1 else 1
    assert found["vce_max_v"] > found[f"vce_max_v_{other}"] + 0.1


def test_main_prints_figures(tmp_path, capsys):
    assert swing.main([str(folder_with(tmp_path, NOMINAL))]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert set(printed) >= {"vce_max_v", "vce_max_v_1", "vce_max_v_21", "input_peak_a_1"}


# ============================================================================
# Faulty folders fail
# ============================================================================


def drop_record(folder):
    (folder / "swing_21_2.data").unlink()


def garble_record(folder):
    path = folder / "swing_1_3.data"
    lines = path.read_text().splitlines()
    lines[10] = " 1.0e-06  nan-ish"
    path.write_text("\n".join(lines) + "\n")


def drop_figure(folder):
    path = folder / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("vce_max_v_1_2")) + "\n")


def broken_periods(folder):
    path = folder / "swing_1_1.data"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-POINTS // 3]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (drop_record,    "no such file"),
    (garble_record,  "garbled line"),
    (drop_figure,    "vce_max_v_1_2"),
    (broken_periods, "not a whole number"),
], ids=["missing_record", "garbled_record", "missing_figure", "broken_periods"])
def test_faulty_folder_fails(tmp_path, capsys, damage, message):
    folder = folder_with(tmp_path, NOMINAL)
    damage(folder)
    with pytest.raises(swing.thd.ThdError, match=message):
        swing.measure(folder)
    assert swing.main([str(folder)]) == 1
    assert message in capsys.readouterr().err


def test_no_bracket_fails(tmp_path):
    # 1 % above the largest amplitude: the swing there is not the 1 % level
    codes = {**NOMINAL, 21: (26e-6, 40e-6, (1.17, 1.18, 1.20, 1.21))}
    with pytest.raises(swing.thd.ThdError, match="brackets"):
        swing.measure(folder_with(tmp_path, codes))


def test_no_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert swing.main([]) == 1
    assert swing.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err
