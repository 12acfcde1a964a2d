# ============================================================================
# test_ac_bench.py
# The biquad ac bench against a controlled-source stand-in
# ============================================================================

import dataclasses
import math
import shutil

import pytest

from gurnard_sizer import model, netlist, spice

import limits
import stand_in

# ============================================================================
# Limits of the rows that ac.sp serves
# ============================================================================

FO_5MHZ  = limits.limit("biquad", "fo_5mhz")        # Hz
Q_1      = limits.limit("biquad", "q_1")
Q_4      = limits.limit("biquad", "q_4")
FO_AP_BP = limits.limit("biquad", "fo_ap_bp")[1]    # %, largest
PAST     = 0.01                 # step past a limit, relative

# ============================================================================
# Stand-in
# ============================================================================

C_STANDIN = stand_in.C_STANDIN

def run(tmp_path, name="standin", **values):
    """Figures of ac.sp in tmp_path/run on the stand-in with its parameters set."""
    return spice.run("ac.sp", tmp_path / "run", netlists=stand_in.netlist_folder(tmp_path / name, **values))


def known(fo=5e6, q=1.0, ap_detune=0.0):
    """The model biquad of the stand-in at one Q code."""
    return stand_in.biquad(fo, q, ap_detune)


def ap_leak(crossing):
    """ap_leak that puts the AP -180 degree point at crossing*fo."""
    return 2 * (crossing ** 2 - 1)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("nominal"))


# ============================================================================
# fo, Q and input resistance at the nominal stand-in
# ============================================================================

def test_fo_and_q_against_model(nominal):
    code_1, code_4 = known(q=1.0), known(q=4.0)
    assert nominal["fo_hz"] == pytest.approx(model.fo(code_1), rel=0.01)
    assert nominal["q_q1"] == pytest.approx(model.quality(code_1), rel=0.01)
    assert nominal["fo_q4_hz"] == pytest.approx(model.fo(code_4), rel=0.01)
    assert nominal["q_q4"] == pytest.approx(model.quality(code_4), rel=0.01)


def test_input_resistance_is_rx1(nominal):
    assert nominal["zin_rx1_ratio"] == pytest.approx(1.0, abs=0.01)


# ============================================================================
# Unequal Q in both orders
# ============================================================================

UNEQUAL = {"a": {"q1": 0.9, "q4": 3.5}, "b": {"q1": 1.1, "q4": 4.5}}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")], ids=["a_then_b", "b_then_a"])
def test_unequal_q_both_orders(tmp_path, order):
    # one run folder for both, so a figure left from the first run would show
    for name in order:
        found = run(tmp_path, name, **UNEQUAL[name])
        assert found["q_q1"] == pytest.approx(UNEQUAL[name]["q1"], rel=0.01)
        assert found["q_q4"] == pytest.approx(UNEQUAL[name]["q4"], rel=0.01)


# ============================================================================
# Just past each limit
# ============================================================================

# case: row, then side; side: +1 above the limit, -1 under it
PAST_LIMITS = {
    #                parameter  value                     figure    limit       side
    "fo_5mhz_low":  ("fo",      FO_5MHZ[0] * (1 - PAST),  "fo_hz",  FO_5MHZ[0], -1),
    "fo_5mhz_high": ("fo",      FO_5MHZ[1] * (1 + PAST),  "fo_hz",  FO_5MHZ[1], +1),
    "q_1_low":      ("q1",      Q_1[0] * (1 - PAST),      "q_q1",   Q_1[0],     -1),
    "q_1_high":     ("q1",      Q_1[1] * (1 + PAST),      "q_q1",   Q_1[1],     +1),
    "q_4_low":      ("q4",      Q_4[0] * (1 - PAST),      "q_q4",   Q_4[0],     -1),
    "q_4_high":     ("q4",      Q_4[1] * (1 + PAST),      "q_q4",   Q_4[1],     +1),
}


@pytest.mark.parametrize("case", PAST_LIMITS)
def test_just_past_a_limit(tmp_path, case):
    parameter, value, figure, limit, side = PAST_LIMITS[case]
    found = run(tmp_path, **{parameter: value})
    assert found[figure] == pytest.approx(value, rel=0.01)
    assert side * (found[figure] - limit) > 0
    assert not limits.meets("biquad", case.rsplit("_", 1)[0], found[figure])


def test_tightened_limit_moves_the_verdict(tmp_path):
    # fo just inside the locked max, just past that max tightened in a copy
    inside = FO_5MHZ[1] * (1 - PAST)
    copy = limits.copy_with(tmp_path / "limits", "biquad", "fo_5mhz", "max", FO_5MHZ[1] * (1 - 2 * PAST))
    found = run(tmp_path, fo=inside)
    assert found["fo_hz"] == pytest.approx(inside, rel=PAST / 2)
    assert limits.meets("biquad", "fo_5mhz", found["fo_hz"])
    assert not limits.meets("biquad", "fo_5mhz", found["fo_hz"], copy)


@pytest.mark.parametrize("sense", [+1, -1], ids=["above_fo", "below_fo"])
def test_ap_crossing_just_past_fo_ap_bp(tmp_path, sense):
    # move the AP zeros by an LP leak: the AP condition alone cannot (test below)
    past = FO_AP_BP * (1 + PAST)
    found = run(tmp_path, ap_leak=ap_leak(1 + sense * past / 100))
    assert found["fo_ap_bp_pct"] == pytest.approx(past, rel=0.01)
    assert found["fo_ap_bp_pct"] > FO_AP_BP
    assert not limits.meets("biquad", "fo_ap_bp", found["fo_ap_bp_pct"])


def test_ap_condition_off_keeps_the_crossing_at_fo(tmp_path):
    # IS3*IB1 = 2*IS1*IB3 missed by 20 %: only the BP gain shows it
    biquad = known(ap_detune=0.2)
    assert model.allpass_error(biquad) == pytest.approx(0.2, rel=1e-9)
    found = run(tmp_path, ap_detune=0.2)
    assert found["fo_ap_bp_pct"] < 0.1
    assert found["bp_gain"] == pytest.approx(model.passband_gain(biquad, "bp"), rel=0.01)


# ============================================================================
# Wrong sense fails
# ============================================================================

def test_inverted_ap_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="ap_sense"):
        run(tmp_path, ap_sign=-1)


# ============================================================================
# Settle check: ring and shift, just past and just inside 1 mV
# ============================================================================

SETTLE = 1e-3                   # V, the benches' own bound on a ring or shift of P


def test_settle_ring_that_ends_at_its_start_fails(tmp_path):
    # 2 mV peak to peak, back at its start value at the record's end
    with pytest.raises(spice.BenchError, match="p_unsettled"):
        run(tmp_path, p_ring=2 * SETTLE)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_settle_ring_near_its_limit(tmp_path, side):
    ring = SETTLE * (1 + side * 0.02)
    if side > 0:
        with pytest.raises(spice.BenchError, match="p_unsettled"):
            run(tmp_path, p_ring=ring)
    else:
        found = run(tmp_path, p_ring=ring)
        assert found["p_settle_v"] == pytest.approx(ring, rel=0.005)
        # the ring ends where it started: the end point alone shows nothing
        assert found["p_shift_v"] < 0.01 * SETTLE


# the ring at the Q = 4 code (second of the codes 1, 3, 0) against the one
# at the Q = 1 and 0.5 codes, the larger in both orders
UNEQUAL_RINGS = {"q4_larger": {"p_ring": 0.5e-3, "p_ring_q4": 0.9e-3},
                 "q1_larger": {"p_ring": 0.9e-3, "p_ring_q4": 0.5e-3}}


@pytest.mark.parametrize("case", UNEQUAL_RINGS)
def test_settle_keeps_the_largest_ring_in_both_orders(tmp_path, case):
    found = run(tmp_path, **UNEQUAL_RINGS[case])
    assert found["p_settle_v"] == pytest.approx(0.9e-3, rel=0.005)


@pytest.mark.parametrize("case", UNEQUAL_RINGS)
def test_settle_fails_on_the_one_ring_past_its_limit(tmp_path, case):
    rings = {name: 1.02e-3 if value > 0.6e-3 else value for name, value in UNEQUAL_RINGS[case].items()}
    with pytest.raises(spice.BenchError, match="p_unsettled"):
        run(tmp_path, **rings)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_settle_shift_near_its_limit(tmp_path, nominal, side):
    # Rx1 rises as 1/IB1 at the Q = 0.5 code, where the largest shift of P
    # falls; the stand-in's IB1 pin follows the code map of the sizes
    codes = netlist.load_top(spice.ROOT / "sizes/biquad.toml")["codes"]
    ib1 = [model.sized_code_currents(codes, 10, q_code).ib1 for q_code in (1, 0)]
    worst_rx1 = nominal["rx1_ohm"] * ib1[0] / ib1[1]
    step = SETTLE * (1 + side * 0.02) / worst_rx1
    if side > 0:
        with pytest.raises(spice.BenchError, match="p_shifted"):
            run(tmp_path, p_step=step)
    else:
        found = run(tmp_path, p_step=step)
        assert found["p_shift_v"] == pytest.approx(SETTLE * 0.98, rel=0.01)
        # a step settles to its new level: the last quarter moves by
        # several per cent of the bound (74 uV here), far from a ring
        assert found["p_settle_v"] < 0.1 * SETTLE


# ============================================================================
# HP stop band, BR notch and AP flatness (review findings S6 and S8)
# ============================================================================

OWN_ROWS = spice.ROOT / "signoff/biquad.toml"
HP_STOP  = limits.limit("biquad", "hp_stop", OWN_ROWS)[1]     # dB, largest
BR_NOTCH = limits.limit("biquad", "br_notch", OWN_ROWS)[1]    # dB, largest
AP_FLAT  = limits.limit("biquad", "ap_flat", OWN_ROWS)        # dB, (least, largest)
DB_STEP  = 0.3                  # dB past or inside a limit


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


def with_o1_plus(o1_plus, q=1.0):
    """The model biquad with the +O1 copies at o1_plus of the -O1 copy into B."""
    ratios = (model.Ratios(gamma_plus=o1_plus), model.Ratios(), model.Ratios())
    return dataclasses.replace(known(q=q), ratios=ratios)


def model_ratio_db(biquad, output, fo, upper, lower):
    """|output| at upper*fo over |output| at lower*fo, dB, from the model."""
    return decibels(model.transfer(biquad, output, upper * fo) / model.transfer(biquad, output, lower * fo))


def notch_hand_db(b_loss, fo=5e6):
    """BR at fo over BR at fo/10 with a loss b_loss at B, by hand.

    With C1 = C2 = C and gm2 = 1/Rx2 = w0*C, and x = b_loss*Rx2:
    D(s)/gm2 = (s/w0)^2 + (x + K)*s/w0 + 1 and N_BR(s)/gm2 = (s/w0)^2 + x*s/w0 + 1,
    so BR(w0)/K = x/(x + K); K = gm1*Rx1 = 1 at the Q = 1 code.
    """
    x, gain = b_loss / (2 * math.pi * fo * C_STANDIN), 1.0

    def ratio(u):
        s = 1j * u
        return (s * s + x * s + 1) / (s * s + (x + gain) * s + 1)

    return decibels(ratio(1.0) / ratio(0.1))


def solve(function, target, low, high, steps=60):
    """x in [low, high] with function(x) = target, by bisection; function monotonic."""
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# BR above LP, and below it; delta is the HP floor over HP's pass band,
# (o1_plus - 1)/o1_plus, which the reading follows to 20*log10(|delta|)
STOP_SENSES = {"br_above_lp": 1.25, "br_below_lp": 0.8}


@pytest.mark.parametrize("sense", STOP_SENSES)
def test_hp_floor_reads_the_gain_mismatch(tmp_path, sense):
    o1_plus = STOP_SENSES[sense]
    delta = (o1_plus - 1) / o1_plus
    found = run(tmp_path, o1_plus=o1_plus)
    expected = model_ratio_db(with_o1_plus(o1_plus), "hp", found["fo_hz"], 0.1, 10)
    assert found["hp_stop_db"] == pytest.approx(expected, abs=0.1)
    assert found["hp_stop_db"] == pytest.approx(decibels(delta), abs=0.5)
    # BR's pass band against LP's shows the sense
    assert (found["br_gain"] > found["lp_gain"]) == (o1_plus > 1)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_hp_stop_near_its_limit(tmp_path, side):
    target = HP_STOP + side * DB_STEP

    def floor(o1_plus):
        return model_ratio_db(with_o1_plus(o1_plus), "hp", 5e6, 0.1, 10)

    o1_plus = solve(floor, target, 1.02, 1.2)
    found = run(tmp_path, o1_plus=o1_plus)
    assert found["hp_stop_db"] == pytest.approx(target, abs=0.1)
    assert limits.meets("biquad", "hp_stop", found["hp_stop_db"], OWN_ROWS) == (side < 0)


def test_matched_paths_leave_no_hp_floor(nominal):
    # an ideal HP at fo/10 is 40 dB under its pass band
    assert nominal["hp_stop_db"] == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_br_notch_near_its_limit(tmp_path, side):
    target = BR_NOTCH + side * DB_STEP
    b_loss = solve(notch_hand_db, target, 1e-7, 1e-4)
    found = run(tmp_path, b_loss=b_loss)
    assert found["br_notch_db"] == pytest.approx(notch_hand_db(b_loss), abs=0.1)
    assert limits.meets("biquad", "br_notch", found["br_notch_db"], OWN_ROWS) == (side < 0)


def test_notch_of_a_lossless_stand_in_is_deep(nominal):
    assert nominal["br_notch_db"] < BR_NOTCH - 30


# IB3 off the all-pass condition, above and below: |AP| at fo is 1 + detune
# of its low-frequency gain
AP_DETUNES = {"ib3_low": 0.15, "ib3_high": -0.15}


@pytest.mark.parametrize("case", AP_DETUNES)
def test_ap_flat_reads_the_condition_error(tmp_path, case):
    detune = AP_DETUNES[case]
    found = run(tmp_path, ap_detune=detune)
    expected = model_ratio_db(known(ap_detune=detune), "ap", found["fo_hz"], 1, 0.1)
    assert found["ap_flat_db"] == pytest.approx(expected, abs=0.1)
    assert found["ap_flat_db"] == pytest.approx(decibels(1 + detune), abs=0.1)


@pytest.mark.parametrize("bound", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_ap_flat_near_its_limits(tmp_path, bound, side):
    limit = AP_FLAT[bound]
    target = limit + side * (1 if bound else -1) * DB_STEP
    detune = 10 ** (target / 20) - 1
    found = run(tmp_path, ap_detune=detune)
    assert found["ap_flat_db"] == pytest.approx(target, abs=0.1)
    assert limits.meets("biquad", "ap_flat", found["ap_flat_db"], OWN_ROWS) == (side < 0)


# ============================================================================
# Out-of-band peak of HP, BR and AP (review finding S9)
# ============================================================================

HF_PEAK      = limits.limit("biquad", "hf_peak", OWN_ROWS)[1]     # dB, largest
HF_TOLERANCE = 0.2              # dB, reading against the hand value
FO_NOMINAL   = 5e6              # Hz, the 5 MHz code's nominal fo
# Q code name: Q of the stand-in there, q1 below the Q = 4 code
HF_CODES     = {"q05": 1.0, "q1": 1.0, "q2": 1.0, "q4": 4.0}


def hf_hand(peaks=None, q1=1.0, q4=4.0):
    """hf_peak_qK_db of each Q code name K and hf_peak_db, by hand."""
    q_of = {"q05": q1, "q1": q1, "q2": q1, "q4": q4}
    codes = {name: stand_in.hf_peak_db(known(q=q), FO_NOMINAL, peaks) for name, q in q_of.items()}
    return codes, max(codes.values())


def own_gain_db(output, q=1.0, frequency=stand_in.PEAK_HZ):
    """The ideal output's |gain| at frequency over |BR| at fo/10, dB."""
    biquad = known(q=q)
    return decibels(model.transfer(biquad, output, frequency)
                    / model.transfer(biquad, "br", FO_NOMINAL / 10))


def assert_hf_readings(found, peaks=None, q1=1.0, q4=4.0):
    codes, worst = hf_hand(peaks, q1, q4)
    for name, value in codes.items():
        assert found[f"hf_peak_{name}_db"] == pytest.approx(value, abs=HF_TOLERANCE), name
    assert found["hf_peak_db"] == pytest.approx(worst, abs=HF_TOLERANCE)
    assert found["hf_peak_db"] == max(found[f"hf_peak_{name}_db"] for name in HF_CODES)


def test_hf_peak_of_the_ideal_stand_in(nominal):
    # HP at 4*fo at the Q = 4 code, +0.54 dB, is the highest
    assert_hf_readings(nominal)
    assert nominal["hf_peak_db"] == nominal["hf_peak_q4_db"]


def test_hf_peak_reads_a_resonance_on_br(tmp_path):
    # 6 dB at 100 MHz: the height plus BR's own gain there over BR at fo/10
    found = run(tmp_path, br_peak_db=6)
    assert_hf_readings(found, {"br": (6.0, stand_in.PEAK_HZ)})
    assert found["hf_peak_q1_db"] == pytest.approx(6.0 + own_gain_db("br"), abs=HF_TOLERANCE)


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_hf_peak_near_its_limit(tmp_path, side):
    target = HF_PEAK + side * DB_STEP
    height = target - own_gain_db("br")
    found = run(tmp_path, br_peak_db=height)
    assert found["hf_peak_db"] == pytest.approx(target, abs=HF_TOLERANCE)
    assert_hf_readings(found, {"br": (height, stand_in.PEAK_HZ)})
    assert limits.meets("biquad", "hf_peak", found["hf_peak_db"], OWN_ROWS) == (side < 0)


@pytest.mark.parametrize("output", ["hp", "ap"])
def test_hf_peak_finds_a_resonance_on_one_output(tmp_path, output):
    found = run(tmp_path, **{f"{output}_peak_db": 6})
    assert_hf_readings(found, {output: (6.0, stand_in.PEAK_HZ)})
    assert found["hf_peak_db"] == pytest.approx(6.0 + own_gain_db(output), abs=HF_TOLERANCE)


# heights in dB on HP, AP and BR: each output the highest once
HF_ORDERS = {
    #               hp   ap   br
    "hp_highest": (5.0, 2.0, 1.0),
    "ap_highest": (2.0, 5.0, 1.0),
    "br_highest": (1.0, 2.0, 5.0),
}


@pytest.mark.parametrize("case", HF_ORDERS)
def test_hf_peak_keeps_the_highest_output(tmp_path, case):
    heights = dict(zip(("hp", "ap", "br"), HF_ORDERS[case]))
    peaks = {output: (height, stand_in.PEAK_HZ) for output, height in heights.items()}
    found = run(tmp_path, **{f"{output}_peak_db": height for output, height in heights.items()})
    assert_hf_readings(found, peaks)
    highest = max(heights, key=heights.get)
    assert found["hf_peak_db"] == pytest.approx(5.0 + own_gain_db(highest), abs=HF_TOLERANCE)


# the highest Q code last (Q = 4 code, nominal) or first (Q = 0.5 code)
@pytest.mark.parametrize("q1, q4", [(1.0, 4.0), (3.5, 1.0)], ids=["last_code", "first_code"])
def test_hf_peak_keeps_the_highest_code(tmp_path, q1, q4):
    found = run(tmp_path, q1=q1, q4=q4)
    assert_hf_readings(found, q1=q1, q4=q4)
    highest = "q4" if q4 > q1 else "q05"
    assert found["hf_peak_db"] == found[f"hf_peak_{highest}_db"]


def test_hf_peak_without_its_window_fails(tmp_path):
    # the sweep stopped at 100 MHz: the end of the window is missing
    benches = tmp_path / "benches"
    shutil.copytree(spice.ROOT / "benches", benches)
    deck = benches / "ac.sp"
    text = deck.read_text()
    assert text.count("ac dec 100 250k 300meg") == 1
    deck.write_text(text.replace("ac dec 100 250k 300meg", "ac dec 100 250k 100meg"))
    with pytest.raises(spice.BenchError, match="hf_short"):
        spice.run("ac.sp", tmp_path / "run", benches=benches,
                  netlists=stand_in.netlist_folder(tmp_path / "standin"))


# ============================================================================
# fo and Q at the Q = 0.5, 2 and 4 codes (review finding S13)
# ============================================================================

FO_Q_CODES = limits.limit("biquad", "fo_q_codes", OWN_ROWS)[1]   # %, largest
Q_05       = limits.limit("biquad", "q_05", OWN_ROWS)
Q_2        = limits.limit("biquad", "q_2", OWN_ROWS)
# Q code of each fo figure
FO_FIGURES = {0: "fo_q05_hz", 2: "fo_q2_hz", 3: "fo_q4_hz"}


# fo off at one Q code only, just past or just inside the limit (side +1 or
# -1), high or low (sense +1 or -1)
FO_ONE_CODE = {
    #                 code  side  sense
    "q05_past_high":  (0,   +1,   +1),
    "q05_inside_low": (0,   -1,   -1),
    "q2_past_low":    (2,   +1,   -1),
    "q2_inside_high": (2,   -1,   +1),
    "q4_past_low":    (3,   +1,   -1),
    "q4_inside_high": (3,   -1,   +1),
}


@pytest.mark.parametrize("case", FO_ONE_CODE)
def test_fo_q_codes_near_its_limit(tmp_path, case):
    code, side, sense = FO_ONE_CODE[case]
    deviation = FO_Q_CODES * (1 + side * PAST)                  # %
    factor = 1 + sense * deviation / 100
    found = run(tmp_path, factor_code=code, fo_factor=factor)
    assert found[FO_FIGURES[code]] == pytest.approx(FO_NOMINAL * factor, rel=0.001)
    assert found["fo_q_dev_pct"] == pytest.approx(deviation, abs=0.05)
    assert limits.meets("biquad", "fo_q_codes", found["fo_q_dev_pct"], OWN_ROWS) == (side < 0)
    # the other codes keep 5 MHz
    for other, figure in FO_FIGURES.items():
        if other != code:
            assert found[figure] == pytest.approx(FO_NOMINAL, rel=0.001), figure
    assert found["fo_hz"] == pytest.approx(FO_NOMINAL, rel=0.001)


# Q off at one Q code only, just past or just inside a bound (side +1 or
# -1): the stand-in gives q1 = 1 at the Q = 0.5 and 2 codes, so q_factor
# sets Q there
Q_ONE_CODE = {
    #                  code  row     figure   Q set there           side
    "q_05_low_past":    (0,  "q_05", "q_q05", Q_05[0] * (1 - PAST), +1),
    "q_05_low_inside":  (0,  "q_05", "q_q05", Q_05[0] * (1 + PAST), -1),
    "q_05_high_past":   (0,  "q_05", "q_q05", Q_05[1] * (1 + PAST), +1),
    "q_05_high_inside": (0,  "q_05", "q_q05", Q_05[1] * (1 - PAST), -1),
    "q_2_low_past":     (2,  "q_2",  "q_q2",  Q_2[0] * (1 - PAST),  +1),
    "q_2_low_inside":   (2,  "q_2",  "q_q2",  Q_2[0] * (1 + PAST),  -1),
    "q_2_high_past":    (2,  "q_2",  "q_q2",  Q_2[1] * (1 + PAST),  +1),
    "q_2_high_inside":  (2,  "q_2",  "q_q2",  Q_2[1] * (1 - PAST),  -1),
}


@pytest.mark.parametrize("case", Q_ONE_CODE)
def test_q_at_one_code_near_its_limit(tmp_path, case):
    code, row, figure, q, side = Q_ONE_CODE[case]
    found = run(tmp_path, factor_code=code, q_factor=q)
    assert found[figure] == pytest.approx(q, rel=0.002)
    assert limits.meets("biquad", row, found[figure], OWN_ROWS) == (side < 0)
    # the other codes keep their Q
    other = "q_q2" if figure == "q_q05" else "q_q05"
    assert found[other] == pytest.approx(1.0, rel=0.002)
    assert found["q_q1"] == pytest.approx(1.0, rel=0.002)
    assert found["q_q4"] == pytest.approx(4.0, rel=0.002)
