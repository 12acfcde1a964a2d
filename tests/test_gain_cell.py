# ============================================================================
# test_gain_cell.py
# Gain cell of ccccta_in against its linear law
# ============================================================================

import re

import pytest

from gurnard_sizer import model, netlist, spice

from sizes_text import without_table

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


def render_merged(folder):
    """ccccta_in with each gain-cell position merged into one Nx = 4 device.

    The committed cell's 16 instances a position fail this bench's first
    operating point (doc/biquad.md, section 4.4); the merged copy keeps
    every MOS size, so it still holds the MOS path to the law.
    """
    text = without_table("npn.instances")(SIZES.read_text())
    text = re.sub(r"(?m)^(follower|gain)(\s*)= 1\b", r"\1\2= 4", text)
    folder.mkdir(parents=True)
    sizes = folder / "ccccta_in.toml"
    sizes.write_text(text)
    netlist.write(sizes, folder / "ccccta_in.spice")
    return folder


def figures(found):
    """The bench's figures; its failure raised in the test that reads them."""
    if isinstance(found, spice.BenchError):
        raise found
    return found


# The committed cell's first operating point fails (doc/biquad.md, section
# 4.4): each test that reads it is an expected failure, listed as
# tests:gain_cell_operating_point in signoff/pending
OP_FAILS = pytest.mark.xfail(strict=True, raises=spice.BenchError,
                             reason="benches/gain_cell.sp's first operating point fails on the "
                                    "16 instances a position: listed as "
                                    "tests:gain_cell_operating_point in signoff/pending")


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
    try:
        return spice.run(DECK, folder / "run", netlists=render(folder / "netlist"))
    except spice.BenchError as error:
        return error


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_cell_merged")
    return spice.run(DECK, folder / "run", netlists=render_merged(folder / "netlist"))


# ============================================================================
# Bench arithmetic
# ============================================================================

@OP_FAILS
def test_bench_runs_at_the_code_currents(found):
    found = figures(found)
    assert found["gain_law"] == pytest.approx(GAIN_LAW, rel=1e-4)


@OP_FAILS
def test_pair_law_beside_it_matches_the_model(found):
    found = figures(found)
    # the pair's own tangent at Ix = 0 is IS*Ix/(4*IB), the gain-cell law
    for point in POINTS:
        ix = found[f"ix_a_{point}"]
        expected = 100 * (model.pair_output(ix, IB, IS) / model.gain_cell_output(ix, IB, IS) - 1)
        assert found[f"pair_pct_{point}"] == pytest.approx(expected, abs=0.01), point


@OP_FAILS
def test_sweep_reaches_ninety_percent_of_the_limit(found):
    found = figures(found)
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


@OP_FAILS
def test_small_signal_gain_is_is_over_four_ib(found):
    found = figures(found)
    assert gain_holds(found["gain"]), f"gain {found['gain']:.4f} against {GAIN_LAW:.4f}"


# ============================================================================
# Linearity to 90 % of the class-A limit
# ============================================================================

@OP_FAILS
def test_linear_law_holds_to_ninety_percent(found):
    found = figures(found)
    print()
    print(table(found))
    assert found["deviation_pct"] <= LINEAR_PCT


@OP_FAILS
def test_pair_law_fails_where_the_gain_cell_is_measured(found):
    found = figures(found)
    # review finding 2: the pair bends far past 1 % over the same range
    assert found["pair_pct"] > 10 * LINEAR_PCT


# ============================================================================
# Past the class-A limit
# ============================================================================

@OP_FAILS
def test_law_fails_past_the_class_a_limit(found):
    found = figures(found)
    # the X follower runs dry: Ix stops short of the asked -110 %
    assert found["past_ix_a"] > -PAST * FULL
    assert abs(found["past_pct"]) > LINEAR_PCT
    with pytest.raises(model.ModelError, match="class-A"):
        model.gain_cell_output(-PAST * FULL, IB, IS)


# ============================================================================
# The merged copy: the MOS path against the law
# ============================================================================

def test_merged_copy_keeps_the_mos_sizes(tmp_path):
    def mos_lines(text):
        return sorted(line for line in text.splitlines() if "sg13_hv_" in line)
    committed = netlist.render(SIZES)
    copy = (render_merged(tmp_path / "netlist") / "ccccta_in.spice").read_text()
    assert mos_lines(copy) == mos_lines(committed)
    assert len(re.findall(r"(?m)^XQ[3FDO]\s.*Nx=4", copy)) == 4


def test_merged_copy_gain_is_is_over_four_ib(merged):
    assert merged["residual_a"] < RESIDUAL * FULL
    assert gain_holds(merged["gain"]), f"gain {merged['gain']:.4f} against {GAIN_LAW:.4f}"


def test_merged_copy_linearity(merged):
    # printed for doc/biquad.md, section 6.3; the committed cell's own case
    # above is the one judged against 1 %
    print()
    print(table(merged))
    assert merged["deviation_pct"] < 10 * LINEAR_PCT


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
