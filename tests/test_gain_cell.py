# ============================================================================
# test_gain_cell.py
# Gain cell of ccccta_in against its linear law
# ============================================================================

import pytest

from gurnard_sizer import model, netlist, spice

ROOT  = spice.ROOT
SIZES = ROOT / "sizes/ccccta_in.toml"
DECK  = "gain_cell.sp"

# ============================================================================
# Code currents and limits
# ============================================================================

# 5 MHz and Q = 1 codes at 27 C, as benches/gain_cell.sp sets them
IB         = 4.06e-6            # A
IS         = 16.25e-6           # A
FULL       = 2 * IB             # class-A limit of Ix, A
GAIN_LAW   = IS / (4 * IB)

# Linearity: |O - O0 - gain*Ix| against |gain*Ix| at each Ix, stricter than
# against full scale IS/2 wherever |gain*Ix| < IS/2
LINEAR_PCT = 1.0                # %, largest
REACH      = 0.9                # of the class-A limit
GAIN_SPAN  = 0.15               # relative; a factor of 2 lies far outside
RESIDUAL   = 0.005              # of 2*IB, Ix off its target
PAST       = 1.1                # of the class-A limit, asked past it

POINTS = [f"minus_{step}" for step in range(90, 0, -10)] + \
         [f"plus_{step}" for step in range(10, 100, 10)]

# ============================================================================
# Helpers
# ============================================================================


def render(folder):
    """A netlist folder holding ccccta_in rendered from its sizes."""
    netlist.write(SIZES, folder / "ccccta_in.spice")
    return folder


def gain_holds(gain):
    """True for a small-signal gain within GAIN_SPAN of IS/(4*IB)."""
    return abs(gain / GAIN_LAW - 1) <= GAIN_SPAN


def table(found):
    """Rows of Ix, the gain-cell O, the linear law and the pair law, in uA."""
    head = (f"{'Ix/2IB %':>9} {'Ix uA':>9} {'O uA':>9} {'tangent':>9} {'IS*Ix/4IB':>10} "
            f"{'pair uA':>9} {'O dev %':>8} {'pair dev %':>10}")
    rows = [head, "-" * len(head)]
    for point in POINTS:
        ix = found[f"ix_a_{point}"]
        tangent = found["offset_a"] + found["gain"] * ix
        rows.append(f"{100 * ix / FULL:9.2f} {1e6 * ix:9.4f} {1e6 * found[f'o_a_{point}']:9.4f} "
                    f"{1e6 * tangent:9.4f} {1e6 * model.gain_cell_output(ix, IB, IS):10.4f} "
                    f"{1e6 * model.pair_output(ix, IB, IS):9.4f} "
                    f"{found[f'deviation_pct_{point}']:8.3f} {found[f'pair_pct_{point}']:10.2f}")
    rows.append(f"gain {found['gain']:.4f} against IS/(4*IB) = {GAIN_LAW:.4f}, "
                f"offset O0 = {1e6 * found['offset_a']:.4f} uA, "
                f"largest deviation {found['deviation_pct']:.3f} % (pair law "
                f"{found['pair_pct']:.2f} %)")
    return "\n".join(rows)


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_cell")
    return spice.run(DECK, folder / "run", netlists=render(folder / "netlist"))


# ============================================================================
# Bench arithmetic
# ============================================================================

def test_bench_runs_at_the_code_currents(found):
    assert found["gain_law"] == pytest.approx(GAIN_LAW, rel=1e-4)


def test_pair_law_beside_it_matches_the_model(found):
    # the pair's own tangent at Ix = 0 is IS*Ix/(4*IB), the gain-cell law
    for point in POINTS:
        ix = found[f"ix_a_{point}"]
        expected = 100 * (model.pair_output(ix, IB, IS) / model.gain_cell_output(ix, IB, IS) - 1)
        assert found[f"pair_pct_{point}"] == pytest.approx(expected, abs=0.01), point


def test_sweep_reaches_ninety_percent_of_the_limit(found):
    assert found["residual_a"] < RESIDUAL * FULL
    assert found["ix_a_minus_90"] == pytest.approx(-REACH * FULL, abs=RESIDUAL * FULL)
    assert found["ix_a_plus_90"] == pytest.approx(REACH * FULL, abs=RESIDUAL * FULL)


# ============================================================================
# Small-signal gain
# ============================================================================

@pytest.mark.parametrize("factor, holds", [(1.0, True), (1.14, True), (0.86, True),
                                           (2.0, False), (0.5, False)])
def test_gain_limit_catches_a_factor_of_two(factor, holds):
    assert gain_holds(factor * GAIN_LAW) is holds


def test_small_signal_gain_is_is_over_four_ib(found):
    assert gain_holds(found["gain"]), f"gain {found['gain']:.4f} against {GAIN_LAW:.4f}"


# ============================================================================
# Linearity to 90 % of the class-A limit
# ============================================================================

@pytest.mark.xfail(strict=True, reason="1.37 % of gain*Ix at -90 % of 2*IB (1.11 % at -80 %, "
                                       "-0.81 % at +90 %): listed as tests:gain_cell_linearity "
                                       "in signoff/pending")
def test_linear_law_holds_to_ninety_percent(found):
    print()
    print(table(found))
    assert found["deviation_pct"] <= LINEAR_PCT


def test_pair_law_fails_where_the_gain_cell_is_measured(found):
    # review finding 2: the pair bends far past 1 % over the same range
    assert found["pair_pct"] > 10 * LINEAR_PCT


# ============================================================================
# Past the class-A limit
# ============================================================================

def test_law_fails_past_the_class_a_limit(found):
    # the X follower runs dry: Ix stops short of the asked -110 %
    assert found["past_ix_a"] > -PAST * FULL
    assert abs(found["past_pct"]) > LINEAR_PCT
    with pytest.raises(model.ModelError, match="class-A"):
        model.gain_cell_output(-PAST * FULL, IB, IS)


# ============================================================================
# Missing, garbled or wrong-kit input fails
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(spice.BenchError, match="include file"):
        spice.run(DECK, tmp_path / "run", netlists=empty)


def test_truncated_netlist_fails(tmp_path):
    folder = render(tmp_path / "netlist")
    path = folder / "ccccta_in.spice"
    text = path.read_text()
    path.write_text(text[:text.index("* Transconductor")])
    with pytest.raises(spice.BenchError, match=r"\.ends"):
        spice.run(DECK, tmp_path / "run", netlists=folder)


def test_garbled_netlist_fails(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "ccccta_in.spice").write_text("lorem ipsum\n\x00\x01 dolor\n")
    with pytest.raises(spice.BenchError, match="unknown subckt"):
        spice.run(DECK, tmp_path / "run", netlists=folder)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="nokit"):
        spice.run(DECK, tmp_path / "run", netlists=render(tmp_path / "netlist"), kit="nokit")
