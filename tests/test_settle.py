# ============================================================================
# test_settle.py
# Shared settle and fo-Q scripts of the biquad benches
# ============================================================================

import re

import pytest

from gurnard_sizer import model, netlist, spice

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
}

# IB2 at the 5 MHz code and trim code 7, 27 C: the stand-in's fo follows it
CODES  = netlist.load_top(ROOT / "sizes/biquad.toml")["codes"]
IB2_FO = model.code_currents(10, 1, CODES["r2"], CODES["k1"], CODES["k3"],
                             trim=model.trim_factor(model.TRIM_MIDDLE)).ib2

# stand-in parameters that let each deck run to its settle step
STAND_IN = {
    "ac.sp":     {},
    "tune.sp":   {"ib2_fo": IB2_FO},
    "supply.sp": {"ib2_fo": IB2_FO},
    "thd.sp":    {},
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

@pytest.mark.parametrize("deck, count", [("ac.sp", 3), ("tune.sp", 1), ("biquad_trim.inc", 1)])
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
