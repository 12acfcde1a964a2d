# ============================================================================
# test_characterise.py
# Characterisation arithmetic, report and a gm hand value
# ============================================================================

import math

import pytest

from gurnard_sizer import characterise, driver, spice

import limits

ROOT = spice.ROOT
TT   = driver.Corner(name="tt", process="tt", vdd=3.3, temp=27)


# ============================================================================
# Error and worst copy
# ============================================================================

def test_error_sign():
    assert characterise.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert characterise.error_pct(90.0, 100.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("errors, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-1.0, 4.0], 4.0),
    ([4.0, -1.0], 4.0),
])
def test_worst_copy_in_both_orders(errors, expected):
    assert characterise.worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [1.0, math.nan]])
def test_worst_of_nothing_or_nan_fails(errors):
    with pytest.raises(characterise.CharacteriseError):
        characterise.worst(errors)


@pytest.mark.parametrize("measured, ideal", [(1.0, 0.0), (math.inf, 1.0)])
def test_error_of_garbled_values_fails(measured, ideal):
    with pytest.raises(characterise.CharacteriseError):
        characterise.error_pct(measured, ideal)


# ============================================================================
# Figure of signoff sim
# ============================================================================

SIM = ("rx tt: offset_v_2u=0.0094633, rx_ohm_2u=6450.2, rx_ohm_10u=1325.6, "
       "rx_ideal_ohm_10u=1293.2, err_pct=7.615\nrow rx_error, met")


def test_signoff_figure():
    assert characterise.signoff_figure(SIM, "rx_ohm_10u") == 1325.6
    assert characterise.signoff_figure(SIM, "rx_ohm_2u") == 6450.2


@pytest.mark.parametrize("text, message", [
    ("rx tt: rx_ohm_2u=6450.2", "printed 0 values"),
    ("rx tt: rx_ohm_10u=13x5", "not a number"),
    ("rx tt: rx_ohm_10u=nan", "not finite"),
    ("rx tt: rx_ohm_10u=1, rx_ohm_10u=2", "printed 2 values"),
])
def test_signoff_figure_missing_or_garbled_fails(text, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.signoff_figure(text, "rx_ohm_10u")


# ============================================================================
# Report from known rows
# ============================================================================

def rows(view="schematic", rx_error=0.0):
    found = []
    for corner in ("tt", "slow_hot"):
        for bias in characterise.BIASES_UA:
            found.append({"view": view, "corner": corner, "bias_ua": float(bias),
                          "rx_ohm": 1000.0 / bias, "rx_ideal": 1000.0 / bias,
                          "rx_err_pct": rx_error if (corner, bias) == ("slow_hot", 6) else 0.5,
                          "gm_s": bias * 1e-5, "gm_ideal": bias * 1e-5,
                          "gm_err_pct": -0.25})
    return found


def test_report_tables_and_largest_error():
    corners = driver.corners(characterise.LIMITS, ["tt", "slow_hot"])
    text = characterise.report(corners, rows(rx_error=-7.5), None, "abc1234", False,
                               "plot.svg")
    assert "at commit abc1234." in text
    assert "| 6 | 166.7 | 166.7 |" in text
    assert "| schematic | -7.50 % | slow_hot, 6 uA | -0.25 % |" in text
    assert "The second simulation was not run" in text


def test_report_names_uncommitted_changes():
    corners = driver.corners(characterise.LIMITS, ["tt"])
    text = characterise.report(corners, rows(), None, "abc1234", True, "plot.svg")
    assert "abc1234 with uncommitted changes" in text


def test_report_with_a_missing_row_fails():
    corners = driver.corners(characterise.LIMITS, ["tt", "slow_hot"])
    short = [row for row in rows() if row["bias_ua"] != 40]
    with pytest.raises(characterise.CharacteriseError, match="0 rows"):
        characterise.report(corners, short, None, "abc1234", False, "plot.svg")


# ============================================================================
# Hand value: gm at IS = 10 uA, tt, 27 C
# ============================================================================

def test_gm_against_hand_value(tmp_path):
    # IS/(2*VT) = 10 uA / (2 * 25.865 mV) = 193.3 uS
    hand = 10e-6 / (2 * 8.617333262e-5 * 300.15)
    assert hand == pytest.approx(193.3e-6, rel=1e-3)
    bench = characterise.gm_bench(characterise.SCHEMATIC)
    values = driver.run(bench, [{"isum": 10e-6}], TT, tmp_path)["tt"][0]
    # every copy within 20 %: a factor of 2 or a sunk copy read as sourced fails
    for copy in characterise.COPIES:
        assert values[copy] == pytest.approx(hand, rel=0.2)


# ============================================================================
# Limit lines of the plot, read from the limits file
# ============================================================================

def test_plot_limit_is_the_locked_row():
    assert characterise.row_limit("rx_error") == limits.limit("ccccta", "rx_error")[1]
    assert characterise.row_limit("gm_error") == limits.limit("ccccta", "gm_error")[1]


def test_plot_limit_follows_a_tightened_copy(tmp_path):
    path = limits.copy_with(tmp_path, "ccccta", "rx_error", "max", 12.0)
    assert characterise.row_limit("rx_error", path) == 12.0


def test_plot_limit_without_its_row_fails():
    with pytest.raises(characterise.CharacteriseError, match="no row absent"):
        characterise.row_limit("absent")


@pytest.mark.parametrize("text", ["[[spec\n", '[[spec]]\nname = "rx_error"\nmax = "15"\n'],
                         ids=["garbled_file", "text_bound"])
def test_plot_limit_of_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "ccccta.limits.toml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError):
        characterise.row_limit("rx_error", path)
