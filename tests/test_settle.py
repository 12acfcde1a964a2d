# ============================================================================
# test_settle.py
# Shared settle and fo-Q scripts of the biquad benches
# ============================================================================

import re

import pytest

from gurnard_sizer import model, netlist, spice

import limits
import stand_in

ROOT    = spice.ROOT
BENCHES = ROOT / "benches"
SETTLE  = "source $ROOT/benches/biquad_settle.ctl"
FO_Q    = "source $ROOT/benches/biquad_fo_q.ctl"
RING    = 2e-3                  # V peak to peak, twice the benches' bound

# decks that settle P, and the code pairs that each holds
DECKS = {
    "ac.sp":           ("10", "1 3 0"),
    "tune.sp":         ("1 21", "1"),
    "supply.sp":       ("20", "3"),
    "thd.sp":          ("10", "1"),
    "biquad_swing.sp": ("1 21", "1"),
    "offset.sp":       ("10", "1"),
    "settle.sp":       ("1 11 21", "0 1 3"),
    "settle_grid.sp":  (" ".join(str(code) for code in range(1, 22)), "0 1 2 3"),
}

# IB2 at the 5 MHz code and the middle trim code, 27 C: the stand-in's fo follows it
CODES  = netlist.load_top(ROOT / "sizes/biquad.toml")["codes"]
IB2_FO = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                             trim=model.trim_factor(model.TRIM_MIDDLE)).ib2

# stand-in parameters that let each deck run to its settle step
STAND_IN = {
    "ac.sp":     {},
    "tune.sp":   {"ib2_fo": IB2_FO},
    "supply.sp": {"ib2_fo": IB2_FO},
    "thd.sp":    {},
    "offset.sp": {},
}


def control(deck):
    """Text of the .control blocks of a deck, comments dropped."""
    text = (BENCHES / deck).read_text()
    blocks = re.findall(r"(?ms)^\.control\n(.*?)^\.endc", text)
    assert blocks, deck
    return [line.strip() for block in blocks for line in block.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


# ============================================================================
# One settle block, sourced by every deck
# ============================================================================

@pytest.mark.parametrize("deck", DECKS)
def test_deck_sources_the_settle_script_last(deck):
    lines = control(deck)
    assert lines.count(SETTLE) == 1
    fo_codes, q_codes = DECKS[deck]
    assert f"set settle_fo_codes = ( {fo_codes} )" in lines
    assert f"set settle_q_codes = ( {q_codes} )" in lines
    # only the idd_sense verdict of supply.sp may follow it
    after = lines[lines.index(SETTLE) + 1:]
    assert all("idd_sense" in line or line == "end" or line.startswith("if ")
               for line in after), after


@pytest.mark.parametrize("deck", DECKS)
def test_deck_holds_no_settle_copy_of_its_own(deck):
    text = (BENCHES / deck).read_text()
    assert "v(iin)[last]" not in text
    assert "p_unsettled" not in "\n".join(control(deck))
    assert re.search(r"(?m)^IKICK\s+0\s+iin\s+.*pulse\(0 \{kick\} 10n 1n 1n 1n 1\)", text)
    assert re.search(r"(?m)^\.param\s.*\bkick=0\b", text)


def test_script_reads_the_last_quarter():
    text = (BENCHES / "biquad_settle.ctl").read_text()
    assert text.startswith("*ng_script\n")
    assert "let settle_from = 0.75 * settle_stop" in text
    assert "meas tran settle_top max p_moved from=$settle_from to=$settle_to" in text
    assert "meas tran settle_bottom min p_moved from=$settle_from to=$settle_to" in text


# ============================================================================
# One fo and Q measure, sourced where fo is read
# ============================================================================

@pytest.mark.parametrize("deck, count", [("ac.sp", 4), ("tune.sp", 3), ("biquad_trim.inc", 2)])
def test_fo_q_measure_is_sourced(deck, count):
    text = (BENCHES / deck).read_text()
    assert text.count(FO_Q) == count
    assert "meas ac f_low" not in text
    assert "meas ac f_high" not in text


# ============================================================================
# A ring that ends at its start value fails each deck
# ============================================================================

@pytest.mark.parametrize("deck", STAND_IN)
def test_ring_fails_each_deck(tmp_path, deck):
    netlists = stand_in.netlist_folder(tmp_path / "standin", p_ring=RING, **STAND_IN[deck])
    with pytest.raises(spice.BenchError, match="p_unsettled"):
        spice.run(deck, tmp_path / "run", netlists=netlists)


@pytest.mark.parametrize("deck", STAND_IN)
def test_no_ring_passes_each_deck(tmp_path, deck):
    netlists = stand_in.netlist_folder(tmp_path / "standin", **STAND_IN[deck])
    found = spice.run(deck, tmp_path / "run", netlists=netlists)
    assert 0 <= found["p_settle_v"] < 0.05e-3
    assert 0 <= found["p_shift_v"] < 0.05e-3


# ============================================================================
# settle.sp: figures at each pair, judged by its row
# ============================================================================

SETTLE_P    = limits.limit("biquad", "settle_p", ROOT / "signoff/biquad.toml")[1]      # V
SHORT_PAIRS = [(fo, q) for fo in (1, 11, 21) for q in (0, 1, 3)]
RECORD      = 600e-9            # s, settle.sp's record
# lines of meas: name, value, time of the peak
PEAK        = re.compile(r"^(settle_top|settle_bottom)\s*=\s*(\S+)\s+at=\s*(\S+)", re.MULTILINE)


def run_settle(folder, **values):
    """Figures of settle.sp on the stand-in with its parameters set."""
    netlists = stand_in.netlist_folder(folder / "standin", **values)
    return spice.run("settle.sp", folder / "run", netlists=netlists)


def pair_swings(found):
    """{(fo code, Q code): swing} of the short list."""
    return {(fo, q): found[f"p_settle_v_f{fo}_q{q}"] for fo, q in SHORT_PAIRS}


def test_settle_options_set_before_the_source_line():
    lines = control("settle.sp")
    before = lines[:lines.index(SETTLE)]
    for option in ("set settle_stop = 600e-9", "set settle_each", "set settle_judged"):
        assert option in before


def test_settle_grid_deck_is_settle_with_other_lists():
    # from the first .lib line on, only the list lines may differ
    short, grid = ((BENCHES / deck).read_text() for deck in ("settle.sp", "settle_grid.sp"))
    body = [text[text.index("\n.lib "):].splitlines() for text in (short, grid)]
    differ = [(a, b) for a, b in zip(*body) if a != b]
    assert len(body[0]) == len(body[1])
    assert [a.split("=")[0].strip() for a, _ in differ if not a.startswith("*")] == \
        ["set settle_fo_codes", "set settle_q_codes"]
    assert all(a.startswith("*") and b.startswith("*") for a, b in differ if a.startswith("*"))


def test_settle_bench_in_the_configuration():
    text = (ROOT / "signoff/biquad.toml").read_text()
    assert re.search(r'name\s*=\s*"settle"\ndeck\s*=\s*"benches/settle.sp"', text)
    assert re.search(r'figure\s*=\s*"settle.p_settle_v"', text)
    assert SETTLE_P == 1e-3


def test_settle_no_ring_reads_every_pair(tmp_path):
    found = run_settle(tmp_path)
    swings = pair_swings(found)
    assert found["trim_code"] >= 0
    assert 0 <= found["p_settle_v"] < 0.05e-3
    assert found["p_settle_v"] == pytest.approx(max(swings.values()), rel=1e-5)
    assert 0 <= found["p_shift_v"] < 0.05e-3
    # each pair once, none outside the short list
    assert sorted(name for name in found if name.startswith("p_settle_v_f")) == \
        sorted(f"p_settle_v_f{fo}_q{q}" for fo, q in SHORT_PAIRS)


def test_settle_reads_the_last_quarter_of_600_ns(tmp_path):
    run_settle(tmp_path, p_ring=RING)
    log = (tmp_path / "run/settle.log").read_text()
    peaks = PEAK.findall(log)
    # a top and a bottom at every pair, each within 450 ns to 600 ns
    assert len(peaks) == 2 * len(SHORT_PAIRS)
    assert all(0.75 * RECORD <= float(time) <= RECORD for _, _, time in peaks)


def test_settle_ring_is_printed_not_voided(tmp_path):
    # 2 mV peak to peak, back at its start value at the record's end
    found = run_settle(tmp_path, p_ring=RING)
    assert found["p_settle_v"] == pytest.approx(RING, rel=0.005)
    assert found["p_settle_v"] > SETTLE_P
    assert found["p_shift_v"] < 0.01 * SETTLE_P
    assert all(swing == pytest.approx(RING, rel=0.005) for swing in pair_swings(found).values())
    assert not limits.meets("biquad", "settle_p", found["p_settle_v"], ROOT / "signoff/biquad.toml")


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_settle_ring_near_the_row(tmp_path, side):
    ring = SETTLE_P * (1 + side * 0.02)
    found = run_settle(tmp_path, p_ring=ring)
    assert found["p_settle_v"] == pytest.approx(ring, rel=0.005)
    assert side * (found["p_settle_v"] - SETTLE_P) > 0
    assert limits.meets("biquad", "settle_p", found["p_settle_v"], ROOT / "signoff/biquad.toml") == (side < 0)


# a ring at fo code 1 (its Q = 0.5 and Q = 1 codes), read before one at fo
# code 21 and the Q = 4 code; the larger kept in both orders
UNEQUAL_PAIRS = {
    "first_larger":  {"p_ring": 0.9e-3, "p_ring_fo": 1, "p_ring_q4": 0.5e-3, "p_ring_q4_fo": 21},
    "second_larger": {"p_ring": 0.5e-3, "p_ring_fo": 1, "p_ring_q4": 0.9e-3, "p_ring_q4_fo": 21},
}
RINGING = ((1, 0), (1, 1), (21, 3))


@pytest.mark.parametrize("case", UNEQUAL_PAIRS)
def test_settle_keeps_the_worst_pair_in_both_orders(tmp_path, case):
    values = UNEQUAL_PAIRS[case]
    found = run_settle(tmp_path, **values)
    swings = pair_swings(found)
    assert swings[(1, 0)] == pytest.approx(values["p_ring"], rel=0.005)
    assert swings[(1, 1)] == pytest.approx(values["p_ring"], rel=0.005)
    assert swings[(21, 3)] == pytest.approx(values["p_ring_q4"], rel=0.005)
    # every other pair rings not at all
    assert all(swing < 0.05e-3 for pair, swing in swings.items() if pair not in RINGING)
    assert found["p_settle_v"] == pytest.approx(0.9e-3, rel=0.005)
