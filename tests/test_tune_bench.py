# ============================================================================
# test_tune_bench.py
# The biquad tune bench against the stand-in
# ============================================================================

import math

import pytest

from gurnard_sizer import model, netlist, spice

import limits
import stand_in

ROOT    = spice.ROOT
SIZES   = ROOT / "sizes/biquad.toml"

# ============================================================================
# Codes and limits of the rows that tune.sp serves
# ============================================================================

FO_CODES    = (1, 2, 5, 10, 15, 20, 21)
FO_STEP     = model.FO_CODE_STEP_HZ     # Hz, fo per fo code
FO_LOW_MAX  = limits.limit("biquad", "fo_low")[1]      # Hz, fo at code 1
FO_HIGH_MIN = limits.limit("biquad", "fo_high")[0]     # Hz, fo at code 21
Q_DEV_MAX   = limits.limit("biquad", "q_tune")[1]      # %, largest |Q/1 - 1|
Q_CODES_MAX = limits.limit("biquad", "q_tune_codes")[1]  # %, largest |Q/Qcode - 1|
PAST        = 0.01                      # step past a limit, relative

# ============================================================================
# Stand-in: fo follows IB2
# ============================================================================

# IB2 at the 5 MHz code and the middle trim code, 27 C: the trim search keeps it
# and the stand-in's fo reads N*0.5 MHz at code N
CODES  = netlist.load_top(SIZES)["codes"]
IB2_FO = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                             trim=model.trim_factor(model.TRIM_MIDDLE)).ib2

# Multipliers of the stand-in: below for codes 1 to 7, above for 13 and up
BELOW = (1, 2, 5)
ABOVE = (15, 20, 21)

# Q codes of q_tune_codes, by figure name, and the fo codes it reads
Q_CODES       = {"q05": 0.5, "q2": 2.0, "q4": 4.0}
Q_CODES_TUNE  = (1, 11, 21)
# stand-in parameter and Q code of each name, for the factor at one Q code
Q_CODE_NUMBER = {"q05": 0, "q2": 2, "q4": 3}


def standin(folder, **values):
    """A netlist folder holding the stand-in, fo following IB2, each Q code
    at its own Q, parameters set."""
    return stand_in.netlist_folder(folder, **{"ib2_fo": IB2_FO, "q05": 0.5, "q2": 2.0,
                                              **values})


def run(tmp_path, name="standin", **values):
    """Figures of tune.sp in tmp_path/run on the stand-in with its parameters set."""
    return spice.run("tune.sp", tmp_path / "run", netlists=standin(tmp_path / name, **values))


def known(code, fo_below=1.0, fo_above=1.0, q_below=1.0, q_above=1.0, q=1.0):
    """fo and Q of the stand-in at one fo code, q its Q there without the
    multipliers."""
    if code in BELOW:
        return code * FO_STEP * fo_below, q * q_below
    if code in ABOVE:
        return code * FO_STEP * fo_above, q * q_above
    return code * FO_STEP, q


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("nominal"))


# ============================================================================
# fo and Q at each code, nominal stand-in
# ============================================================================

def test_trim_keeps_the_middle_code(nominal):
    assert nominal["trim_code"] == model.TRIM_MIDDLE


@pytest.mark.parametrize("trim_code", [0, 15])
def test_trim_search_returns_each_end(tmp_path, trim_code):
    # fo holds at 5 MHz at this trim code alone; the next code lies 4.6 %
    # (code 1) or 2.7 % (code 14) away, so the search must return it
    ib2_fo = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                                 trim=model.trim_factor(trim_code)).ib2
    found = run(tmp_path, ib2_fo=ib2_fo)
    assert found["trim_code"] == trim_code
    assert found["fo_n10_hz"] == pytest.approx(5e6, rel=0.01)


@pytest.mark.parametrize("trim_code, margin", [(0, 0), (1, 1), (14, 1), (15, 0)])
def test_trim_margin_from_each_end(tmp_path, trim_code, margin):
    # the least of the codes to spare below and above: codes 1 and 14
    # leave the row's one code, codes 0 and 15 none
    ib2_fo = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                                 trim=model.trim_factor(trim_code)).ib2
    found = run(tmp_path, ib2_fo=ib2_fo)
    assert found["trim_code"] == trim_code
    assert found["trim_margin_codes"] == margin
    assert limits.meets("biquad", "trim_margin", found["trim_margin_codes"]) == (margin >= 1)


@pytest.mark.parametrize("code", FO_CODES)
def test_fo_and_q_at_each_code(nominal, code):
    fo, q = known(code)
    assert nominal[f"fo_n{code}_hz"] == pytest.approx(fo, rel=0.01)
    assert nominal[f"q_n{code}"] == pytest.approx(q, rel=0.01)


def test_range_ends_and_q_deviation(nominal):
    assert nominal["fo_low_hz"] == nominal["fo_n1_hz"]
    assert nominal["fo_high_hz"] == nominal["fo_n21_hz"]
    assert nominal["q_dev_pct"] < 1.0


# ============================================================================
# Worst Q over the fo codes, first and last in the sweep
# ============================================================================

# The multipliers act at every Q code, so one run holds q_dev_pct at the
# Q = 1 code and q_dev_codes_pct at the Q = 0.5, 2 and 4 codes, each with
# its worst at code 1 (first) or at code 21 (last)
UNEQUAL = {
    #                  q_below  q_above  worst %
    "worst_first":    (0.88,    1.06,    12.0),
    "worst_last":     (0.95,    1.09,    9.0),
}


@pytest.mark.parametrize("case", UNEQUAL)
def test_worst_q_over_codes(tmp_path, case):
    q_below, q_above, worst = UNEQUAL[case]
    found = run(tmp_path, q_below=q_below, q_above=q_above)
    for code in FO_CODES:
        assert found[f"q_n{code}"] == pytest.approx(
            known(code, q_below=q_below, q_above=q_above)[1], rel=0.01)
    assert found["q_dev_pct"] == pytest.approx(worst, abs=0.1)
    values, hand = q_codes_known(q_below, q_above)
    assert hand == pytest.approx(worst)
    assert_q_codes(found, values, hand)


# ============================================================================
# Q at the Q = 0.5, 2 and 4 codes over fo codes 1, 11 and 21
# ============================================================================

def q_codes_known(q_below=1.0, q_above=1.0, factors=None):
    """Q of the stand-in at each Q code name and fo code, and the largest
    |Q/Qcode - 1| in %; factors maps a name to its factor at one Q code."""
    factors = factors or {}
    values = {(name, code): known(code, q_below=q_below, q_above=q_above,
                                  q=value * factors.get(name, 1.0))[1]
              for name, value in Q_CODES.items() for code in Q_CODES_TUNE}
    worst = max(100 * abs(q / Q_CODES[name] - 1) for (name, code), q in values.items())
    return values, worst


def assert_q_codes(found, values, worst):
    for (name, code), q in values.items():
        assert found[f"q_n{code}_{name}"] == pytest.approx(q, rel=0.01), (name, code)
        assert found[f"fo_n{code}_{name}_hz"] == pytest.approx(known(code)[0], rel=0.01)
    assert found["q_dev_codes_pct"] == pytest.approx(worst, abs=0.1)


def test_q_codes_nominal(nominal):
    values, worst = q_codes_known()
    assert worst == 0
    assert_q_codes(nominal, values, worst)
    assert nominal["q_dev_codes_pct"] < 1.0


# worst over the Q codes, in both orders of the deck, which reads the
# Q = 2 and 4 codes first and the Q = 0.5 code last; q05 and q4 carry
# their own parameters, the factor sits on the Q = 2 code
Q_CODES_Q = {
    #                    q05    q4     Q = 2 factor  worst %
    "q05_worst":        (0.56,  4.2,   1.0,          12.0),
    "q4_worst":         (0.53,  4.48,  1.0,          12.0),
    "q2_worst":         (0.52,  4.2,   0.89,         11.0),
}


@pytest.mark.parametrize("case", Q_CODES_Q)
def test_q_codes_worst_over_q_codes(tmp_path, case):
    q05, q4, factor, worst = Q_CODES_Q[case]
    factors = {"q05": q05 / 0.5, "q4": q4 / 4.0, "q2": factor}
    values, hand = q_codes_known(factors=factors)
    assert hand == pytest.approx(worst)
    found = run(tmp_path, q05=q05, q4=q4, factor_code=Q_CODE_NUMBER["q2"], q_factor=factor)
    assert_q_codes(found, values, hand)


# a step past 15 % at the Q = 4 code, high, and inside it at the Q = 0.5
# code, low; then the reverse
Q_CODES_LIMIT = {
    #                      q05                                q4
    "q4_past":            (0.5,                              4.0 * (1 + Q_CODES_MAX * (1 + PAST) / 100)),
    "q05_past":           (0.5 * (1 - Q_CODES_MAX * (1 + PAST) / 100), 4.0),
    "q4_inside":          (0.5,                              4.0 * (1 - Q_CODES_MAX * (1 - PAST) / 100)),
    "q05_inside":         (0.5 * (1 + Q_CODES_MAX * (1 - PAST) / 100), 4.0),
}


@pytest.mark.parametrize("case", Q_CODES_LIMIT)
def test_q_codes_near_the_limit(tmp_path, case):
    q05, q4 = Q_CODES_LIMIT[case]
    values, hand = q_codes_known(factors={"q05": q05 / 0.5, "q4": q4 / 4.0})
    found = run(tmp_path, q05=q05, q4=q4)
    assert_q_codes(found, values, hand)
    assert limits.meets("biquad", "q_tune_codes", found["q_dev_codes_pct"]) == case.endswith("inside")


# ============================================================================
# Just past each limit, and just inside the Q limit
# ============================================================================

# Figures a step past each limit, or a step inside it
FO_LOW_PAST  = FO_LOW_MAX * (1 + PAST)          # Hz, fo at code 1
FO_HIGH_PAST = FO_HIGH_MIN * (1 - PAST)         # Hz, fo at code 21
Q_DEV_PAST   = Q_DEV_MAX * (1 + PAST)           # %
Q_DEV_INSIDE = Q_DEV_MAX * (1 - PAST)           # %

# case: row, then past or inside; side: +1 above the limit, -1 under it
PAST_LIMITS = {
    #                 parameter   value                          figure        expected      limit        side
    "fo_low_past":   ("fo_below", FO_LOW_PAST / FO_STEP,         "fo_low_hz",  FO_LOW_PAST,  FO_LOW_MAX,  +1),
    "fo_high_past":  ("fo_above", FO_HIGH_PAST / (21 * FO_STEP), "fo_high_hz", FO_HIGH_PAST, FO_HIGH_MIN, -1),
    "q_tune_past":   ("q_above",  1 + Q_DEV_PAST / 100,          "q_dev_pct",  Q_DEV_PAST,   Q_DEV_MAX,   +1),
    "q_tune_inside": ("q_below",  1 - Q_DEV_INSIDE / 100,        "q_dev_pct",  Q_DEV_INSIDE, Q_DEV_MAX,   -1),
}


@pytest.mark.parametrize("case", PAST_LIMITS)
def test_near_a_limit(tmp_path, case):
    parameter, value, figure, expected, limit, side = PAST_LIMITS[case]
    found = run(tmp_path, **{parameter: value})
    assert found[figure] == pytest.approx(expected, rel=0.01)
    assert side * (found[figure] - limit) > 0
    row, verdict = case.rsplit("_", 1)
    assert limits.meets("biquad", row, found[figure]) == (verdict == "inside")


# ============================================================================
# Runaway P fails
# ============================================================================

def test_runaway_p_fails(tmp_path):
    # Q of -0.3 from code 13 up: P grows without bound at code 21,
    # past any level of v(iin) that a measure might wait for
    with pytest.raises(spice.BenchError, match="p_unsettled"):
        run(tmp_path, q_above=-0.3)


def test_code_without_its_peak_fails(tmp_path):
    # fo held at 5 MHz: code 1's sweep, 0.1 to 2.5 MHz, holds no -3 dB point
    with pytest.raises(spice.BenchError, match="f_high"):
        run(tmp_path, ib2_fo=0)


def test_q4_code_without_its_peak_fails(tmp_path):
    # fo at the Q = 4 code alone 6 times its code's: at fo code 1 the BP
    # band of Q = 4 lies about 3 MHz, and its sweep, 0.1 to 2.5 MHz, holds
    # no upper -3 dB point
    with pytest.raises(spice.BenchError, match="f_high"):
        run(tmp_path, factor_code=Q_CODE_NUMBER["q4"], fo_factor=6.0)


# ============================================================================
# Real netlist at tt, once for the module
# ============================================================================

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return spice.run("tune.sp", tmp_path_factory.mktemp("real"))


def test_real_netlist_figures(real):
    fo = [real[f"fo_n{code}_hz"] for code in FO_CODES]
    q = [real[f"q_n{code}"] for code in FO_CODES]
    assert all(math.isfinite(value) and value > 0 for value in fo + q)
    # fo rises with the code, and each sits within a factor of 2 of N*0.5 MHz
    assert all(low < high for low, high in zip(fo, fo[1:]))
    for code, value in zip(FO_CODES, fo):
        assert code * FO_STEP / 2 < value < code * FO_STEP * 2, code
    assert all(0.5 < value < 2.0 for value in q)
    assert real["fo_low_hz"] == real["fo_n1_hz"]
    assert real["fo_high_hz"] == real["fo_n21_hz"]
    # Q printed to 6 digits: 1e-3 of a percentage point
    assert real["q_dev_pct"] == pytest.approx(max(100 * abs(value - 1) for value in q), abs=1e-3)
    assert 0 <= real["p_settle_v"] <= 1e-3


# ============================================================================
# Out-of-band peak at fo codes 1, 11 and 21 (review findings S9 and B6)
# ============================================================================

OWN_ROWS     = ROOT / "signoff/biquad.toml"
HF_PEAK      = limits.limit("biquad", "hf_peak_codes", OWN_ROWS)[1]    # dB, largest
HF_TOLERANCE = 0.2              # dB, reading against the hand value
HF_CODES     = (1, 11, 21)
HF_Q_NAMES   = {"q05": 0.5, "q1": 1.0}  # Q = 0.5 and Q = 1 codes, and their Q
DB_STEP      = 0.3              # dB past or inside the limit
# HP resonance at 6*fo of code 1: inside code 1's window from 2 MHz, under
# code 11's from 22 MHz
HP_PEAK_HZ   = 3e6


def hf_hand(code, name, peaks=None):
    """hf_peak at one fo code and Q code by hand, dB; fo the code's nominal."""
    fo, q = known(code, q=HF_Q_NAMES[name])
    return stand_in.hf_peak_db(stand_in.biquad(fo, q), fo, peaks)


def own_gain_db(code, output, frequency):
    """The ideal output's |gain| at frequency over |BR| at fo/10, dB, at the
    Q = 1 code, which reads HP at 6*fo higher than the Q = 0.5 code."""
    fo, q = known(code)
    biquad = stand_in.biquad(fo, q)
    return 20 * math.log10(abs(model.transfer(biquad, output, frequency)
                               / model.transfer(biquad, "br", fo / 10)))


def assert_hf_readings(found, peaks=None):
    for code in HF_CODES:
        for name in HF_Q_NAMES:
            hand = hf_hand(code, name, peaks)
            assert found[f"hf_peak_n{code}_{name}_db"] == pytest.approx(hand, abs=HF_TOLERANCE), (code, name)
    figures = [found[f"hf_peak_n{code}_{name}_db"] for code in HF_CODES for name in HF_Q_NAMES]
    assert found["hf_peak_db"] == max(figures)


def test_hf_peak_at_each_code(nominal):
    # HP at 4*fo at the Q = 1 code, +0.31 dB over BR at fo/10, at every code
    assert_hf_readings(nominal)
    assert limits.meets("biquad", "hf_peak_codes", nominal["hf_peak_db"], OWN_ROWS)


def test_hf_peak_found_at_one_code(tmp_path):
    # 6 dB on HP at 3 MHz shows at fo code 1 alone, the first of the codes
    peaks = {"hp": (6.0, HP_PEAK_HZ)}
    found = run(tmp_path, hp_peak_db=6, hp_peak_hz=HP_PEAK_HZ)
    assert_hf_readings(found, peaks)
    assert found["hf_peak_db"] == pytest.approx(6.0 + own_gain_db(1, "hp", HP_PEAK_HZ),
                                                abs=HF_TOLERANCE)
    assert found["hf_peak_db"] in (found["hf_peak_n1_q05_db"], found["hf_peak_n1_q1_db"])
    for code in HF_CODES[1:]:
        for name in HF_Q_NAMES:
            assert found[f"hf_peak_n{code}_{name}_db"] < 1.0, (code, name)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_hf_peak_codes_near_its_limit(tmp_path, side):
    target = HF_PEAK + side * DB_STEP
    height = target - own_gain_db(1, "hp", HP_PEAK_HZ)
    found = run(tmp_path, hp_peak_db=height, hp_peak_hz=HP_PEAK_HZ)
    assert found["hf_peak_db"] == pytest.approx(target, abs=HF_TOLERANCE)
    assert_hf_readings(found, {"hp": (height, HP_PEAK_HZ)})
    assert limits.meets("biquad", "hf_peak_codes", found["hf_peak_db"], OWN_ROWS) == (side < 0)
