# ============================================================================
# test_caps_bench.py
# The biquad caps bench against hand values
# ============================================================================

import re

import pytest

from gurnard_sizer import spice

import limits

ROOT     = spice.ROOT
NETLIST  = ROOT / "netlist/biquad.spice"
OWN_ROWS = ROOT / "signoff/biquad.toml"

# ============================================================================
# Limit and hand values
# ============================================================================

CAPS    = limits.limit("biquad", "caps", OWN_ROWS)[1]      # %, largest
PAST    = 0.01                  # step past a limit, relative
NOMINAL = 10e-12                # F, C1 and C2 of the specification

# cap_cmim at cap_typ: 1.5 fF/um2 of area and 40 aF/um of perimeter
AREA_F_UM2      = 1.5e-15
PERIMETER_F_UM  = 40e-18
UNITS           = 20            # units of C1 and of C2
UNIT_SIDE_UM    = 18.2          # each unit square
HAND_REL        = 0.005         # reading against the hand value


def unit_capacitance(width_um, length_um=UNIT_SIDE_UM):
    """One cap_cmim unit at cap_typ, F."""
    return AREA_F_UM2 * width_um * length_um + PERIMETER_F_UM * 2 * (width_um + length_um)


def width_for(capacitance, length_um=UNIT_SIDE_UM):
    """Unit width in um that gives capacitance over UNITS units."""
    return ((capacitance / UNITS - 2 * PERIMETER_F_UM * length_um)
            / (AREA_F_UM2 * length_um + 2 * PERIMETER_F_UM))


def deviation(capacitance):
    """100*|C/10 pF - 1|."""
    return 100 * abs(capacitance / NOMINAL - 1)


# 20*(18.2^2*1.5 fF + 4*18.2*40 aF) = 9.995 pF
HAND = UNITS * unit_capacitance(UNIT_SIDE_UM)

# ============================================================================
# Netlists
# ============================================================================

def netlist_with(folder, c1=None, c2=None):
    """A netlist folder holding netlist/biquad.spice with C1 or C2 set to a
    capacitance by the width of its units."""
    text = NETLIST.read_text()
    for name, capacitance in (("C1", c1), ("C2", c2)):
        if capacitance is None:
            continue
        text, count = re.subn(rf"(?m)^(X{name}U\d+\s+{name}\s+VSS\s+cap_cmim\s+w=)\S+",
                              rf"\g<1>{width_for(capacitance):.6f}u", text)
        assert count == UNITS, name
    folder.mkdir(parents=True)
    (folder / "biquad.spice").write_text(text)
    return folder


def run(tmp_path, **values):
    """Figures of caps.sp in tmp_path/run, on the netlist with C1 or C2 set."""
    return spice.run("caps.sp", tmp_path / "run", netlists=netlist_with(tmp_path / "netlist", **values))


# ============================================================================
# Real netlist at tt
# ============================================================================

def test_hand_value():
    assert HAND == pytest.approx(9.995e-12, abs=0.001e-12)


def test_real_netlist_against_hand_value(tmp_path):
    found = spice.run("caps.sp", tmp_path)
    assert found["c1_f"] == pytest.approx(HAND, rel=HAND_REL)
    assert found["c2_f"] == pytest.approx(HAND, rel=HAND_REL)
    assert found["cap_dev_pct"] == pytest.approx(deviation(HAND), abs=100 * HAND_REL)
    assert limits.meets("biquad", "caps", found["cap_dev_pct"], OWN_ROWS)


def test_missing_capacitor_subcircuit_fails(tmp_path):
    text = NETLIST.read_text()
    start, end = text.index(".subckt capacitors"), text.index(".ends capacitors")
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "biquad.spice").write_text(text[:start] + text[end + len(".ends capacitors"):])
    with pytest.raises(spice.BenchError, match="unknown subckt.*capacitors"):
        spice.run("caps.sp", tmp_path / "run", netlists=folder)


# ============================================================================
# Larger deviation of C1 and C2, both orders
# ============================================================================

UNEQUAL = {
    #                 C1, relative   C2, relative   largest %
    "c1_off":        (+0.05,         0.0,           5.0),
    "c2_off":        (0.0,           -0.05,         5.0),
    "c1_larger":     (+0.05,         -0.03,         5.0),
    "c2_larger":     (+0.03,         -0.05,         5.0),
}


@pytest.mark.parametrize("case", UNEQUAL)
def test_larger_deviation_in_both_orders(tmp_path, case):
    c1, c2, largest = UNEQUAL[case]
    found = run(tmp_path, c1=NOMINAL * (1 + c1), c2=NOMINAL * (1 + c2))
    assert found["c1_f"] == pytest.approx(NOMINAL * (1 + c1), rel=1e-4)
    assert found["c2_f"] == pytest.approx(NOMINAL * (1 + c2), rel=1e-4)
    assert found["cap_dev_pct"] == pytest.approx(largest, abs=0.01)


# ============================================================================
# Just past and just inside the limit
# ============================================================================

# case: capacitor, sense and side; side +1 past the limit, -1 inside it
NEAR_LIMIT = {
    #                  capacitor  sense  side
    "c1_high_past":    ("c1",     +1,    +1),
    "c1_low_inside":   ("c1",     -1,    -1),
    "c2_low_past":     ("c2",     -1,    +1),
    "c2_high_inside":  ("c2",     +1,    -1),
}


@pytest.mark.parametrize("case", NEAR_LIMIT)
def test_caps_near_its_limit(tmp_path, case):
    capacitor, sense, side = NEAR_LIMIT[case]
    percent = CAPS * (1 + side * PAST)
    found = run(tmp_path, **{capacitor: NOMINAL * (1 + sense * percent / 100)})
    assert found["cap_dev_pct"] == pytest.approx(percent, abs=0.01)
    assert limits.meets("biquad", "caps", found["cap_dev_pct"], OWN_ROWS) == (side < 0)
