# ============================================================================
# test_model.py
# Design equations against hand values and the macromodel
# ============================================================================

import dataclasses
import math
import subprocess
import sys
import tomllib

import pytest

from gurnard_sizer import model, spice

import limits

ROOT = spice.ROOT
MACROMODEL = ROOT / "tests/cases/macromodel"
PUBLISHED_C = model.PUBLISHED_C

# Hand value of VT at 27 C: k/q * 300.15 K
VT_27 = 8.617333262e-5 * 300.15

# Unequal ratios, so that a swapped label or a lost factor shows
NONIDEAL = (model.Ratios(alpha=0.97, beta=0.99, gamma_plus=0.96, gamma_minus=0.95),
            model.Ratios(alpha=0.98, beta=0.985, gamma_plus=0.97, gamma_minus=0.94),
            model.Ratios(alpha=0.96, beta=0.992, gamma_plus=0.93, gamma_minus=0.92))


def published(**changes):
    currents = model.Currents.from_mapping(dict(model.PUBLISHED_POINT, **changes))
    return model.Biquad.from_currents(currents, PUBLISHED_C, PUBLISHED_C)


# ============================================================================
# Published point, Q sweep and fo sweep (reference paper, section 4)
# ============================================================================

def test_published_fo_against_hand_value():
    # fo = sqrt(60 uA * 240 uA)/(2*pi*VT*0.2 nF) = 120 uA/(2*pi*25.865 mV*0.2 nF)
    hand = 120e-6 / (2 * math.pi * VT_27 * 0.2e-9)
    assert hand == pytest.approx(3.692e6, rel=1e-3)
    assert model.fo(published()) == pytest.approx(hand, rel=1e-3)
    assert model.fo(published()) == pytest.approx(3.692e6, rel=1e-3)


@pytest.mark.parametrize("is1, q", [(30e-6, 8.0), (60e-6, 4.0), (120e-6, 2.0),
                                    (240e-6, 1.0), (480e-6, 0.5)])
def test_q_sweep_is_240u_over_is1(is1, q):
    b = published(is1=is1)
    assert model.quality(b) == pytest.approx(240e-6 / is1, rel=1e-9)
    assert model.quality(b) == pytest.approx(q, rel=1e-9)
    # fo does not move with IS1
    assert model.fo(b) == pytest.approx(model.fo(published()), rel=1e-12)


@pytest.mark.parametrize("current, hand_mhz", [(60e-6, 1.846), (120e-6, 3.692), (280e-6, 8.615)])
def test_fo_sweep(current, hand_mhz):
    b = model.Biquad.from_currents(model.published_fo_point(current), PUBLISHED_C, PUBLISHED_C)
    # IB2 = IS2, so sqrt(IS2*IB2) = IB2
    assert current / (2 * math.pi * VT_27 * 0.2e-9) == pytest.approx(hand_mhz * 1e6, rel=1e-3)
    assert model.fo(b) == pytest.approx(hand_mhz * 1e6, rel=1e-3)
    assert model.quality(b) == pytest.approx(2.0, rel=1e-9)


def test_command_prints_three_tables_beside_the_paper():
    done = subprocess.run([sys.executable, "-m", "gurnard_sizer", "model"],
                          capture_output=True, text=True, check=True)
    text = done.stdout
    assert text.count("----") >= 3
    for figure in ("3.692 MHz", "3.58 MHz", "7.20", "3.81", "1.91", "0.96", "0.49",
                   "1.846", "1.75", "3.43", "8.615", "7.52"):
        assert figure in text, figure


# ============================================================================
# Ideal and non-ideal pole frequency, Q and bandwidth
# ============================================================================

def test_rx_and_gm_against_hand_values():
    assert model.thermal_voltage(27) == pytest.approx(VT_27, rel=1e-12)
    assert model.rx(10e-6) == pytest.approx(1293.2, abs=0.1)
    assert model.gm(10e-6) == pytest.approx(10e-6 / (2 * VT_27), rel=1e-12)
    # VT grows as T: 85 C against 27 C
    assert model.thermal_voltage(85) / model.thermal_voltage(27) == pytest.approx(358.15 / 300.15)


def test_ideal_forms_of_equations_9_and_10():
    currents = model.Currents(ib1=20e-6, is1=90e-6, ib2=35e-6, is2=140e-6, ib3=11e-6, is3=70e-6)
    b = model.Biquad.from_currents(currents, 12e-12, 7e-12)
    w0, q, bw = model.ideal_pole_q(currents, 12e-12, 7e-12)
    assert model.omega0(b) == pytest.approx(w0, rel=1e-12)
    assert model.quality(b) == pytest.approx(q, rel=1e-12)
    assert model.bandwidth(b) == pytest.approx(bw, rel=1e-12)
    assert model.bandwidth(b) == pytest.approx(model.omega0(b) / model.quality(b), rel=1e-12)


def test_nonideal_denominator_equals_equation_20():
    b = dataclasses.replace(published(), ratios=NONIDEAL)
    w0, q = model.paper_pole_q(b)
    assert model.omega0(b) == pytest.approx(w0, rel=1e-12)
    assert model.quality(b) == pytest.approx(q, rel=1e-12)
    # the ratios move both, so the test is not the ideal case again
    assert abs(model.quality(b) / model.quality(published()) - 1) > 1e-3


@pytest.mark.parametrize("output", model.OUTPUTS)
def test_closed_forms_against_nodal_solution(output):
    b = dataclasses.replace(published(ib3=27e-6), ratios=NONIDEAL)
    for frequency in (1e5, 1e6, 3.5e6, 3.7e6, 2e7, 1e9):
        nodal = model.transfer(b, output, frequency)
        closed = model.closed_transfer(b, output, frequency)
        assert abs(nodal - closed) <= 1e-9 * max(1.0, abs(closed)), frequency


@pytest.mark.parametrize("q_code, q", [(0, 0.5), (1, 1.0), (2, 2.0), (3, 4.0)])
def test_every_output_has_pass_band_gain_gm1_rx1(q_code, q):
    b = model.code_biquad(10, q_code, r2=4, k1=2, k3=1)
    gain = b.gm1 * b.rx1
    # gm1*Rx1 = IS1/(4*IB1) = sqrt(r2)/(2*Q)
    assert gain == pytest.approx(1.0 / q, rel=1e-9)
    fo = model.fo(b)
    assert model.transfer(b, "lp", 1.0).real == pytest.approx(gain, rel=1e-6)
    assert model.transfer(b, "bp", fo) == pytest.approx(gain, rel=1e-9)
    assert model.transfer(b, "hp", 1e12).real == pytest.approx(gain, rel=1e-6)
    assert abs(model.transfer(b, "br", fo)) < 1e-9 * gain
    for frequency in (fo / 10, fo, 10 * fo):
        assert abs(model.transfer(b, "ap", frequency)) == pytest.approx(gain, rel=1e-9)
    # AP crosses 180 degrees at fo
    assert model.transfer(b, "ap", fo).real == pytest.approx(-gain, rel=1e-9)
    for output in model.OUTPUTS:
        assert model.passband_gain(b, output) == pytest.approx(gain, rel=1e-9)


# ============================================================================
# Sensitivities by two routes
# ============================================================================

@pytest.mark.parametrize("ratios", [model.IDEAL, NONIDEAL], ids=["ideal", "nonideal"])
def test_sensitivities_two_routes(ratios):
    b = dataclasses.replace(model.code_biquad(10, 3, r2=4, k1=2, k3=1), ratios=ratios)
    finite = model.sensitivities(b)
    closed = model.closed_sensitivities()
    assert set(finite) == set(closed)
    for name in closed:
        for column in (0, 1):
            assert finite[name][column] == pytest.approx(closed[name][column], abs=1e-4), name
    # the paper's claim: none larger than one in magnitude
    assert abs(model.largest_sensitivity(finite, "q")[1]) == pytest.approx(1.0, abs=1e-4)


def test_current_sensitivities_two_routes():
    currents = model.code_currents(10, 1, r2=4, k1=2, k3=1)
    finite = model.current_sensitivities(currents, 10e-12, 10e-12)
    for name, (omega0, q) in finite.items():
        assert omega0 == pytest.approx(model.OMEGA0_CLOSED_CURRENTS.get(name, 0.0), abs=1e-4), name
        assert q == pytest.approx(model.Q_CLOSED_CURRENTS.get(name, 0.0), abs=1e-4), name


@pytest.mark.parametrize("table, which, name", [
    ({"c1": (-0.5, 0.2), "gm1": (0.1, -1.0)}, "q", "gm1"),
    ({"gm1": (0.1, -1.0), "c1": (-0.5, 0.2)}, "q", "gm1"),
    ({"c1": (-0.5, 0.2), "gm1": (0.1, -1.0)}, "omega0", "c1"),
    ({"gm1": (0.1, -1.0), "c1": (-0.5, 0.2)}, "omega0", "c1"),
    ({"a": (0.0, 0.7), "b": (0.0, -0.71)}, "q", "b"),
    ({"b": (0.0, -0.71), "a": (0.0, 0.7)}, "q", "b"),
])
def test_largest_sensitivity_both_orders(table, which, name):
    assert model.largest_sensitivity(table, which)[0] == name


@pytest.mark.parametrize("table, which", [({}, "q"), ({"c1": (0.5, 0.5)}, "bw")])
def test_largest_sensitivity_bad_input_fails(table, which):
    with pytest.raises(model.ModelError):
        model.largest_sensitivity(table, which)


# ============================================================================
# All-pass condition
# ============================================================================

def test_allpass_condition_at_published_point():
    # IS3*IB1 = 240u*60u = 2*IS1*IB3 = 2*240u*30u
    assert model.allpass_error(published()) == pytest.approx(0.0, abs=1e-12)
    assert model.allpass_error(published(ib3=33e-6)) != pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ratios", [model.IDEAL, NONIDEAL], ids=["ideal", "nonideal"])
def test_allpass_holds_after_solving_for_ib3(ratios):
    wrong = model.Currents(ib1=8e-6, is1=32e-6, ib2=4e-6, is2=16e-6, ib3=9e-6, is3=16e-6)
    ib3 = model.allpass_ib3(wrong, ratios)
    if ratios is model.IDEAL:
        assert ib3 == pytest.approx(wrong.is3 * wrong.ib1 / (2 * wrong.is1), rel=1e-12)
    solved = dataclasses.replace(wrong, ib3=ib3)
    b = model.Biquad.from_currents(solved, 10e-12, 10e-12, ratios=ratios)
    assert model.allpass_error(b) == pytest.approx(0.0, abs=1e-12)
    magnitudes = [abs(model.transfer(b, "ap", frequency))
                  for frequency in (1e4, 1e5, model.fo(b), 1e7, 1e8)]
    assert max(magnitudes) / min(magnitudes) - 1 < 1e-9
    before = model.Biquad.from_currents(wrong, 10e-12, 10e-12, ratios=ratios)
    assert abs(model.allpass_error(before)) > 0.05


# ============================================================================
# Codes and currents (doc/design.md, section 3)
# ============================================================================

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 85.0])
def test_fo_code_sets_half_a_megahertz_a_step_at_any_temperature(temp_c):
    for code in (1, 10, 20, 21):
        b = model.code_biquad(code, 1, r2=4, k1=2, k3=1, temp_c=temp_c)
        assert model.fo(b) == pytest.approx(code * 0.5e6, rel=2e-4)


def test_unit_current_hand_value():
    # sqrt(IS2*IB2) = 2*pi*1 MHz*VT*10 pF = 1.625 uA for each MHz
    assert 2 * math.pi * 1e6 * VT_27 * 10e-12 == pytest.approx(1.625e-6, rel=1e-3)
    assert model.unit_current(27) == pytest.approx(0.8126e-6)
    assert model.unit_current(85) == pytest.approx(0.8126e-6 * 358.15 / 300.15)


@pytest.mark.parametrize("fo_code", [1, 10, 21])
@pytest.mark.parametrize("q_code", [0, 1, 2, 3])
def test_q_code_sets_q_and_keeps_allpass(q_code, fo_code):
    currents = model.code_currents(fo_code, q_code, r2=4, k1=2, k3=1)
    b = model.Biquad.from_currents(currents, 10e-12, 10e-12)
    assert model.quality(b) == pytest.approx(model.Q_CODES[q_code], rel=1e-3)
    assert model.allpass_error(b) == pytest.approx(0.0, abs=1e-12)
    assert model.fo(b) == pytest.approx(fo_code * 0.5e6, rel=2e-4)


@pytest.mark.parametrize("q_code", [0, 1, 2, 3])
def test_q_factor_scales_q_and_keeps_allpass(q_code):
    currents = model.code_currents(10, q_code, r2=4, k1=2, k3=1, q_factor=0.865)
    b = model.Biquad.from_currents(currents, 10e-12, 10e-12)
    assert model.quality(b) == pytest.approx(0.865 * model.Q_CODES[q_code], rel=1e-3)
    assert model.allpass_error(b) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ap_factor", [0.9, 1.13])
def test_ap_factor_scales_ib3_alone(ap_factor):
    # IB3 at ap_factor times the condition's value: gm3*Rx3 and the AP
    # s-term fall by it, every other current and Q stay
    plain = model.code_currents(10, 1, r2=4, k1=2, k3=1)
    scaled = model.code_currents(10, 1, r2=4, k1=2, k3=1, ap_factor=ap_factor)
    assert scaled.ib3 == pytest.approx(ap_factor * plain.ib3, rel=1e-12)
    assert (scaled.ib1, scaled.is1, scaled.ib2, scaled.is2, scaled.is3) == (
        plain.ib1, plain.is1, plain.ib2, plain.is2, plain.is3)
    b = model.Biquad.from_currents(scaled, 10e-12, 10e-12)
    assert model.allpass_error(b) == pytest.approx(1 / ap_factor - 1, rel=1e-9)
    assert model.quality(b) == pytest.approx(1.0, rel=1e-3)


def test_q_map_lowers_currents_away_from_q_1():
    # below Q = 1 IB1 and IB3 fall, above it IS1 and IS3; IS1 and IB1 never rise
    table = [model.code_currents(20, q_code, r2=4, k1=2, k3=1) for q_code in range(4)]
    low, one, two, four = table
    assert (low.is1, low.is3) == (one.is1, one.is3)
    assert low.ib1 == pytest.approx(one.ib1 / 2) and low.ib3 == pytest.approx(one.ib3 / 2)
    for high, q in ((two, 2), (four, 4)):
        assert high.ib1 == pytest.approx(one.ib1)
        assert high.is1 == pytest.approx(one.is1 / q) and high.is3 == pytest.approx(one.is3 / q)
    for currents in table:
        assert currents.ib2 == one.ib2 and currents.is2 == one.is2
        assert currents.is1 <= one.is1 and currents.ib1 <= one.ib1


@pytest.mark.parametrize("fo_code", [1, 10, 21])
@pytest.mark.parametrize("q_code", [0, 1, 2, 3])
def test_exponents_keep_q_and_allpass(q_code, fo_code):
    currents = model.code_currents(fo_code, q_code, r2=4, k1=2, k3=1, q_factor=1.087,
                                   ib1_exponent=0.35, ib3_exponent=0.6)
    b = model.Biquad.from_currents(currents, 10e-12, 10e-12)
    assert model.quality(b) == pytest.approx(1.087 * model.Q_CODES[q_code], rel=1e-3)
    assert model.allpass_error(b) == pytest.approx(0.0, abs=1e-12)
    assert model.fo(b) == pytest.approx(fo_code * 0.5e6, rel=2e-4)


def test_exponents_share_the_q_below_1_by_hand():
    # Q = 0.5 code at fo code 20, Iu = 0.8126 uA, k1 = 2, k3 = 1, r2 = 4:
    # IB1 = 0.5^0.35*8.126 uA = 6.375 uA, IS1 = 32.50 uA/0.5^0.65 = 51.00 uA,
    # IS3 = 16.25 uA/0.5^0.4 = 21.44 uA, IB3 = 0.5^0.6*2.032 uA = 1.340 uA
    found = model.code_currents(20, 0, r2=4, k1=2, k3=1, ib1_exponent=0.35, ib3_exponent=0.6)
    assert found.ib1 == pytest.approx(6.375e-6, rel=1e-3)
    assert found.is1 == pytest.approx(51.00e-6, rel=1e-3)
    assert found.is3 == pytest.approx(21.44e-6, rel=1e-3)
    assert found.ib3 == pytest.approx(1.340e-6, rel=1e-3)
    # exponents of 1 give the map that lowers IB1 and IB3 alone
    plain = model.code_currents(20, 0, r2=4, k1=2, k3=1)
    assert plain == model.code_currents(20, 0, r2=4, k1=2, k3=1, ib1_exponent=1, ib3_exponent=1)
    # above Q = 1 the exponents change nothing
    assert model.code_currents(20, 3, r2=4, k1=2, k3=1) == model.code_currents(
        20, 3, r2=4, k1=2, k3=1, ib1_exponent=0.35, ib3_exponent=0.6)


@pytest.mark.parametrize("name", ["ib1_exponent", "ib3_exponent"])
@pytest.mark.parametrize("value", [0, -0.2, 1.01, "half", None])
def test_exponent_refused_outside_its_range(name, value):
    with pytest.raises(model.ModelError):
        model.code_currents(10, 0, r2=4, k1=2, k3=1, **{name: value})


# factor lists of unequal values, so that each pick is seen
LOW  = [1.1, 1.0, 0.9, 0.8]
HIGH = [0.95, 1.05, 0.85, 0.7]


@pytest.mark.parametrize("fo_code, expected", [(1, LOW), (10, LOW), (11, HIGH), (21, HIGH)])
def test_code_q_factor_switches_at_the_damp_code(fo_code, expected):
    assert model.DAMP_FO_CODE == 11
    for q_code in range(4):
        assert model.code_q_factor(LOW, HIGH, fo_code, q_code) == expected[q_code]
    # the lists in the other order: the segment, not the size, picks
    for q_code in range(4):
        assert model.code_q_factor(HIGH, LOW, fo_code, q_code) == (HIGH if expected is LOW else LOW)[q_code]


@pytest.mark.parametrize("fo_code, q_code", [(0, 1), (32, 1), (10, 4), (10, -1), (10.0, 1)])
def test_code_q_factor_refuses_a_bad_code(fo_code, q_code):
    with pytest.raises(model.ModelError):
        model.code_q_factor(LOW, HIGH, fo_code, q_code)


def test_sized_code_currents_follow_the_codes_table():
    codes = {"r2": 4, "k1": 2, "k3": 1, "ap_factor": 1.13, "q_factors": LOW, "q_factors_high": HIGH,
             "ib1_exponent": 0.35, "ib3_exponent": 0.6}
    for fo_code, factors in ((10, LOW), (11, HIGH)):
        assert model.sized_code_currents(codes, fo_code, 0, trim=0.991) == model.code_currents(
            fo_code, 0, 4, 2, 1, trim=0.991, q_factor=factors[0], ap_factor=1.13,
            ib1_exponent=0.35, ib3_exponent=0.6)
    with pytest.raises(KeyError):
        model.sized_code_currents({key: value for key, value in codes.items() if key != "q_factors_high"},
                                  11, 0)


def test_code_currents_hand_values_at_code_20():
    # Iu = 0.8126 uA; N = 20, k1 = 2, r2 = 4: IS1 = 32.50 uA, IB1 = 8.126 uA,
    # IS2 = 32.50 uA, IB2 = 8.126 uA, IS3 = 16.25 uA, IB3 = 2.032 uA at Q = 1;
    # at Q = 4, IS1 = 8.126 uA and IS3 = 4.063 uA, IB3 = 4.063*8.126/(2*8.126)
    one = model.code_currents(20, 1, r2=4, k1=2, k3=1)
    assert (one.is1, one.ib1, one.is2, one.ib2, one.is3, one.ib3) == pytest.approx(
        (32.504e-6, 8.126e-6, 32.504e-6, 8.126e-6, 16.252e-6, 2.0315e-6), rel=1e-4)
    four = model.code_currents(20, 3, r2=4, k1=2, k3=1)
    assert (four.is1, four.ib1, four.is3, four.ib3) == pytest.approx(
        (8.126e-6, 8.126e-6, 4.063e-6, 2.0315e-6), rel=1e-4)


def test_trim_codes():
    assert model.trim_factor(0) == pytest.approx(0.775)
    assert model.trim_factor(model.TRIM_MIDDLE) == pytest.approx(0.991)
    assert model.trim_factor(15) == pytest.approx(1.315)
    # the core's untrimmed fo needs 0.837 (slow_cold_rcmin) to 1.29 (slow_hot)
    assert model.trim_factor(0) < 0.837 and model.trim_factor(15) > 1.29


@pytest.mark.parametrize("call", [
    lambda: model.code_currents(0, 1, 4, 2, 1),
    lambda: model.code_currents(32, 1, 4, 2, 1),
    lambda: model.code_currents(10, 4, 4, 2, 1),
    lambda: model.code_currents(True, 1, 4, 2, 1),
    lambda: model.code_currents(10, 1, -4, 2, 1),
    lambda: model.code_currents(10, 1, 4, 2, 1, q_factor=0),
    lambda: model.code_currents(10, 1, 4, 2, 1, ap_factor=0),
    lambda: model.code_currents(10, 1, 4, 2, 1, ap_factor=-1.13),
    lambda: model.trim_factor(16),
    lambda: model.trim_factor(-1),
])
def test_codes_out_of_range_fail(call):
    with pytest.raises(model.ModelError):
        call()


# ============================================================================
# Review finding 2: the pair law and the gain cell
# ============================================================================

def test_thd_of_a_hand_worked_square_law():
    # y = x + 0.1*x^2 with x = A*sin: HD2 = 0.1*A/2, no other harmonic
    amplitude = 0.3
    assert model.thd(lambda x: x + 0.1 * x * x, amplitude) == pytest.approx(0.015, rel=1e-9)


def test_pair_law_reaches_one_percent_at_065_microampere():
    ib1, is1 = 8.13e-6, 16.26e-6
    peak = model.amplitude_at_thd(lambda ix: model.pair_output(ix, ib1, is1), 2 * ib1)
    assert peak == pytest.approx(0.65e-6, rel=0.01)
    # small-signal HD2 = x/4 with x = Ix/(2*IB1)
    x = 0.004
    assert model.thd(lambda ix: model.pair_output(ix, ib1, is1), x * 2 * ib1) == \
        pytest.approx(x / 4, rel=0.01)


def test_gain_cell_is_linear_to_the_class_a_limit():
    ib1, is1 = 8.13e-6, 16.26e-6
    law = lambda ix: model.gain_cell_output(ix, ib1, is1)
    assert model.thd(law, 0.99 * 2 * ib1) < 1e-12
    with pytest.raises(model.ModelError, match="stays under"):
        model.amplitude_at_thd(law, 2 * ib1)
    # same small-signal gain as the pair: IS1/(4*IB1)
    small = 1e-12
    assert law(small) / small == pytest.approx(is1 / (4 * ib1), rel=1e-9)
    assert model.pair_output(small, ib1, is1) / small == pytest.approx(is1 / (4 * ib1), rel=1e-6)


@pytest.mark.parametrize("ix", [2 * 8.13e-6, -2 * 8.13e-6, 3e-5])
def test_past_the_class_a_limit_fails(ix):
    with pytest.raises(model.ModelError, match="class-A"):
        model.gain_cell_output(ix, 8.13e-6, 16.26e-6)


# ============================================================================
# Review finding 3: fo(N) compression by series resistance
# ============================================================================

@pytest.mark.parametrize("series", [1e-3, 1.0, 7.0, 47.0, 1000.0])
@pytest.mark.parametrize("r2", [1.0, 4.0])
def test_codes_2_and_20_cannot_both_pass(series, r2):
    assert model.fo_ratio(2, 20, r2, series) < 10
    assert not model.range_passes(2, 20, r2, series)


@pytest.mark.parametrize("series", [7.0, 47.0])
def test_codes_1_and_21_pass(series):
    assert model.range_passes(1, 21, 4.0, series)


def test_compression_against_review_figures():
    # review finding 3, with r2 = 1: 9.96 at 7 ohm, 9.75 at 47 ohm
    assert model.fo_ratio(2, 20, 1.0, 7.0) == pytest.approx(9.96, abs=0.005)
    assert model.fo_ratio(2, 20, 1.0, 47.0) == pytest.approx(9.75, abs=0.005)
    assert model.fo_ratio(2, 20, 1.0, 0.0) == pytest.approx(10.0, rel=1e-12)


# ============================================================================
# Review finding 4: supply scaling after the trim
# ============================================================================

def limits_corners():
    text = (ROOT / "signoff/biquad.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def test_supply_scale_at_the_hot_corners():
    corners = limits_corners()
    for name in ("slow_hot", "fast_hot_low_rcmax"):
        corner = corners[name]
        scale = model.supply_scale(corner.get("res", "typ"), corner.get("cap", "typ"), corner["temp"])
        # 1.10 * 358.15/300.15 / (1 + 170e-6*58) = 1.30
        assert scale == pytest.approx(1.10 * 358.15 / 300.15 / (1 + 170e-6 * 58), rel=1e-9)
        assert scale == pytest.approx(1.30, abs=0.005)
    name, worst = model.worst_supply_corner(corners)
    assert name in ("slow_hot", "fast_hot_low_rcmax")
    # the budget at tt that keeps the idd_10mhz limit at the worst corner: 0.77 of it
    idd_max = limits.limit("biquad", "idd_10mhz")[1]
    assert idd_max / worst == pytest.approx(0.77 * idd_max, abs=0.005 * idd_max)


@pytest.mark.parametrize("order", [("cool", "hot"), ("hot", "cool")])
def test_worst_supply_corner_both_orders(order):
    corners = {"cool": {"cap": "bcs", "res": "wcs", "temp": 0}, "hot": {"cap": "wcs", "temp": 85}}
    assert model.worst_supply_corner({name: corners[name] for name in order})[0] == "hot"


def test_untrimmed_fo_spread():
    assert model.untrimmed_fo_scale("wcs", "wcs") == pytest.approx(0.826, abs=0.001)
    assert model.untrimmed_fo_scale("bcs", "bcs") == pytest.approx(1.235, abs=0.001)


@pytest.mark.parametrize("call", [
    lambda: model.worst_supply_corner({}),
    lambda: model.supply_scale("nominal", "typ"),
    lambda: model.untrimmed_fo_scale("typ", "high"),
])
def test_supply_bad_input_fails(call):
    with pytest.raises(model.ModelError):
        call()


# ============================================================================
# Review finding 1 in the model: the node P pole
# ============================================================================

def test_inverted_z1_has_no_right_half_plane_pole():
    b = model.code_biquad(10, 1, r2=1, k1=2, k3=1, cp=0.2e-12)
    assert model.right_half_plane(b) == []


def test_non_inverted_z1_pole_near_505_megahertz():
    # kept case of review finding 1: -Rx1 on P with 0.2 pF, Rx1 = 1.59 kohm
    b = dataclasses.replace(model.code_biquad(10, 1, r2=1, k1=2, k3=1, cp=0.2e-12),
                            z1_inverted=False)
    assert b.rx1 == pytest.approx(1591, abs=1)
    real = [pole.real for pole in model.right_half_plane(b) if pole.imag == 0]
    assert len(real) == 1
    assert real[0] / (2 * math.pi) == pytest.approx(1 / (2 * math.pi * b.rx1 * 0.2e-12), rel=0.03)


# ============================================================================
# Missing, negative and zero parameters fail
# ============================================================================

@pytest.mark.parametrize("call, message", [
    (lambda: model.Currents.from_mapping({k: v for k, v in model.PUBLISHED_POINT.items()
                                          if k != "ib3"}), "missing parameter IB3"),
    (lambda: model.Currents.from_mapping(dict(model.PUBLISHED_POINT, ib2=-60e-6)), "IB2 is negative"),
    (lambda: model.Currents.from_mapping(dict(model.PUBLISHED_POINT, is4=1e-6)), "unknown"),
    (lambda: model.Biquad.from_currents(model.Currents.from_mapping(model.PUBLISHED_POINT),
                                        0.0, 1e-12), "C1 is zero"),
    (lambda: model.Biquad.from_currents(model.Currents.from_mapping(model.PUBLISHED_POINT),
                                        1e-12, None), "C2 is missing"),
    (lambda: model.rx(-1e-6), "IB is negative"),
    (lambda: model.gm(float("nan")), "finite"),
    (lambda: model.gm("ten"), "number"),
    (lambda: model.Ratios(alpha=0.0), "alpha is zero"),
    (lambda: model.transfer(published(), "bandstop", 1e6), "output"),
    (lambda: model.transfer(published(), "lp", 0.0), "frequency is zero"),
    (lambda: model.closed_transfer(dataclasses.replace(published(), cp=1e-12), "lp", 1e6), "closed"),
    (lambda: model.scaled(published(), "delta1", 1.1), "unknown parameter"),
])
def test_bad_parameters_fail_clearly(call, message):
    with pytest.raises(model.ModelError, match=message):
        call()


# ============================================================================
# Macromodel in ngspice: the second computation of every transfer function
# ============================================================================

def macro_parameters(b):
    """.param lines of biquad_macro for a model biquad."""
    values = {"rx1": b.rx1, "rx2": b.rx2, "rx3": b.rx3, "gm1": b.gm1, "gm2": b.gm2,
              "gm3": b.gm3, "c1": b.c1, "c2": b.c2, "cp": b.cp,
              "z1sign": -1 if b.z1_inverted else 1}
    for index, ratios in enumerate(b.ratios, start=1):
        values.update({f"alpha{index}": ratios.alpha, f"beta{index}": ratios.beta,
                       f"gp{index}": ratios.gamma_plus, f"gn{index}": ratios.gamma_minus})
    lines = [f".param {name}={value:.12g}" for name, value in values.items()]
    fo = model.fo(b)
    lines += [f".csparam fstart={fo / 10:.12g}", f".csparam fstop={fo * 10:.12g}"]
    return "\n".join(lines) + "\n"


def run_macro(tmp_path, b):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "biquad_macro.param").write_text(macro_parameters(b))
    return spice.run("biquad_ac.sp", tmp_path / "run", benches=MACROMODEL, netlists=netlists)


MACRO_POINTS = {
    "published": lambda: dataclasses.replace(published(), cp=0.2e-12),
    "5mhz_q1_nonideal": lambda: dataclasses.replace(
        model.code_biquad(10, 1, r2=4, k1=2, k3=1, cp=0.2e-12), ratios=NONIDEAL),
    "5mhz_q4": lambda: model.code_biquad(10, 3, r2=4, k1=2, k3=1, cp=0.2e-12),
}


@pytest.mark.parametrize("point", MACRO_POINTS)
def test_macromodel_against_model(tmp_path, point):
    b = MACRO_POINTS[point]()
    found = run_macro(tmp_path, b)
    fo = model.fo(b)
    gain = b.gm1 * b.rx1
    for index in range(9):
        frequency = fo / 10 * 10 ** (index / 4)
        assert found[f"f_{index}"] == pytest.approx(frequency, rel=1e-5)
        for output in model.OUTPUTS:
            simulated = complex(found[f"{output}_re_{index}"], found[f"{output}_im_{index}"])
            expected = model.transfer(b, output, found[f"f_{index}"])
            assert abs(simulated - expected) < 1e-3 * gain, (output, index)
    simulated = sorted((complex(found[f"pole_re_{index}"], found[f"pole_im_{index}"])
                        for index in (1, 2, 3)), key=lambda pole: (pole.real, pole.imag))
    for pole, expected in zip(simulated, model.poles(b)):
        assert abs(pole - expected) < 1e-4 * abs(expected)
    assert all(pole.real < 0 for pole in simulated)


def test_macromodel_non_inverted_z1_shows_right_half_plane_pole(tmp_path):
    # kept case of review finding 1: the wrong Z1 sense latches
    b = dataclasses.replace(model.code_biquad(10, 1, r2=1, k1=2, k3=1, cp=0.2e-12),
                            z1_inverted=False)
    found = run_macro(tmp_path, b)
    real = [found[f"pole_re_{index}"] for index in (1, 2, 3) if found[f"pole_im_{index}"] == 0]
    largest = max(real)
    assert largest > 0
    expected = max(pole.real for pole in model.right_half_plane(b) if pole.imag == 0)
    assert largest == pytest.approx(expected, rel=1e-4)
    assert largest / (2 * math.pi) == pytest.approx(500e6, rel=0.03)


def test_macromodel_missing_parameters_fail(tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    with pytest.raises(spice.BenchError):
        spice.run("biquad_ac.sp", tmp_path / "run", benches=MACROMODEL, netlists=netlists)


def test_macromodel_garbled_parameters_fail(tmp_path):
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    text = macro_parameters(published()).replace(".param gm2=", ".param gm2=abc")
    (netlists / "biquad_macro.param").write_text(text)
    with pytest.raises(spice.BenchError):
        spice.run("biquad_ac.sp", tmp_path / "run", benches=MACROMODEL, netlists=netlists)
