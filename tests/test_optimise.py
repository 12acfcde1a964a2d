# ============================================================================
# test_optimise.py
# Objective, constraints and batches of the biquad optimiser
# ============================================================================

import math
import pathlib
import re
import shutil

import pytest

from gurnard_sizer import netlist, optimise, search

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SEARCH = ROOT / "sizes" / "search.toml"
SIZES  = ROOT / "sizes"
TONE   = optimise.TONE_HZ


@pytest.fixture(scope="module")
def space():
    return search.read(SEARCH, SIZES)


def good_figures(**changes):
    """Figures of a candidate that meets every constraint of sizes/search.toml."""
    figures = {"trim_code": 5, "fo_hz": 5.0e6, "q_q05": 0.50, "q_q1": 1.0, "q_q2": 2.0,
               "q_q4": 4.0, "fo_ap_bp_pct": 10.0, "hf_peak_db": 1.0, "lp_noise_a": 30e-9,
               "ib1_a": 3.9e-6, "is2_a": 15.5e-6, "vce_max_v": 1.2, "idd_a": 0.65e-3,
               "p_settle_v": 1e-6, "p_shift_v": 1e-6, "record_input_a": 5e-6,
               "lp_rms_a": 4e-6}
    figures.update(changes)
    return figures


# ============================================================================
# Parameters of a candidate
# ============================================================================

def test_code_targets_are_altered_by_their_own_names():
    assert optimise.parameter_of("biquad:codes.r2") == ("biquad", None, "r2")
    assert optimise.parameter_of("biquad:codes.q_factors[3]") == ("biquad", None, "q_factor_3")
    assert optimise.parameter_of("ccccta_in:pmos.x.length") == ("ccccta_in", "pmos.x.length", None)
    assert optimise.parameter_of("ccccta_in:npn.instances.gain") is None
    assert optimise.parameter_of("biquad:codes.unit_current") is None


def test_instance_counts_are_structural_and_sizes_are_not(space):
    by_name = {variable.name: variable for variable in space.variables}
    assert optimise.is_structural(by_name["gain_instances"])
    assert not optimise.is_structural(by_name["r2"])
    assert not optimise.is_structural(by_name["feedforward_side"])


def test_lengths_reach_the_deck_in_metres(space):
    values = search.current(space, SIZES)
    found = optimise.set_values(space, values)
    assert found["size_feedforward_side"] == pytest.approx(values["feedforward_side"] * 1e-6)
    assert found["r2"] == pytest.approx(values["r2"])
    assert found["q_factor_3"] == pytest.approx(values["q4_factor"])
    assert "size_gain_instances" not in found


def test_candidates_group_by_their_instance_counts(space):
    values = search.current(space, SIZES)
    other = dict(values, r2=3.0)
    fewer = dict(values, gain_instances=8)
    assert optimise.structure(space, values) == optimise.structure(space, other)
    assert optimise.structure(space, values) != optimise.structure(space, fewer)


def test_netlist_gives_a_symbol_as_an_expression():
    text = netlist.render(SIZES / "ccccta_in.toml",
                          symbols={"pmos.x.length": "size_length", "nmos.bias.width": "size_width",
                                   "damper.feedforward_width": "size_side"})
    assert "l={size_length}" in text
    assert "w={size_width*4}" in text
    assert "cap_cmim w={size_side}" in text


def test_netlist_refuses_a_symbol_of_no_size():
    with pytest.raises(netlist.SizesError, match="pmos.none.length"):
        netlist.render(SIZES / "ccccta_in.toml", symbols={"pmos.none.length": "size_length"})


# ============================================================================
# Objective and constraints
# ============================================================================

@pytest.mark.parametrize("first, second", [((30e-9, 4e-6), (40e-9, 4e-6)),
                                           ((40e-9, 4e-6), (30e-9, 4e-6)),
                                           ((30e-9, 5e-6), (30e-9, 4e-6)),
                                           ((30e-9, 4e-6), (30e-9, 5e-6))])
def test_the_lower_ratio_wins_in_both_orders(space, first, second):
    scores = [optimise.score(space, good_figures(lp_noise_a=noise, lp_rms_a=rms))
              for noise, rms in (first, second)]
    ratios = [noise / rms for noise, rms in (first, second)]
    assert scores == pytest.approx(ratios)
    assert min(scores) == scores[ratios.index(min(ratios))]


def test_supply_just_inside_the_limit_is_feasible(space):
    value = optimise.score(space, good_figures(idd_a=0.6999e-3))
    assert value == pytest.approx(30e-9 / 4e-6)


def test_supply_just_past_the_limit_is_infeasible(space):
    value = optimise.score(space, good_figures(idd_a=0.7001e-3))
    assert value >= optimise.PENALTY
    assert optimise.violations(space, good_figures(idd_a=0.7001e-3)) == {
        "supply": pytest.approx(0.0001 / 0.70)}


def test_infeasible_loses_to_any_feasible_candidate(space):
    noisy = optimise.score(space, good_figures(lp_noise_a=400e-9, lp_rms_a=1e-6))
    q_high = optimise.score(space, good_figures(q_q4=4.41))
    assert noisy < optimise.PENALTY <= q_high


def test_a_missing_figure_of_a_constraint_raises(space):
    figures = good_figures()
    del figures["hf_peak_db"]
    with pytest.raises(optimise.OptimiseError, match="hf_peak_db"):
        optimise.score(space, figures)


def test_no_noise_raises():
    with pytest.raises(optimise.OptimiseError, match="not above zero"):
        optimise.objective(good_figures(lp_noise_a=0.0))


# ============================================================================
# Amplitude from one LP record
# ============================================================================

def record(second_share, peak=1e-6, periods=4, points=256):
    """A record of whole periods with a second harmonic of second_share."""
    count = periods * points + 1
    step = 1 / (TONE * points)
    times = [index * step for index in range(count)]
    values = [peak * (math.sin(2 * math.pi * TONE * time)
                      + second_share * math.sin(4 * math.pi * TONE * time)) for time in times]
    return times, values


def test_one_percent_record_keeps_its_amplitude():
    thd, rms = optimise.amplitude(*record(0.01), input_peak=5e-6, limit_peak=8e-6)
    assert thd == pytest.approx(1.0, rel=1e-6)
    assert rms == pytest.approx(1e-6 / math.sqrt(2), rel=1e-6)


def test_quarter_percent_record_doubles_its_amplitude():
    # hand calculation: THD goes as the peak squared, so 0.25 % reaches 1 % at twice the peak
    thd, rms = optimise.amplitude(*record(0.0025), input_peak=5e-6, limit_peak=12e-6)
    assert thd == pytest.approx(0.25, rel=1e-6)
    assert rms == pytest.approx(2 * 1e-6 / math.sqrt(2), rel=1e-6)


def test_a_record_of_broken_periods_raises():
    times, values = record(0.01)
    with pytest.raises(optimise.OptimiseError, match="LP record"):
        optimise.amplitude(times[:-40], values[:-40], input_peak=5e-6, limit_peak=8e-6)


def test_the_estimate_stops_at_the_class_a_limit():
    # 0.25 % would reach 1 % at twice the peak, but the input clips at 1.6 times
    thd, rms = optimise.amplitude(*record(0.0025), input_peak=5e-6, limit_peak=8e-6)
    assert rms == pytest.approx(1.6 * 1e-6 / math.sqrt(2), rel=1e-6)


def test_a_record_without_distortion_stops_at_the_class_a_limit():
    thd, rms = optimise.amplitude(*record(0.0), input_peak=5e-6, limit_peak=8e-6)
    assert thd < 1e-6
    assert rms == pytest.approx(1.6 * 1e-6 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("input_peak", [0.0, 8e-6, 9e-6])
def test_a_record_outside_the_class_a_range_raises(input_peak):
    with pytest.raises(optimise.OptimiseError, match="class-A limit"):
        optimise.amplitude(*record(0.01), input_peak=input_peak, limit_peak=8e-6)


@pytest.mark.parametrize("estimate, bench", [(1.26, 1.0), (0.74, 1.0)])
def test_an_estimate_past_its_tolerance_fails(estimate, bench):
    with pytest.raises(optimise.OptimiseError, match="apart"):
        optimise.check_estimate(estimate, bench)


@pytest.mark.parametrize("estimate", [1.24, 0.76])
def test_an_estimate_inside_its_tolerance_passes(estimate):
    optimise.check_estimate(estimate, 1.0)


# ============================================================================
# Batches
# ============================================================================

@pytest.mark.parametrize("failing", [1, 0, 2])
def test_a_failed_candidate_is_infinite_and_the_others_keep_theirs(space, tmp_path, monkeypatch,
                                                                   failing):
    start = search.current(space, SIZES)
    candidates = [dict(start, r2=value) for value in (3.0, 4.0, 5.0)]
    noises = {3.0: 30e-9, 4.0: 31e-9, 5.0: 32e-9}

    def run_group(self, members, candidates_, folder, pool):
        found = {}
        for index in members:
            r2 = candidates_[index]["r2"]
            found[index] = ((None, "corner tt, set 1: no end marker") if index == failing
                            else (good_figures(lp_noise_a=noises[r2]), ""))
        return found

    monkeypatch.setattr(optimise.Evaluator, "run_group", run_group)
    evaluator = optimise.Evaluator(space, tmp_path, 1, corner=None)
    scores = evaluator(candidates)
    for index, candidate in enumerate(candidates):
        if index == failing:
            assert math.isinf(scores[index])
            assert evaluator.log[index]["score"] is None
            assert "no end marker" in evaluator.log[index]["reason"]
        else:
            assert scores[index] == pytest.approx(noises[candidate["r2"]] / 4e-6)


def test_a_wrong_objective_code_is_refused(space):
    wrong = search.Objective(fo_code=20, q_code=1, corner="tt")
    import dataclasses
    with pytest.raises(optimise.OptimiseError, match="objective"):
        optimise.tt_corner(dataclasses.replace(space, objective=wrong))


# ============================================================================
# Files
# ============================================================================

def test_a_history_without_its_header_raises(tmp_path):
    path = tmp_path / "scipy.csv"
    path.write_text("index,batch,score\n0,1,0.5\n")
    with pytest.raises(optimise.OptimiseError, match="header"):
        optimise.read_history(path)


def test_a_missing_history_raises(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="scipy.csv"):
        optimise.read_history(tmp_path / "scipy.csv")


def test_best_so_far_skips_infeasible_and_keeps_the_least():
    rows = [{"score": "1.5"}, {"score": "0.008"}, {"score": ""}, {"score": "0.009"},
            {"score": "0.007"}]
    assert optimise.best_so_far(rows) == [None, 0.008, 0.008, 0.008, 0.007]
    assert optimise.best_so_far(list(reversed(rows))) == [0.007, 0.007, 0.007, 0.007, 0.007]


def test_command_refuses_a_missing_search_file(tmp_path, capsys):
    from gurnard_sizer import __main__ as command

    status = command.main(["optimise", "--search", str(tmp_path / "none.toml"),
                           "--sizes", str(SIZES), "--folder", str(tmp_path / "run"),
                           "--histories", str(tmp_path), "--record", str(tmp_path / "r.md")])
    assert status == 2
    assert "none.toml" in capsys.readouterr().err


def test_candidate_renders_its_sizes_into_its_own_folder(space, tmp_path):
    values = dict(search.current(space, SIZES), r2=3.5, gain_instances=8)
    folder = optimise.render_candidate(space, values, tmp_path)
    text = (folder / "netlist" / "biquad.spice").read_text()
    assert text.count("XQO") < (ROOT / "netlist" / "biquad.spice").read_text().count("XQO")
    assert re.search(r"(?m)^\.param r2 += 3\.5$", (folder / "benches" / "biquad_bias.inc").read_text())
    assert (SIZES / "biquad.toml").read_text() == (ROOT / "sizes" / "biquad.toml").read_text()
    shutil.rmtree(folder)


def test_every_variable_of_the_search_file_reaches_the_deck(space, tmp_path):
    values = search.current(space, SIZES)
    bench = optimise.group_bench(space, values, tmp_path)
    bench.check()
    text = (tmp_path / "biquad.spice").read_text()
    names = optimise.set_values(space, values)
    for name in names:
        if name.startswith("size_"):
            assert "{" + name in text, name
        else:
            assert name in bench.parameters
    assert set(bench.parameters) == set(names)


def test_confirmation_reads_the_thd_benchs_records(space, tmp_path, monkeypatch):
    # stand-in for ngspice: records of 1 uA peak whose second harmonic gives
    # 0.5 %, 1 % and 2 % THD at 4, 5.657 and 8 uA in; LP noise 10 nA
    shares = {1: 0.005, 2: 0.01, 3: 0.02}
    peaks = {1: 4e-6, 2: 5.657e-6, 3: 8e-6}

    def run(deck, folder, benches=None, netlists=None):
        assert deck == "thd.sp"
        decks = pathlib.Path(folder) / "benches"
        decks.mkdir(parents=True)
        lines = [f"thd_frequency_hz = {TONE:g}", "lp_noise_a = 1e-08"]
        for index, share in shares.items():
            lines.append(f"thd_input_{index}_a = {peaks[index]:g}")
            times, values = record(share, periods=16)
            (decks / f"thd_{index}.data").write_text(
                "".join(f" {time:.12e} {value:.12e}\n" for time, value in zip(times, values)))
        (pathlib.Path(folder) / "thd.log").write_text("\n".join(lines) + "\n")
        return {"lp_noise_a": 1e-8}

    monkeypatch.setattr(optimise.spice, "run", run)
    found = optimise.confirm(space, search.current(space, SIZES), tmp_path)
    # hand calculation: 1 % at the second record, LP rms 1 uA/sqrt(2)
    assert found["input_peak_a"] == pytest.approx(5.657e-6, rel=1e-3)
    assert found["lp_rms_a"] == pytest.approx(1e-6 / math.sqrt(2), rel=1e-3)
    assert found["dr_db"] == pytest.approx(20 * math.log10(1e-6 / math.sqrt(2) / 1e-8), abs=0.01)


def test_confirmation_without_records_raises(space, tmp_path, monkeypatch):
    def run(deck, folder, benches=None, netlists=None):
        (pathlib.Path(folder) / "benches").mkdir(parents=True)
        (pathlib.Path(folder) / "thd.log").write_text("lp_noise_a = 1e-08\n")
        return {"lp_noise_a": 1e-8}

    monkeypatch.setattr(optimise.spice, "run", run)
    with pytest.raises(optimise.OptimiseError, match="thd bench"):
        optimise.confirm(space, search.current(space, SIZES), tmp_path)
