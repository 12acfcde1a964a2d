# ============================================================================
# test_supply_bench.py
# The biquad supply bench against the stand-in
# ============================================================================

import math

import pytest

from gurnard_sizer import model, netlist, spice

import limits
import stand_in

ROOT    = spice.ROOT
SIZES   = ROOT / "sizes/biquad.toml"

# ============================================================================
# Codes and limit of the row that supply.sp serves
# ============================================================================

FO_CODE  = 20                   # 10 MHz
Q_CODES  = (0, 1, 2, 3)
IDD_MAX  = limits.limit("biquad", "idd_10mhz")[1]   # A, highest over the Q codes
PAST     = 0.01                 # step past a limit, relative
# fo of the stand-in holds at 5 MHz, so the trim keeps its middle code
TRIM     = 7

# ============================================================================
# Stand-in: VDD current known per Q code
# ============================================================================

TOP    = netlist.load_top(SIZES)
CODES  = TOP["codes"]
BUDGET = TOP["stand_in"]["bias_budget"]
# IB2 at the 5 MHz code and the middle trim code, 27 C: fo of the stand-in follows
# IB2 and Q takes q_above at code 20 (tests/test_tune_bench.py)
IB2_FO = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                             trim=model.trim_factor(model.TRIM_MIDDLE)).ib2


def bias_currents(q_code, trim_code=TRIM):
    """Pin currents of benches/biquad_bias.inc at fo code 20, trimmed, 27 C."""
    currents = model.sized_code_currents(CODES, FO_CODE, q_code, trim=model.trim_factor(trim_code))
    return (currents.ib1, currents.is1, currents.ib2, currents.is2, currents.ib3, currents.is3)


def known(q_code, idd_ib1=0.0, idd_is1=0.0, trim_code=TRIM):
    """VDD current of the stand-in and its bias: pins, the bias cell's budget, load."""
    ib1, is1, ib2, is2, ib3, is3 = bias_currents(q_code, trim_code)
    # the cascode gate replicas draw from VREP, outside VDD; the budget
    # load stands for the bias cell at 27 C and res_typ
    return ib1 + is1 + ib2 + is2 + ib3 + is3 + BUDGET + idd_ib1 * ib1 + idd_is1 * is1


def load_for(idd):
    """idd_ib1 that puts the VDD current at the Q = 1 code at idd; near 1 mA
    the load makes that code, the one of the largest IB1, the highest."""
    return (idd - known(1)) / bias_currents(1)[0]


def run(tmp_path, name="standin", **values):
    """Figures of supply.sp in tmp_path/run on the stand-in with its parameters set."""
    return spice.run("supply.sp", tmp_path / "run", netlists=stand_in.netlist_folder(tmp_path / name, **values))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run(tmp_path_factory.mktemp("nominal"))


# ============================================================================
# VDD current at each Q code, nominal stand-in
# ============================================================================

def test_trim_keeps_the_first_trial(nominal):
    assert nominal["trim_code"] == TRIM


@pytest.mark.parametrize("q_code", Q_CODES)
def test_idd_at_each_q_code(nominal, q_code):
    # positive: a lost sign of I(VDD) fails here
    assert nominal[f"idd_a_q{q_code}"] == pytest.approx(known(q_code), rel=1e-3)


# ============================================================================
# Highest over the Q codes, first and last in the sweep
# ============================================================================

# With no load the Q = 0.5 code draws the most, as the core does: below
# Q = 1 the map raises IS1 and IS3 (doc/design.md, section 3.2)
LOADS = {
    #                   idd_ib1  idd_is1  highest Q code
    "highest_first":   (0.0,     0.0,     0),
    "highest_second":  (20.0,    0.0,     1),
    "highest_last":    (0.0,     -3.0,    3),
}


@pytest.mark.parametrize("case", LOADS)
def test_highest_over_q_codes(tmp_path, case):
    idd_ib1, idd_is1, highest = LOADS[case]
    expected = {code: known(code, idd_ib1, idd_is1) for code in Q_CODES}
    assert max(expected, key=expected.get) == highest
    found = run(tmp_path, idd_ib1=idd_ib1, idd_is1=idd_is1)
    for code in Q_CODES:
        assert found[f"idd_a_q{code}"] == pytest.approx(expected[code], rel=1e-3)
    assert found["idd_a"] == pytest.approx(expected[highest], rel=1e-3)


# ============================================================================
# Just past the limit, and just inside it
# ============================================================================

@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_near_the_limit(tmp_path, side):
    idd = IDD_MAX * (1 + side * PAST)
    found = run(tmp_path, idd_ib1=load_for(idd))
    assert found["idd_a"] == pytest.approx(idd, rel=1e-3)
    assert side * (found["idd_a"] - IDD_MAX) > 0
    assert limits.meets("biquad", "idd_10mhz", found["idd_a"]) == (side < 0)


# ============================================================================
# Runaway P and wrong sense fail
# ============================================================================

def test_runaway_p_fails(tmp_path):
    # Q of -0.4 at the Q = 4 code: P grows without bound after the pulse,
    # past any level of v(iin) that a measure might wait for
    with pytest.raises(spice.BenchError, match="p_unsettled"):
        run(tmp_path, ib2_fo=IB2_FO, q_above=-0.1)


def test_current_into_vdd_fails(tmp_path):
    # the load returns more than the bias draws at every Q code
    with pytest.raises(spice.BenchError, match="idd_sense"):
        run(tmp_path, idd_ib1=-100)


# ============================================================================
# Real netlist at tt, once for the module
# ============================================================================

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return spice.run("supply.sp", tmp_path_factory.mktemp("real"))


def test_real_netlist_figures(real):
    idd = [real[f"idd_a_q{code}"] for code in Q_CODES]
    assert all(math.isfinite(value) for value in idd)
    # the core draws on top of its bias, and less than 10 mA in all
    trim_code = int(real["trim_code"])
    for code, value in zip(Q_CODES, idd):
        assert known(code, trim_code=trim_code) < value < 10e-3, code
    assert real["idd_a"] == pytest.approx(max(idd), rel=1e-5)
    assert 0 <= real["p_settle_v"] <= 1e-3
