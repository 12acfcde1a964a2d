# ============================================================================
# test_biquad_bench_inputs.py
# Every biquad bench fails on a missing or truncated netlist
# ============================================================================

import pytest

from gurnard_sizer import spice

import stand_in

DECKS   = ["ac.sp", "tune.sp", "supply.sp", "thd.sp", "noise.sp", "biquad_swing.sp", "offset.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_missing_netlist_fails(tmp_path, deck):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(spice.BenchError, match="include file"):
        spice.run(deck, tmp_path / "run", netlists=empty)


@pytest.mark.parametrize("deck", DECKS)
def test_truncated_netlist_fails(tmp_path, deck):
    folder = tmp_path / "standin"
    folder.mkdir()
    text = stand_in.STANDIN.read_text()
    (folder / "biquad.spice").write_text(text[:text.index("* CCCCTA2")])
    with pytest.raises(spice.BenchError, match=r"\.ends"):
        spice.run(deck, tmp_path / "run", netlists=folder)
