# ============================================================================
# test_benches.py
# Bench arithmetic against known answers and a hand value
# ============================================================================

import re
import tomllib

import pytest

from gurnard_sizer import spice

import limits

ROOT = spice.ROOT
FAKE = ROOT / "tests/cases/fake/ccccta.spice"

# Limits of the rows that the benches serve, and a step past them
RX_ERROR = limits.limit("ccccta", "rx_error")[1]    # %, largest
GM_ERROR = limits.limit("ccccta", "gm_error")[1]    # %, largest
VCE_MAX  = limits.limit("ccccta", "vce_max")[1]     # V, highest
PAST     = 0.01                                     # relative


def fake(tmp_path, **values):
    """A netlist folder holding the ideal stand-in with its parameters set."""
    text = FAKE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    folder = tmp_path / "fake"
    folder.mkdir()
    (folder / "ccccta.spice").write_text(text)
    return folder


def run_fake(tmp_path, deck, **values):
    return spice.run(deck, tmp_path / "run", netlists=fake(tmp_path, **values))


# ============================================================================
# Hand calculation: Rx at IB = 10 uA, 27 C
# ============================================================================

def test_rx_against_hand_value(tmp_path):
    # VT = k*T/q = 8.617333e-5 V/K * 300.15 K = 25.865 mV; VT/(2*10 uA) = 1293.2 ohm
    hand = 8.617333262e-5 * 300.15 / (2 * 10e-6)
    assert hand == pytest.approx(1293.2, abs=0.1)
    found = spice.run("rx.sp", tmp_path)
    assert found["rx_ideal_ohm_10u"] == pytest.approx(hand, rel=1e-3)
    # within 20 %: a factor of 2 or a lost 2 in 2*IB fails
    assert found["rx_ohm_10u"] == pytest.approx(hand, rel=0.20)


# ============================================================================
# Worst case picked over IB, both orders, and just past the limit
# ============================================================================

@pytest.mark.parametrize("low, high, worst", [
    (0.10, 0.03, 10.0),
    (0.03, 0.10, 10.0),
    (-0.12, 0.05, 12.0),
    (0.05, -0.12, 12.0),
    (0.0, RX_ERROR * (1 + PAST) / 100, RX_ERROR * (1 + PAST)),
    (0.0, RX_ERROR * (1 - PAST) / 100, RX_ERROR * (1 - PAST)),
])
def test_rx_worst_error(tmp_path, low, high, worst):
    found = run_fake(tmp_path, "rx.sp", rx_low=low, rx_high=high)
    assert found["err_pct"] == pytest.approx(worst, abs=0.01)
    assert limits.meets("ccccta", "rx_error", found["err_pct"]) == (worst <= RX_ERROR)


@pytest.mark.parametrize("low, high, worst", [
    (0.08, 0.02, 8.0),
    (0.02, 0.08, 8.0),
    (0.0, GM_ERROR * (1 + PAST) / 100, GM_ERROR * (1 + PAST)),
    (-GM_ERROR * (1 - PAST) / 100, 0.0, GM_ERROR * (1 - PAST)),
])
def test_gm_worst_error(tmp_path, low, high, worst):
    found = run_fake(tmp_path, "gm.sp", gm_low=low, gm_high=high)
    assert found["err_pct"] == pytest.approx(worst, abs=0.01)
    assert limits.meets("ccccta", "gm_error", found["err_pct"]) == (worst <= GM_ERROR)


def test_gm_swapped_outputs_fail(tmp_path):
    # +O sinking and -O sourcing is a 200 % error, never a pass
    found = run_fake(tmp_path, "gm.sp", gm_sign=-1)
    assert found["err_pct"] == pytest.approx(200.0, abs=0.01)


# ============================================================================
# Swing: greatest and least VCE over devices and points
# ============================================================================

# Q3 of the stand-in has VCE = 0.45 V + 2*(V(Y) - V(X)); at IB = 40 uA and
# 27 C, Rx = 323.3 ohm, so the +-76 uA sweep gives 0.45 +- 2*24.57 mV.
Q3_LOW  = 0.45 - 2 * 76e-6 * 8.617333262e-5 * 300.15 / 80e-6
Q3_HIGH = 0.45 + 2 * 76e-6 * 8.617333262e-5 * 300.15 / 80e-6


@pytest.mark.parametrize("vce_a, vce_1, highest", [
    (1.3, 1.1, 1.3),
    (1.1, 1.3, 1.3),
    (VCE_MAX * (1 + PAST), VCE_MAX * 0.8, VCE_MAX * (1 + PAST)),
    (VCE_MAX * 0.8, VCE_MAX * (1 - PAST), VCE_MAX * (1 - PAST)),
])
def test_swing_greatest_vce(tmp_path, vce_a, vce_1, highest):
    found = run_fake(tmp_path, "swing.sp", vce_a=vce_a, vce_1=vce_1)
    assert found["vce_max_v"] == pytest.approx(highest, abs=1e-4)
    assert limits.meets("ccccta", "vce_max", found["vce_max_v"]) == (highest <= VCE_MAX)
    assert found["vce_min_v"] == pytest.approx(Q3_LOW, abs=1e-4)
    assert found["vce_max_v_q3"] == pytest.approx(Q3_HIGH, abs=1e-4)


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(spice.BenchError, match="failed"):
        spice.run("rx.sp", tmp_path / "run", netlists=empty)


def test_garbled_netlist_fails(tmp_path):
    folder = fake(tmp_path)
    path = folder / "ccccta.spice"
    path.write_text(path.read_text().replace(" ON2 IB ", " IB "))
    with pytest.raises(spice.BenchError):
        spice.run("gm.sp", tmp_path / "run", netlists=folder)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="no such deck"):
        spice.run("absent.sp", tmp_path)


def test_nokit_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="nokit"):
        spice.run("rx.sp", tmp_path, kit="nokit")


@pytest.mark.parametrize("line", ["err_pct = nan", "err_pct = 1.2.3", "err_pct = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(spice.BenchError, match="not a number"):
        spice.figures(f"rx_ohm_2u = 6466\n{line}\n")


# ============================================================================
# Simulator options
# ============================================================================

def test_runner_options_are_the_signoff_options():
    options = tomllib.loads((spice.ROOT / "signoff/biquad.toml").read_text())["spice"]["options"]
    assert spice.OPTIONS == options


def test_runner_writes_its_options_beside_the_deck(tmp_path):
    decks = spice.prepare(tmp_path)
    assert f"option {spice.OPTIONS}" in (decks / ".spiceinit").read_text().splitlines()
