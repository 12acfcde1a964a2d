# ============================================================================
# test_code_map.py
# Bench bias stand-in against the model's code map
# ============================================================================

"""benches/biquad_bias.inc at fo codes 1 to 21 and each Q code, against
model.code_currents; the bias cell's budget load against its hand value;
the DAMP pin and the damper's second snubber from the netlist's operating point."""

import math
import shutil

import pytest

from gurnard_sizer import model, netlist, spice

ROOT  = spice.ROOT
SIZES = ROOT / "sizes/biquad.toml"
TOP   = netlist.load_top(SIZES)
CODES = TOP["codes"]

FO_CODES = (1, 10, 11, 15, 21)
Q_CODES  = (0, 1, 2, 3)
TRIM     = 6                    # factor 0.991
PINS     = ("ib1", "is1", "ib2", "is2", "ib3", "is3")

# ============================================================================
# Decks
# ============================================================================

STAND_IN_DECK = """stand-in code map bench: pin currents, budget and DAMP at each code
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include biquad_bias.inc
.param vdd=3.3 fo_code=10 q_code=1 trim_code={trim}
VDD     vdd     0       {{vdd}}
* pins into fixed levels, as the cells' diodes hold them
{loads}
.control
foreach fo {fo_codes}
  foreach q {q_codes}
    alterparam fo_code = $fo
    alterparam q_code = $q
    reset
    op
{prints}
    let damp = v(damp)
    let budget = i(vsbudget)
    let unit = i(vunit)
    echo "damp_f{{$fo}}_q{{$q}} = $&damp"
    echo "budget_f{{$fo}}_q{{$q}} = $&budget"
    echo "unit_f{{$fo}}_q{{$q}} = $&unit"
  end
end
.endc
.end
"""

SWITCH_DECK = """damper switch bench: DAMP and the second snubber at fo codes 10 and 11
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/biquad.spice
.include biquad_bias.inc
.param vdd=3.3 fo_code=15 q_code=1 trim_code={trim}
VDD     vdd     0       {{vdd}}
IIN     0       iin     0
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap damp ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad
.control
foreach fo 10 11
  alterparam fo_code = $fo
  reset
  op
  let inverted = v(xdut.xin.dampn)
  let first = v(xdut.xin.da)
  let second = v(xdut.xin.db)
  echo "damp_inverted_f{{$fo}} = $&inverted"
  echo "first_diode_f{{$fo}} = $&first"
  echo "second_diode_f{{$fo}} = $&second"
end
.endc
.end
"""


def run_deck(folder, name, text):
    """Figures of one deck written beside a copy of benches/."""
    decks = folder / "benches"
    shutil.copytree(ROOT / "benches", decks)
    (decks / name).write_text(text)
    return spice.run(name, folder / "run", benches=decks)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("code_map")
    loads = "\n".join(f"VL{pin.upper()}   {pin}    0       0.7" for pin in PINS)
    prints = "\n".join(f"    let {pin}_now = i(vs{pin})\n"
                       f"    echo \"{pin}_f{{$fo}}_q{{$q}} = $&{pin}_now\"" for pin in PINS)
    text = STAND_IN_DECK.format(trim=TRIM, loads=loads, prints=prints,
                                fo_codes=" ".join(map(str, FO_CODES)),
                                q_codes=" ".join(map(str, Q_CODES)))
    return run_deck(folder, "code_map.sp", text)


# ============================================================================
# Pin currents against the model
# ============================================================================

@pytest.mark.parametrize("fo_code", (1, 10, 11, 21))
@pytest.mark.parametrize("q_code", Q_CODES)
def test_stand_in_pins_follow_the_model(stand_in, fo_code, q_code):
    # the stand-in's Iu is i(VUNIT): its rppd at res_typ, 27 C
    unit = stand_in[f"unit_f{fo_code}_q{q_code}"]
    assert unit == pytest.approx(CODES["unit_current"], rel=2e-3)
    currents = model.sized_code_currents(CODES, fo_code, q_code, trim=model.trim_factor(TRIM))
    scale = unit / CODES["unit_current"]
    for pin in PINS:
        assert stand_in[f"{pin}_f{fo_code}_q{q_code}"] == pytest.approx(
            getattr(currents, pin) * scale, rel=1e-5), pin


@pytest.mark.parametrize("fo_code", (10, 11))
@pytest.mark.parametrize("q_code", Q_CODES)
def test_stand_in_pins_give_the_code_q_and_allpass(stand_in, fo_code, q_code):
    # Q of the pin currents by the model's ideal law, and the AP condition,
    # each side of DAMP_FO_CODE, with the factor of that side
    found = {pin: stand_in[f"{pin}_f{fo_code}_q{q_code}"] for pin in PINS}
    currents = model.Currents(**found)
    b = model.Biquad.from_currents(currents, 10e-12, 10e-12)
    factors = CODES["q_factors_high"] if fo_code >= model.DAMP_FO_CODE else CODES["q_factors"]
    assert model.quality(b) == pytest.approx(model.Q_CODES[q_code] * factors[q_code], rel=1e-3)
    # IB3 at ap_factor times the condition's value: gm3*Rx3 falls by it
    assert model.allpass_error(b) == pytest.approx(1 / CODES["ap_factor"] - 1, abs=1e-5)


def test_supply_currents_hand_value_at_code_20_q_1():
    # Iu 0.8126 uA, N 20, k1 1.81, r2 4.05, k3 0.89, trim 0.991: IS1
    # 29.15 uA, IB1 7.243 uA, IS2 32.41 uA, IB2 8.003 uA, IS3 14.33 uA,
    # IB3 1.781 uA times ap_factor 1.13, 2.012 uA; their sum with the
    # 140 uA budget is 233.2 uA from VDD
    assert (CODES["ap_factor"], CODES["r2"], CODES["k1"], CODES["k3"]) == (1.13, 4.05, 1.81, 0.89)
    currents = model.sized_code_currents(CODES, 20, 1, trim=model.trim_factor(TRIM))
    total = sum(getattr(currents, pin) for pin in PINS) + TOP["stand_in"]["bias_budget"]
    assert total == pytest.approx(233.2e-6, rel=1e-3)


# ============================================================================
# Bias cell's budget
# ============================================================================

def test_budget_load_hand_value(stand_in):
    # 140 uA at res_typ and 27 C, scaled with Iu at every code
    for fo_code in FO_CODES:
        for q_code in Q_CODES:
            budget = stand_in[f"budget_f{fo_code}_q{q_code}"]
            unit = stand_in[f"unit_f{fo_code}_q{q_code}"]
            assert budget == pytest.approx(140e-6, rel=2e-3)
            assert budget / unit == pytest.approx(140e-6 / CODES["unit_current"], rel=1e-5)


# ============================================================================
# DAMP and the damper's second snubber
# ============================================================================

@pytest.mark.parametrize("fo_code, high", [(1, False), (10, False), (11, True),
                                           (15, True), (21, True)])
def test_damp_follows_the_fo_code(stand_in, fo_code, high):
    for q_code in Q_CODES:
        assert stand_in[f"damp_f{fo_code}_q{q_code}"] == pytest.approx(3.3 if high else 0.0)


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("switch"), "switch.sp", SWITCH_DECK.format(trim=TRIM))


def test_second_snubber_is_off_at_code_10_and_on_at_code_11(switch):
    # DAMP inverted drives the leg switch; the diodes sit near one VBE when
    # their leg carries IB1 and near VSS without it
    assert switch["damp_inverted_f10"] > 3.0
    assert switch["damp_inverted_f11"] < 0.3
    assert switch["second_diode_f10"] < 0.3
    assert 0.5 < switch["second_diode_f11"] < 0.9
    for code in (10, 11):
        assert 0.5 < switch[f"first_diode_f{code}"] < 0.9