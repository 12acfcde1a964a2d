# ============================================================================
# test_driver.py
# Batch driver: corners, sets, failures and a hand value
# ============================================================================

import io
import math
import pathlib

import pytest

from gurnard_sizer import characterise, driver, model, spice

ROOT   = spice.ROOT
LIMITS = ROOT / "signoff/ccccta.limits.toml"
TT     = driver.Corner(name="tt", process="tt", vdd=3.3, temp=27)

# Trap: no operating point exists once trap = 1, because the source drives
# node t above 0.5 V only while t sits below it.
TRAP = """\
.param trap=0
Rtrap   t       0       1k
Btrap   t       0       i = {trap} * (v(t) < 0.5 ? -1m : 0)
"""


def rx_bench(**extra):
    return characterise.rx_bench(ROOT / "netlist/ccccta.spice", **extra)


def trapped_rx_bench():
    bench = rx_bench()
    return driver.Bench(title="ccccta rx with trap", circuit=bench.circuit + TRAP,
                        parameters=("ibias", "trap"), measure=bench.measure,
                        figures=bench.figures)


def small_bench():
    return driver.Bench(title="divider", circuit=".param r=1k\nR1 n 0 {r}\nI1 0 n dc 1m ac 1\n",
                        parameters=("r",), measure="op\nlet vn = v(n)", figures=("vn",))


def trapped_small_bench():
    bench = small_bench()
    return driver.Bench(title="divider with trap", circuit=bench.circuit + TRAP,
                        parameters=("r", "trap"), measure=bench.measure, figures=bench.figures)


# ============================================================================
# Corners from the limits file
# ============================================================================

def test_corners_of_the_limits_file():
    corners = driver.corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "slow_hot", "fast_hot_high",
                                                   "slow_cold_rcmin", "fast_hot_low_rcmax"]
    assert corners[0].library_lines() == [
        ".lib cornerMOShv.lib mos_tt", ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    slow = corners[3]
    assert slow.library_lines() == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs",
        ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs"]
    assert (slow.vdd, slow.temp) == (2.97, 0)


def test_corners_by_name_and_unknown_name():
    assert [corner.name for corner in driver.corners(LIMITS, ["slow_hot", "tt"])] == [
        "slow_hot", "tt"]
    with pytest.raises(driver.DriverError, match="no corner nowhere"):
        driver.corners(LIMITS, ["nowhere"])


def test_limits_file_of_another_kit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(driver.DriverError, match="kit 'nokit'"):
        driver.corners(path)


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n', "no corner"),
    ('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nvdd = 3.3\ntemp = 27\n', "no process"),
    ('kit = "ihp-sg13g2"\n[[corner\n', "limits.toml"),
])
def test_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(driver.DriverError, match=message):
        driver.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(driver.DriverError, match="limits.toml"):
        driver.corners(tmp_path / "limits.toml")


# ============================================================================
# Kit and .lib sections
# ============================================================================

def test_kit_nokit_fails(tmp_path):
    with pytest.raises(driver.DriverError, match="kit 'nokit' is not served"):
        driver.run(small_bench(), [{"r": 1e3}], TT, tmp_path, kit="nokit")
    assert not (tmp_path / "tt").exists()


def test_missing_lib_section_fails_before_running(tmp_path):
    corner = driver.Corner(name="odd", process="tt", vdd=3.3, temp=27, hbt="xyz")
    with pytest.raises(driver.DriverError, match="cornerHBT.lib has no section hbt_xyz"):
        driver.run(small_bench(), [{"r": 1e3}], corner, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_lib_section_fails_in_ngspice_too(tmp_path):
    # second guard: the deck itself, run past the driver's check
    corner = driver.Corner(name="odd", process="tt", vdd=3.3, temp=27, cap="xyz")
    text, code = driver.run_part(driver.deck(small_bench(), corner, [(0, {"r": 1e3})]),
                                 tmp_path, spice.KIT)
    assert code != 0
    with pytest.raises(driver.DriverError, match="cap_xyz"):
        driver.parse(text, corner.name, [0], ("vn",), code)


def test_every_section_of_the_limits_file_is_in_the_kit():
    for corner in driver.corners(LIMITS):
        driver.check_sections(corner)


# ============================================================================
# Deck: each .lib line once, however many sets
# ============================================================================

@pytest.mark.parametrize("count", [1, 7, 200])
def test_deck_holds_each_lib_line_once(count):
    sets = [(index, {"r": 1e3 + index}) for index in range(count)]
    text = driver.deck(small_bench(), driver.corners(LIMITS)[1], sets)
    lines = text.splitlines()
    for line in driver.corners(LIMITS)[1].library_lines():
        assert lines.count(line) == 1
    assert sum(1 for line in lines if line.startswith(".lib")) == 4
    assert lines.count(".temp 85") == 1
    assert lines.count("destroy all") == count
    assert lines.count("reset") == count
    assert f'echo "vn@{count - 1} = $&vn"' in lines


def test_decks_of_a_run_hold_each_lib_line_once(tmp_path):
    sets = [{"r": 1e3 * (index + 1)} for index in range(12)]
    driver.run(small_bench(), sets, TT, tmp_path, workers=3)
    decks = sorted(tmp_path.glob("tt/part_*/deck.sp"))
    assert len(decks) == 3
    for deck in decks:
        lines = deck.read_text().splitlines()
        for line in TT.library_lines():
            assert lines.count(line) == 1


# ============================================================================
# Good, bad, good: the bad set raises by name, good sets keep their values
# ============================================================================

@pytest.mark.parametrize("first, last", [(10e-6, 4e-6), (4e-6, 10e-6)])
def test_bad_set_between_good_sets(tmp_path, first, last):
    sets = [{"ibias": first, "trap": 0}, {"ibias": 10e-6, "trap": 1},
            {"ibias": last, "trap": 0}]
    batch = driver.run(trapped_rx_bench(), sets, TT, tmp_path, workers=1)["tt"]
    with pytest.raises(driver.SetError, match="corner tt, set 1:") as caught:
        batch[1]
    assert (caught.value.corner, caught.value.index) == ("tt", 1)
    # each good set holds its own Rx, about VT/(2*IB)
    for index, bias in ((0, first), (2, last)):
        assert batch[index]["rx_ohm"] == pytest.approx(model.rx(bias), rel=0.1)
    assert batch.ok(0) and batch.ok(2) and not batch.ok(1)


@pytest.mark.parametrize("traps", [(0, 1), (1, 0), (1, 1)])
def test_bad_set_first_or_last(tmp_path, traps):
    sets = [{"r": 1e3 * (index + 2), "trap": trap} for index, trap in enumerate(traps)]
    batch = driver.run(trapped_small_bench(), sets, TT, tmp_path, workers=1)["tt"]
    for index, trap in enumerate(traps):
        if trap:
            with pytest.raises(driver.SetError, match=f"corner tt, set {index}:"):
                batch[index]
        else:
            assert batch[index]["vn"] == pytest.approx(index + 2, rel=1e-6)


# ============================================================================
# Hand value: Rx at IB = 10 uA, tt, 27 C
# ============================================================================

def test_rx_against_hand_value(tmp_path):
    # VT/(2*IB) = 8.617333e-5 V/K * 300.15 K / 20 uA = 1293.2 ohm
    hand = 8.617333262e-5 * 300.15 / (2 * 10e-6)
    assert hand == pytest.approx(1293.2, abs=0.1)
    batch = driver.run(rx_bench(saves=("v(x)",)), [{"ibias": 10e-6}], TT, tmp_path)["tt"]
    rx_ohm = batch[0]["rx_ohm"]
    # within 20 %: a factor of 2 or a lost 2 in 2*IB fails
    assert rx_ohm == pytest.approx(hand, rel=0.2)
    # the raw file, read by spicelib, holds the same point
    frequency, wave = batch.waveform(0, "v(x)")
    assert abs(frequency[0]) == pytest.approx(1e3)
    assert -wave[0].real == pytest.approx(rx_ohm, rel=1e-5)


def test_waveform_of_an_unsaved_vector_fails(tmp_path):
    batch = driver.run(rx_bench(saves=("v(x)",)), [{"ibias": 10e-6}], TT, tmp_path)["tt"]
    with pytest.raises(driver.SetError, match="holds no v\\(y\\)"):
        batch.waveform(0, "v(y)")


def test_driver_agrees_with_the_bench_deck(tmp_path):
    # benches/rx.sp run as one deck against the driver's batch
    found = spice.run("rx.sp", tmp_path / "deck")
    batch = driver.run(rx_bench(), [{"ibias": 2e-6}, {"ibias": 40e-6}], TT,
                       tmp_path / "driver")["tt"]
    assert batch[0]["rx_ohm"] == pytest.approx(found["rx_ohm_2u"], rel=1e-4)
    assert batch[1]["rx_ohm"] == pytest.approx(found["rx_ohm_40u"], rel=1e-4)


# ============================================================================
# Log parsing
# ============================================================================

def log(*lines):
    return "\n".join(["Circuit: test", *lines, "Note: Simulation executed from .control section"])


def test_parse_good_sets():
    text = log("@@set 0 start", "vn@0 = 1.5", "@@set 0 end",
               "@@set 1 start", "Doing analysis at TEMP = 27.0", "vn@1 = -2e-3", "@@set 1 end")
    values, failures = driver.parse(text, "tt", [0, 1], ("vn",))
    assert values == {0: {"vn": 1.5}, 1: {"vn": -2e-3}}
    assert failures == {}


@pytest.mark.parametrize("lines, reason", [
    (["@@set 0 start", "vn@0 = ", "@@set 0 end"], "vn has no value"),
    (["@@set 0 start", "vn@0 = nan", "@@set 0 end"], "vn = nan"),
    (["@@set 0 start", "op simulation(s) aborted", "vn@0 = 1", "@@set 0 end"], "aborted"),
    (["@@set 0 start", "@@set 0 end"], "no value for vn"),
    (["@@set 0 start", "vn@0 = 1"], "no end marker"),
    ([], "not reached"),
])
def test_parse_failed_set(lines, reason):
    values, failures = driver.parse(log(*lines), "tt", [0], ("vn",))
    assert values == {}
    assert reason in failures[0]


@pytest.mark.parametrize("lines, message", [
    (["@@set 0 start", "vn@0 = 1.2.3", "@@set 0 end"], "unparsed figure"),
    (["@@set 0 start", "vn@0 = 1 2", "@@set 0 end"], "unparsed figure"),
    (["@@set 0 start", "vn@1 = 1", "@@set 0 end"], "does not belong"),
    (["@@set 0 start", "other@0 = 1", "@@set 0 end"], "does not belong"),
    (["@@set 0 start", "vn@0 = 1", "vn@0 = 2", "@@set 0 end"], "does not belong"),
    (["vn@0 = 1", "@@set 0 start", "vn@0 = 1", "@@set 0 end"], "does not belong"),
    (["Error: unknown subckt", "@@set 0 start", "vn@0 = 1", "@@set 0 end"], "outside a set"),
    (["@@set 0 start", "vn@0 = 1", "@@set 0 end", "@@set 0 start"], "not expected"),
    (["@@set 0 start", "vn@0 = 1", "@@set 1 end"], "ends no open set"),
])
def test_parse_unreadable_line_fails_the_part(lines, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.parse(log(*lines), "tt", [0], ("vn",))


def test_parse_nonzero_exit_after_every_set_fails():
    text = log("@@set 0 start", "vn@0 = 1", "@@set 0 end")
    with pytest.raises(driver.DriverError, match="exit 1"):
        driver.parse(text, "tt", [0], ("vn",), returncode=1)


def test_parse_crash_fails_the_sets_not_reached():
    text = log("@@set 0 start", "vn@0 = 1", "@@set 0 end", "@@set 1 start")
    values, failures = driver.parse(text, "tt", [0, 1, 2], ("vn",), returncode=139)
    assert values == {0: {"vn": 1.0}}
    assert "no end marker" in failures[1] and "not reached" in failures[2]


# ============================================================================
# Garbled sets and benches, count limit
# ============================================================================

@pytest.mark.parametrize("sets, message", [
    ([], "an empty batch"),
    ([{"r": 1e3}, {}], "set 1 gives"),
    ([{"r": 1e3, "c": 1}], "set 0 gives"),
    ([{"r": "1k"}], "not a finite number"),
    ([{"r": math.nan}], "not a finite number"),
    ([{"r": True}], "not a finite number"),
])
def test_garbled_set_fails(tmp_path, sets, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.run(small_bench(), sets, TT, tmp_path)


def test_count_limit_of_a_batch():
    bench = small_bench()
    driver.check_sets(bench, [{"r": 1.0}] * driver.SETS_PER_BATCH)
    with pytest.raises(driver.DriverError, match="more than the"):
        driver.check_sets(bench, [{"r": 1.0}] * (driver.SETS_PER_BATCH + 1))


@pytest.mark.parametrize("circuit, message", [
    (".lib cornerHBT.lib hbt_typ\n.param r=1\nR1 n 0 {r}\n", "holds .lib"),
    (".param r=1\n.temp 50\nR1 n 0 {r}\n", "holds .temp"),
    (".param r=1\nR1 n 0 {r}\n.end\n", "holds .end"),
    ("R1 n 0 1k\n", "no .param for r"),
])
def test_garbled_bench_fails(tmp_path, circuit, message):
    bench = driver.Bench(title="bad", circuit=circuit, parameters=("r",),
                         measure="op\nlet vn = v(n)", figures=("vn",))
    with pytest.raises(driver.DriverError, match=message):
        driver.run(bench, [{"r": 1e3}], TT, tmp_path)


def test_bench_without_netlist_fails():
    with pytest.raises(characterise.CharacteriseError, match="no such netlist"):
        characterise.rx_bench(ROOT / "netlist/none.spice")


# ============================================================================
# Parts and progress
# ============================================================================

@pytest.mark.parametrize("count, parts, sizes", [
    (10, 3, [4, 3, 3]),
    (2, 5, [1, 1]),
    (7, 1, [7]),
])
def test_split_into_parts(count, parts, sizes):
    chunks = driver.split(list(range(count)), parts)
    assert [len(chunk) for chunk in chunks] == sizes
    assert [item for chunk in chunks for item in chunk] == list(range(count))


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_bar_on_a_terminal_only():
    quiet = io.StringIO()
    bar = driver.Progress(driver.PROGRESS_SETS, quiet)
    bar.update("a", 5)
    bar.close()
    assert quiet.getvalue() == ""
    shown = Terminal()
    bar = driver.Progress(driver.PROGRESS_SETS, shown)
    bar.update("a", 5)
    bar.update("b", 5)
    bar.close()
    assert f"10/{driver.PROGRESS_SETS} sets" in shown.getvalue()
    small = Terminal()
    bar = driver.Progress(driver.PROGRESS_SETS - 1, small)
    bar.update("a", 1)
    assert small.getvalue() == ""


def test_workers_flag_runs_one_part_a_worker(tmp_path):
    sets = [{"r": 1e3 * (index + 1)} for index in range(5)]
    batches = driver.run(small_bench(), sets, driver.corners(LIMITS, ["tt", "slow_hot"]),
                         tmp_path, workers=4)
    assert len(list(tmp_path.glob("*/part_*/deck.sp"))) == 4
    for batch in batches.values():
        assert [batch[index]["vn"] for index in range(5)] == pytest.approx(
            [1.0, 2.0, 3.0, 4.0, 5.0], rel=1e-6)


# ============================================================================
# Executor: a Dask cluster runs the parts
# ============================================================================

def test_dask_executor_gives_the_figures_of_the_default_run(tmp_path):
    from distributed import Client, LocalCluster

    # set 1 fails: its part is still parsed, the others keep their figures
    sets = [{"r": 1e3 * (index + 1), "trap": int(index == 1)} for index in range(4)]
    local = driver.run(trapped_small_bench(), sets, TT, tmp_path / "local", workers=2)["tt"]
    cluster = LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                           host="127.0.0.1", dashboard_address=None)
    try:
        with Client(cluster) as client:
            # pure=False: run_part writes files, so Dask must not reuse a result
            batch = driver.run(trapped_small_bench(), sets, TT, tmp_path / "dask", workers=2,
                               executor=client.get_executor(pure=False))["tt"]
    finally:
        cluster.close()
    assert len(list((tmp_path / "dask").glob("tt/part_*/run.log"))) == 2
    for index in (0, 2, 3):
        assert batch[index] == local[index]
        assert batch[index]["vn"] == pytest.approx(index + 1, rel=1e-6)
    assert batch.failures[1] == local.failures[1]
    with pytest.raises(driver.SetError, match="corner tt, set 1:"):
        batch[1]
