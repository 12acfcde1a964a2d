# ============================================================================
# test_biquad_hand.py
# Untrimmed biquad fo by hand against the ac bench
# ============================================================================

import math
import re

import pytest

from gurnard_sizer import netlist, spice

ROOT      = spice.ROOT
SIZES     = ROOT / "sizes/biquad.toml"
NETLISTS  = ROOT / "netlist"    # spice.run's default, named here for the reader

# ============================================================================
# Operating point of fo_untrimmed_hz in ac.sp
# ============================================================================

FO_CODE   = 10                  # N of the 5 MHz code
TRIM_CODE = 6                   # middle trim code, as ac.sp reads it
KELVIN    = 300.15              # 27 C
WINDOW    = 0.20                # hand against bench, relative

# Physical constants, SI 2019 exact values
BOLTZMANN = 1.380649e-23        # J/K
CHARGE    = 1.602176634e-19     # C

# ============================================================================
# Hand calculation
# ============================================================================


def pole_frequency(unit_current, r2, trim, code, capacitance, kelvin):
    """fo = sqrt(IS2*IB2)/(2*pi*VT*C), bias ratios of the bench bias stand-in."""
    # IB2 and IS2 as the bias stand-in copies Iu: ratio_ib2 and ratio_is2 times trim
    ib2 = trim * code * unit_current / math.sqrt(r2)
    is2 = trim * code * unit_current * math.sqrt(r2)
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return math.sqrt(is2 * ib2) / (2 * math.pi * thermal_voltage * capacitance)


def unit_capacitance(capacitor, where):
    """One cap_cmim unit at cap_typ: area plus perimeter, in F."""
    width = netlist.length(capacitor["width"], f"{where}: [capacitor] width") * 1e6
    height = netlist.length(capacitor["length"], f"{where}: [capacitor] length") * 1e6
    return netlist.CMIM_F_UM2 * width * height + netlist.CMIM_F_UM * 2 * (width + height)


def number(table, key, where):
    """A number above zero from a sizes table; anything else raises."""
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise netlist.SizesError(f"{where}: [codes] {key} must be a number above zero")
    return value


def hand_fo(sizes_path, fo_code=FO_CODE, trim_code=TRIM_CODE, kelvin=KELVIN,
            units_key="c2_units"):
    """fo by hand from a biquad sizes file, C2 by default; a faulty file raises."""
    sizes = netlist.load_top(sizes_path)
    codes = sizes.get("codes")
    if not isinstance(codes, dict):
        raise netlist.SizesError(f"{sizes_path}: no [codes] table")
    trim = (number(codes, "trim_low", sizes_path)
            + number(codes, "trim_step", sizes_path) * trim_code)
    capacitor = sizes["capacitor"]
    capacitance = capacitor[units_key] * unit_capacitance(capacitor, sizes_path)
    return pole_frequency(number(codes, "unit_current", sizes_path),
                          number(codes, "r2", sizes_path), trim, fo_code, capacitance, kelvin)


# ============================================================================
# Bench run, once for the module
# ============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return spice.run("ac.sp", tmp_path_factory.mktemp("ac"), netlists=NETLISTS)


# ============================================================================
# Hand against the bench
# ============================================================================

def test_hand_fo_against_bench(bench):
    capacitor = netlist.load_top(SIZES)["capacitor"]
    # The formula takes one C: it holds only while C1 equals C2
    assert capacitor["c1_units"] == capacitor["c2_units"]
    expected = hand_fo(SIZES)
    found = bench["fo_untrimmed_hz"]
    assert found == pytest.approx(expected, rel=WINDOW), (
        f"fo_untrimmed_hz {found:.4g} Hz, hand {expected:.4g} Hz")


# ============================================================================
# The window catches a factor of two in C
# ============================================================================

# Round inputs of the 5 MHz code at the middle trim code
NOMINAL = {
    "unit_current": 0.8126e-6,  # A
    "r2":           4.0,
    "trim":         1.0,
    "code":         FO_CODE,
    "capacitance":  10e-12,     # F, 20 units of 0.5 pF
    "kelvin":       KELVIN,
}


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["twice_the_units", "half_the_units"])
def test_hand_window_catches_a_factor_of_two(factor):
    right = pole_frequency(**NOMINAL)
    wrong = pole_frequency(**dict(NOMINAL, capacitance=factor * NOMINAL["capacitance"]))
    assert right == pytest.approx(5.0e6, rel=0.01)
    assert wrong != pytest.approx(right, rel=WINDOW)


def test_hand_swapped_capacitor_leaves_the_window(tmp_path):
    # C1 at twice C2: the hand value on the wrong node falls outside the window
    path = tmp_path / "biquad.toml"
    text = SIZES.read_text()
    text, count = re.subn(r"(?m)^c1_units(\s*)=\s*\d+", r"c1_units\1= 40", text, count=1)
    assert count == 1
    text, count = re.subn(r"(?m)^dummies(\s*)=\s*\d+", r"dummies\1= 10", text, count=1)
    assert count == 1
    path.write_text(text)
    right = hand_fo(path)
    assert hand_fo(path, units_key="c1_units") != pytest.approx(right, rel=WINDOW)


# ============================================================================
# Missing or garbled sizes raise
# ============================================================================

def garbled(tmp_path, change):
    path = tmp_path / "biquad.toml"
    path.write_text(change(SIZES.read_text()))
    return path


def without(key):
    def change(text):
        text, count = re.subn(rf"(?m)^{key}\s*=.*\n", "", text, count=1)
        assert count == 1, key
        return text
    return change


@pytest.mark.parametrize("change, message", [
    (without("unit_current"),                                  "unit_current"),
    (without("r2"),                                            "r2"),
    (without("trim_low"),                                      "trim_low"),
    (without("trim_step"),                                     "trim_step"),
    (lambda text: re.sub(r"(?m)^r2(\s*)=.*", 'r2 = "four"', text, count=1), "r2"),
    (lambda text: text.replace("[codes]", "[unused]", 1),      "no \\[codes\\] table"),
    (lambda text: text.replace("[codes]", "[codes", 1),        "not readable as TOML"),
    (lambda text: text.replace('"18.2u"', '"18.2 um"', 1),     "not a length"),
], ids=["no_unit_current", "no_r2", "no_trim_low", "no_trim_step", "r2_a_word",
        "no_codes_table", "unclosed_codes", "garbled_width"])
def test_hand_faulty_sizes_raise(tmp_path, change, message):
    with pytest.raises(netlist.SizesError, match=message):
        hand_fo(garbled(tmp_path, change))
