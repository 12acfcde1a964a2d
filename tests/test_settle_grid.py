# ============================================================================
# test_settle_grid.py
# Table of the biquad's full settle grid
# ============================================================================

import pytest

from gurnard_sizer import settle_grid

BENCH = settle_grid.BENCH
FLOOR = 1e-9                    # V, swing of every pair not set otherwise


def write_run(folder, corner, swings=None, drop=(), lines=()):
    """A run.log of one corner: every pair at FLOOR, swings on top, pairs of drop left out."""
    swings = swings or {}
    text = ["Circuit: settle grid bench", "trim_code = 8"]
    for fo in settle_grid.FO_CODES:
        for q in settle_grid.Q_CODES:
            if (fo, q) not in drop:
                text.append(f"p_settle_v_f{fo}_q{q} = {swings.get((fo, q), FLOOR):.6E}")
    text += list(lines) + ["p_settle_v = 1E-06", "p_shift_v = 1E-08"]
    run = folder / "spec" / BENCH / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text("\n".join(text) + "\n")


def write_grid(folder, swings=None, **options):
    """A run folder with every corner, swings {corner: {pair: value}}."""
    for corner in settle_grid.CORNERS:
        write_run(folder, corner, (swings or {}).get(corner), **options)
    return folder


def fails(folder, capsys, *arguments):
    """The one line of stderr of a run that fails."""
    assert settle_grid.main([str(folder), *arguments]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    return lines[0]


# ============================================================================
# Whole grid
# ============================================================================

def test_whole_grid_prints_each_table(tmp_path, capsys):
    write_grid(tmp_path)
    assert settle_grid.main([str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    for q in settle_grid.Q_CODES:
        assert f"## Q code {q} " in out
    # 21 fo codes in each of 4 tables
    assert out.count("| 21 | ") == 4
    assert "None." in out


# ============================================================================
# Missing or garbled input fails
# ============================================================================

def test_missing_pair_fails(tmp_path, capsys):
    write_grid(tmp_path)
    write_run(tmp_path, "slow_hot", drop=[(17, 2)])
    line = fails(tmp_path, capsys)
    assert "slow_hot" in line and "fo code 17, Q code 2" in line


def test_missing_corner_fails(tmp_path, capsys):
    write_grid(tmp_path)
    (tmp_path / "spec" / BENCH / "fast_hot_low_rcmax" / "run.log").unlink()
    (tmp_path / "spec" / BENCH / "fast_hot_low_rcmax").rmdir()
    assert "corner fast_hot_low_rcmax" in fails(tmp_path, capsys)


def test_missing_log_fails(tmp_path, capsys):
    write_grid(tmp_path)
    (tmp_path / "spec" / BENCH / "tt" / "run.log").unlink()
    assert "no such log" in fails(tmp_path, capsys)


@pytest.mark.parametrize("value", ["abc", "1.2.3", "nan", "-3E-07", ""], ids=str)
def test_garbled_value_fails(tmp_path, capsys, value):
    write_grid(tmp_path)
    write_run(tmp_path, "tt", drop=[(5, 1)], lines=[f"p_settle_v_f5_q1 = {value}"])
    assert "garbled swing" in fails(tmp_path, capsys)


@pytest.mark.parametrize("corner, line, message", [
    ("tt",              "p_settle_v_f5_q1 = 2E-09",                        "printed twice"),
    ("tt",              "p_settle_v_f22_q1 = 2E-09",                       "outside the grid"),
    ("slow_cold_rcmin", "Error: Transient op failed, timestep too small",  "logged an error"),
], ids=["pair_printed_twice", "pair_outside_the_grid", "ngspice_error"])
def test_extra_log_line_fails(tmp_path, capsys, corner, line, message):
    write_grid(tmp_path)
    write_run(tmp_path, corner, lines=[line])
    assert message in fails(tmp_path, capsys)


def test_empty_corner_name_fails(tmp_path, capsys):
    write_grid(tmp_path)
    assert "empty name" in fails(tmp_path, capsys, "--corners", "tt,,slow_hot")


# ============================================================================
# Worst pair, unequal values in both orders
# ============================================================================

# the two pairs of each case in grid order: (3, 1) is read before (17, 2)
ORDERS = {"first_larger":  {(3, 1): 5e-4, (17, 2): 2e-4},
          "second_larger": {(3, 1): 2e-4, (17, 2): 5e-4}}


@pytest.mark.parametrize("case", ORDERS)
def test_worst_pair_in_both_orders(tmp_path, capsys, case):
    swings = ORDERS[case]
    larger = max(swings, key=swings.get)
    write_grid(tmp_path, {"fast_hot_high": swings})
    grid = settle_grid.read_grid(tmp_path)
    assert settle_grid.worst(grid["fast_hot_high"]) == (larger, 5e-4)
    assert settle_grid.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"| fast_hot_high | {larger[0]} | {larger[1]} | 0.0005 |" in out


def test_worst_pair_on_a_tie_is_the_first():
    assert settle_grid.worst({(9, 3): 4e-4, (2, 0): 4e-4, (5, 1): 1e-4}) == ((2, 0), 4e-4)


# ============================================================================
# Candidates of the short list, just past and just inside 1 uV
# ============================================================================

def test_candidates_just_past_and_inside(tmp_path, capsys):
    past, inside = settle_grid.CANDIDATE * 1.02, settle_grid.CANDIDATE * 0.98
    write_grid(tmp_path, {"tt": {(4, 0): past, (6, 3): inside},
                          "slow_hot": {(6, 3): inside, (20, 3): 3e-3}})
    grid = settle_grid.read_grid(tmp_path)
    assert settle_grid.candidates(grid) == [((4, 0), pytest.approx(past), "tt"),
                                            ((20, 3), 3e-3, "slow_hot")]
    assert settle_grid.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| 4 | 0 | 1.02e-06 | tt |" in out
    assert "| 20 | 3 | 0.003 (!) | slow_hot |" in out
    assert "| 6 | 3 |" not in out
