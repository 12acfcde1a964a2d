# ============================================================================
# test_thd_bench.py
# The biquad thd bench and its post script
# ============================================================================

import math
import re
import shutil

import pytest

from gurnard_sizer import spice

import stand_in

thd = stand_in.load_post("thd")

# ============================================================================
# Synthetic records
# ============================================================================

TONE      = 625e3               # Hz, as thd.sp
PERIODS   = 16
RATE      = 256                 # points a period
THD_ABS   = 0.1                 # %, largest error against a hand value
NOISE     = 1e-8                # A, lp_noise_a of the synthetic folders


def samples(law, peak, periods=PERIODS, rate=RATE, extra=1, start=4 / TONE):
    """(time, law(peak*sin)) over periods*rate + extra points from start."""
    step = 1 / (rate * TONE)
    return [(start + index * step, law(peak * math.sin(2 * math.pi * index / rate)))
            for index in range(periods * rate + extra)]


def write_record(path, points):
    """A record as wrdata writes it: two columns, a trailing space."""
    path.write_text("".join(f" {time:.8e}  {value:.8e} \n" for time, value in points))
    return path


def write_log(folder, peaks, noise=NOISE, tone=TONE, extra=""):
    """A run.log with the figures that thd.py reads, among other lines."""
    lines = ["Circuit: thd bench", "trim_code = 8", "bp_peak = 9.7e-01 at= 4.9e+06",
             f"lp_noise_a = {noise:.6e}", f"thd_frequency_hz = {tone:g}"]
    lines += [f"thd_input_{index}_a = {peak:.6e}" for index, peak in enumerate(peaks, 1)]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def square_law(b, offset=0.0):
    """y = x + b*x^2 + offset: HD2 = b*A/2, no other harmonic."""
    return lambda x: x + b * x * x + offset


def folder_of(tmp_path, peaks, law, name="run"):
    """A run folder with one record for each peak, in the order given."""
    folder = tmp_path / name
    folder.mkdir()
    write_log(folder, peaks)
    for index, peak in enumerate(peaks, 1):
        write_record(folder / f"thd_{index}.data", samples(law, peak))
    return folder


def post(folder):
    """Exit code, figures and stderr of thd.py on folder, under the system python3."""
    code, out, error = stand_in.run_post("thd", folder)
    return code, spice.figures(out) if code == 0 else {}, error


# ============================================================================
# THD of known records
# ============================================================================

@pytest.mark.parametrize("extra", [1, 0], ids=["end_repeats_start", "end_a_step_short"])
def test_known_hd2_and_hd3(tmp_path, extra):
    # HD2 0.5 % at 30 degrees and HD3 0.3 % on a DC offset
    peak, step = 5e-6, 1 / (RATE * TONE)
    points = []
    for index in range(PERIODS * RATE + extra):
        phase = 2 * math.pi * index / RATE
        value = (1e-6 + peak * math.sin(phase) + 0.005 * peak * math.cos(2 * phase + math.pi / 6)
                 + 0.003 * peak * math.sin(3 * phase))
        points.append((4 / TONE + index * step, value))
    found, rms = thd.record_thd(write_record(tmp_path / "thd_1.data", points), TONE)
    assert found == pytest.approx(100 * math.hypot(0.005, 0.003), abs=THD_ABS)
    assert found == pytest.approx(100 * math.hypot(0.005, 0.003), rel=1e-4)
    assert rms == pytest.approx(peak / math.sqrt(2), rel=1e-6)


def test_square_law_hd2_by_hand(tmp_path):
    # y = a*x + b*x^2 at x = A*sin: HD2 = b*A/(2*a)
    a, b, peak = 1.0, 2000.0, 6e-6
    points = samples(lambda x: a * x + b * x * x, peak)
    found, _ = thd.record_thd(write_record(tmp_path / "thd_1.data", points), TONE)
    assert found == pytest.approx(100 * b * peak / (2 * a), abs=THD_ABS)


# ============================================================================
# 1 % point: order, bracket and limits
# ============================================================================

B_SQUARE = 3000.0               # 1/A: 1 % THD at an LP peak of 0.02/b = 6.67 uA
PEAKS    = [4e-6, 6e-6, 8e-6]


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_one_percent_point_both_orders(tmp_path, order):
    code, found, error = post(folder_of(tmp_path, PEAKS[::order], square_law(B_SQUARE, 2e-7)))
    assert code == 0, error
    hand = 0.02 / B_SQUARE
    assert found["input_peak_a"] == pytest.approx(hand, rel=1e-4)
    assert found["lp_rms_a"] == pytest.approx(hand / math.sqrt(2), rel=1e-4)
    assert found["dr_db"] == pytest.approx(20 * math.log10(hand / math.sqrt(2) / NOISE), abs=1e-3)
    # each THD stays with its own record
    for index, peak in enumerate(PEAKS[::order], 1):
        assert found[f"thd_pct_{index}"] == pytest.approx(100 * B_SQUARE * peak / 2, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_lowest_bracket_is_kept(order):
    # THD rises through 1 % twice: the lower crossing counts
    points = [(1e-6, 0.5, 1e-6), (2e-6, 2.0, 2e-6), (3e-6, 0.8, 3e-6), (4e-6, 1.5, 4e-6)]
    peak, _ = thd.one_percent_point(points[::order])
    assert 1e-6 < peak < 2e-6


@pytest.mark.parametrize("past, brackets", [(0.999, False), (1.001, True)],
                         ids=["highest_just_under", "highest_just_over"])
def test_bracket_limit(tmp_path, past, brackets):
    # the highest peak gives THD just under or just over 1 %
    law = square_law(0.02 * past / PEAKS[-1])
    code, found, error = post(folder_of(tmp_path, PEAKS, law))
    if brackets:
        assert code == 0, error
        assert found["input_peak_a"] == pytest.approx(PEAKS[-1] / past, rel=1e-4)
    else:
        assert code == 1
        assert "no pair of input peaks brackets" in error
        assert len(error.strip().splitlines()) == 1


def test_all_over_one_percent_refused(tmp_path):
    code, _, error = post(folder_of(tmp_path, PEAKS, square_law(0.02 * 1.001 / PEAKS[0])))
    assert code == 1
    assert "no pair of input peaks brackets" in error


# ============================================================================
# Whole periods
# ============================================================================

@pytest.mark.parametrize("periods, extra, whole", [
    (16, 1, True),              # last point repeats the first phase
    (16, 0, True),              # a step short of it
    (16, 2, False),             # one point past
    (16, -1, False),            # one point short
    (16.5, 1, False),
], ids=["end_repeats_start", "end_a_step_short", "one_point_past", "one_point_short",
        "half_period"])
def test_whole_periods(tmp_path, periods, extra, whole):
    count = int(periods * RATE) + extra
    points = samples(lambda x: x + 1000 * x * x, 5e-6, periods=0, extra=count)
    path = write_record(tmp_path / "thd_1.data", points)
    if whole:
        assert thd.record_thd(path, TONE)[0] == pytest.approx(100 * 1000 * 5e-6 / 2, rel=1e-4)
    else:
        with pytest.raises(thd.ThdError, match="not a whole number"):
            thd.record_thd(path, TONE)


def test_uneven_step_refused(tmp_path):
    points = samples(lambda x: x, 5e-6)
    points[100] = (points[100][0] + 0.1 / (RATE * TONE), points[100][1])
    with pytest.raises(thd.ThdError, match="uneven time step"):
        thd.record_thd(write_record(tmp_path / "thd_1.data", points), TONE)


def test_too_few_points_a_period_refused(tmp_path):
    points = samples(lambda x: x, 5e-6, rate=8)
    with pytest.raises(thd.ThdError, match="points a period"):
        thd.record_thd(write_record(tmp_path / "thd_1.data", points), TONE)


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_record_fails(tmp_path):
    folder = folder_of(tmp_path, PEAKS, square_law(B_SQUARE))
    (folder / "thd_2.data").unlink()
    code, _, error = post(folder)
    assert code == 1
    assert "thd_2.data: no such file" in error
    assert len(error.strip().splitlines()) == 1


def test_missing_log_fails(tmp_path):
    folder = folder_of(tmp_path, PEAKS, square_law(B_SQUARE))
    (folder / "run.log").unlink()
    code, _, error = post(folder)
    assert code == 1
    assert "run.log: no such file" in error


@pytest.mark.parametrize("line", [" 6.4e-06  5.9e-07  1.0e-07 ", " 6.4e-06  abc ", " 6.4e-06 "],
                         ids=["three_columns", "word", "one_column"])
def test_garbled_record_line_fails(tmp_path, line):
    folder = folder_of(tmp_path, PEAKS, square_law(B_SQUARE))
    path = folder / "thd_3.data"
    lines = path.read_text().splitlines()
    lines[200] = line
    path.write_text("\n".join(lines) + "\n")
    code, _, error = post(folder)
    assert code == 1
    assert re.search(r"thd_3\.data:201: garbled line", error)


@pytest.mark.parametrize("line, reason", [
    ("lp_noise_a = abc", "garbled figure line"),
    ("lp_noise_a = nan", "garbled figure line"),
    ("lp_noise_a = 0", "is not above zero"),
], ids=["word", "nan", "zero"])
def test_garbled_log_fails(tmp_path, line, reason):
    folder = folder_of(tmp_path, PEAKS, square_law(B_SQUARE))
    with (folder / "run.log").open("a") as log:
        log.write(line + "\n")
    code, _, error = post(folder)
    assert code == 1
    assert reason in error


def test_missing_figure_fails(tmp_path):
    folder = folder_of(tmp_path, PEAKS, square_law(B_SQUARE))
    log = folder / "run.log"
    log.write_text(log.read_text().replace("thd_input_2_a", "thd_input_two_a"))
    code, _, error = post(folder)
    assert code == 1
    assert "no figure thd_input_2_a" in error


def test_no_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main([]) == 1
    assert thd.main([str(tmp_path / "absent")]) == 1


# ============================================================================
# End to end on the stand-in of known distortion and noise
# ============================================================================

# Stand-in: LP = x + lp_square*x^2 after the filter, and the noise of
# 1 kohm copied into LP
LP_SQUARE = 3077.0              # 1/A: 1 % THD at an LP peak of 6.5 uA


def run_with_post(folder, netlists=None):
    """Deck figures and post-script figures of thd.sp in folder."""
    found = spice.run("thd.sp", folder, netlists=netlists)
    records = folder / "benches"
    shutil.copy(folder / "thd.log", records / "run.log")
    code, posted, error = post(records)
    assert code == 0, error
    return found, posted


def lp_gain(ratio, q=1.0):
    """|LP| of the stand-in at ratio*fo, gain 1 at DC."""
    return 1 / abs(complex(1 - ratio ** 2, ratio / q))


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    base = tmp_path_factory.mktemp("known")
    netlists = stand_in.netlist_folder(base / "standin", lp_square=LP_SQUARE, lp_noise=1)
    return run_with_post(base / "run", netlists)


def test_standin_thd_by_hand(known):
    found, posted = known
    gain = lp_gain(TONE / 5e6)
    for index in (1, 2, 3):
        peak = found[f"thd_input_{index}_a"] * gain
        assert posted[f"thd_pct_{index}"] == pytest.approx(100 * LP_SQUARE * peak / 2,
                                                           abs=THD_ABS)
    assert posted["input_peak_a"] == pytest.approx(0.02 / LP_SQUARE / gain, rel=0.01)
    assert posted["lp_rms_a"] == pytest.approx(0.02 / LP_SQUARE / math.sqrt(2), rel=0.01)


def test_standin_noise_and_range_by_hand(known):
    found, posted = known
    noise = stand_in.noise_rms()
    assert found["lp_noise_a"] == pytest.approx(noise, rel=stand_in.NOISE_REL)
    rms = 0.02 / LP_SQUARE / math.sqrt(2)
    assert posted["dr_db"] == pytest.approx(20 * math.log10(rms / noise), abs=0.2)


def test_standin_settles(known):
    found, _ = known
    assert found["p_settle_v"] < 1e-3


# ============================================================================
# Real netlist at tt: presence and plausibility
# ============================================================================

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return run_with_post(tmp_path_factory.mktemp("real") / "run")


def test_real_netlist_figures(real):
    found, posted = real
    assert 1 <= found["trim_code"] <= 15
    assert found["thd_frequency_hz"] == pytest.approx(TONE)
    peaks = [found[f"thd_input_{index}_a"] for index in (1, 2, 3)]
    assert peaks == sorted(peaks)
    assert peaks[-1] < 2 * found["ib1_a"]
    distortions = [posted[f"thd_pct_{index}"] for index in (1, 2, 3)]
    assert distortions == sorted(distortions)
    assert distortions[0] < 1 < distortions[-1]
    assert peaks[0] < posted["input_peak_a"] < peaks[-1]
    assert 1e-9 < found["lp_noise_a"] < 1e-6
    assert 20 < posted["dr_db"] < 80
    assert found["p_settle_v"] < 1e-3
