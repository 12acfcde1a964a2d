# ============================================================================
# test_backends.py
# Backends on an analytic objective: count, failures, resume
# ============================================================================

import math
import multiprocessing
import os
import re

import pytest

from gurnard_sizer import backends, search

SEED     = 7
CHOICES  = (0.5, 1.0, 2.0, 4.0)
OPTIMUM  = {"x": 1.3, "n": 3, "c": 2.0}
BARRIER  = 120                  # s a worker process waits for the other at most
LOCKSTEP = 3                    # batches the two worker processes run side by side


def variable(name, kind, low=None, high=None, step=None, choices=None):
    return search.Variable(name=name, kind=kind, low=low, high=high, step=step, unit=None,
                           choices=choices, targets=())


def sphere_space(batch=8, step=None):
    """A real, an integer and a choice variable."""
    return search.Space(
        variables=(variable("x", "real", -5.0, 5.0, step),
                   variable("n", "integer", -10, 10),
                   variable("c", "choice", choices=CHOICES)),
        constraints=(), supply=None, objective=None, block="sphere", batch=batch,
        path="sphere")


def sphere(values):
    """Shifted sphere: 0 at x = 1.3, n = 3, c = 2.0."""
    return (values["x"] - 1.3) ** 2 + (values["n"] - 3) ** 2 + (values["c"] - 2.0) ** 2


class Objective:
    """The sphere as evaluate, keeping the size of each batch."""

    def __init__(self, score=sphere):
        self.score   = score
        self.batches = []

    def __call__(self, candidates):
        self.batches.append(len(candidates))
        return [self.score(values) for values in candidates]


def quiet(*_):
    pass


def run(backend, space, evaluate, count, seed=SEED, **extra):
    return backends.optimise(backend, space, evaluate, count, seed, progress=quiet, **extra)


START = {"x": 0.0, "n": 0, "c": 0.5}


# ============================================================================
# Optimum and count
# ============================================================================

@pytest.mark.parametrize("backend", backends.BACKENDS)
def test_backend_reaches_the_optimum(backend):
    # 160 candidates, seed 7: the integer and the choice exact, x within 0.05
    history = run(backend, sphere_space(), Objective(), 160, start=START)
    best = history.best()
    assert (best.values["n"], best.values["c"]) == (3, 2.0)
    assert best.values["x"] == pytest.approx(1.3, abs=0.05)
    assert best.score < 0.05 ** 2
    assert history.records[0].values == START


@pytest.mark.parametrize("backend", backends.BACKENDS)
@pytest.mark.parametrize("count, batch", [(64, 8), (61, 8), (13, 3), (1, 8), (7, 1)])
def test_backend_evaluates_exactly_the_count(backend, count, batch):
    objective = Objective()
    history = run(backend, sphere_space(batch), objective, count)
    assert sum(objective.batches) == count
    assert max(objective.batches) <= batch
    assert len(history.records) == count
    assert [record.index for record in history.records] == list(range(count))
    assert (history.backend, history.seed, history.evaluations) == (backend, SEED, count)
    # batches numbered from 1, one number an evaluate call
    assert [record.batch for record in history.records] == [
        number for number, size in enumerate(objective.batches, 1) for _ in range(size)]


@pytest.mark.parametrize("backend", backends.BACKENDS)
def test_steps_of_a_real_hold(backend):
    history = run(backend, sphere_space(step=0.25), Objective(), 40)
    for record in history.records:
        assert record.values["x"] * 4 == round(record.values["x"] * 4)
        assert -5.0 <= record.values["x"] <= 5.0


@pytest.mark.parametrize("count, batch", [(0, 8), (-1, 8), (8, 0)])
def test_count_or_batch_under_one_fails(count, batch):
    with pytest.raises(backends.BackendError, match="at least 1"):
        run("scipy", sphere_space(batch), Objective(), count)


def test_unknown_backend_fails():
    with pytest.raises(backends.BackendError, match="backend 'nelder' is not one of"):
        run("nelder", sphere_space(), Objective(), 8)


def test_start_out_of_bounds_fails():
    with pytest.raises(search.SearchError, match="variable n: 11 is out of its bounds"):
        run("scipy", sphere_space(), Objective(), 8, start=dict(START, n=11))


# ============================================================================
# Failed candidates
# ============================================================================

@pytest.mark.parametrize("backend", backends.BACKENDS)
@pytest.mark.parametrize("failure", [math.inf, math.nan])
@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0)])
def test_failed_candidate_between_good_ones(backend, failure, first, last):
    calls = []

    def evaluate(candidates):
        calls.append(candidates)
        if len(calls) == 1:
            return [first, failure, last]
        return [sphere(values) + 10 for values in candidates]

    history = run(backend, sphere_space(batch=3), evaluate, 12)
    scores = [record.score for record in history.records]
    assert scores[:3] == [first, None, last]
    assert history.failed() == 1
    assert len(history.records) == 12 and sum(len(batch) for batch in calls) == 12
    assert history.best_so_far()[:3] == [first, first, min(first, last)]
    assert history.best().score == min(first, last)
    assert history.best().index == (0 if first < last else 2)


def test_failed_candidates_reach_scipy_as_the_failed_score():
    seen = []
    from scipy import optimize

    original = optimize.differential_evolution

    def recording(function, *arguments, **keywords):
        def wrapped(columns):
            energies = function(columns)
            seen.extend(energies)
            return energies
        return original(wrapped, *arguments, **keywords)

    optimize.differential_evolution = recording
    try:
        history = run("scipy", sphere_space(batch=5), lambda candidates: [math.inf] * len(
            candidates), 10)
    finally:
        optimize.differential_evolution = original
    assert history.failed() == 10
    assert seen == [backends.FAILED_SCORE] * 10
    assert history.best() is None and history.best_so_far() == [None] * 10


def test_a_short_score_list_fails():
    with pytest.raises(backends.BackendError, match="evaluate gave 1 scores for 8"):
        run("pymoo", sphere_space(), lambda candidates: [1.0], 8)


# ============================================================================
# Seeds and the history
# ============================================================================

@pytest.mark.parametrize("backend", backends.BACKENDS)
def test_same_seed_gives_the_same_history(backend):
    first = run(backend, sphere_space(), Objective(), 40, seed=3, start=START)
    again = run(backend, sphere_space(), Objective(), 40, seed=3, start=START)
    other = run(backend, sphere_space(), Objective(), 40, seed=4, start=START)
    assert first == again
    assert first != other


def history_of(scores):
    return backends.History(backend="scipy", seed=1, evaluations=len(scores), records=[
        backends.Record(index, index // 2 + 1, {"x": float(index)}, score)
        for index, score in enumerate(scores)])


@pytest.mark.parametrize("scores, best, so_far", [
    ([None, 3.0, None, 1.0, 2.0], 3, [None, 3.0, 3.0, 1.0, 1.0]),
    ([2.0, 1.0, None, 3.0, None], 1, [2.0, 1.0, 1.0, 1.0, 1.0]),
    ([1.0, 2.0, 1.0], 0, [1.0, 1.0, 1.0]),
    ([None, None], None, [None, None]),
])
def test_best_and_best_so_far(scores, best, so_far):
    history = history_of(scores)
    assert (None if history.best() is None else history.best().index) == best
    assert history.best_so_far() == so_far
    assert history.failed() == scores.count(None)


def test_history_file_round_trip(tmp_path):
    history = run("optuna", sphere_space(), lambda candidates: [
        math.inf if values["n"] < 0 else sphere(values) for values in candidates], 24, start=START)
    assert history.failed() > 0
    path = tmp_path / "history.csv"
    history.write(path)
    lines = path.read_text().splitlines()
    assert lines[0] == "# optimise history: backend optuna, seed 7, evaluations 24"
    assert lines[1] == "index,batch,score,x,n,c"
    assert len(lines) == 2 + 24
    assert backends.History.read(path) == history


@pytest.mark.parametrize("text, message", [
    ("", "line 1 is not"),
    ("# optimise history: backend nelder, seed 1, evaluations 2\n", "line 1 is not"),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,score\n", "line 2"),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,batch,score,x\n"
     "0,1,1.5\n", "line 3: 3 columns, not 4"),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,batch,score,x\n"
     "1,1,1.5,2.0\n", "line 3: index 1, not 0"),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,batch,score,x\n"
     "0,1,one,2.0\n", "line 3: could not convert"),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,batch,score,x\n"
     "0,1,1.5,[2.0\n", "line 3: "),
    ("# optimise history: backend scipy, seed 1, evaluations 2\nindex,batch,score,x\n"
     "0,2,1.5,2.0\n1,1,1.5,2.0\n", "line 4: batch 1 before batch 2"),
])
def test_garbled_history_file_fails(tmp_path, text, message):
    path = tmp_path / "history.csv"
    path.write_text(text)
    with pytest.raises(backends.BackendError, match=re.escape(message)):
        backends.History.read(path)


@pytest.mark.parametrize("backend", backends.BACKENDS)
def test_default_progress_prints_a_line_a_batch(capfd, backend):
    # capfd: the libraries' own lines on stdout or stderr fail the test too
    evaluate = lambda candidates: [math.inf] + [sphere(values) for values in candidates[1:]]
    backends.optimise(backend, sphere_space(), evaluate, 20, SEED, start=START)
    out, err = capfd.readouterr()
    lines = err.splitlines()
    assert out == "" and len(lines) == 3
    assert re.fullmatch(rf"optimise {backend}: batch 1, 8 of 20 candidates, 1 failed, "
                        r"best \d\.\d{3}e[+-]\d\d", lines[0])
    assert re.fullmatch(rf"optimise {backend}: batch 3, 20 of 20 candidates, 3 failed, "
                        r"best .*", lines[2])


# ============================================================================
# Optuna: resume and shared studies
# ============================================================================

def test_resumed_study_continues(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    first = run("optuna", sphere_space(), Objective(), 12, storage=url, start=START)
    objective = Objective()
    resumed = run("optuna", sphere_space(), objective, 24, storage=url, start=START)
    assert sum(objective.batches) == 12
    assert len(resumed.records) == 24
    assert resumed.records[:12] == first.records
    assert resumed.records[0].values == START
    assert [record.batch for record in resumed.records] == [1] * 8 + [2] * 4 + [3] * 8 + [4] * 4

    import optuna
    study = optuna.load_study(study_name="gurnard-sphere", storage=url)
    assert [trial.number for trial in study.trials] == list(range(24))
    # a third call of the same count runs nothing
    assert run("optuna", sphere_space(), Objective(), 24, storage=url).records == resumed.records


def killed_run(url):
    """A run killed inside its second batch, as by a signal."""
    def evaluate(candidates):
        if evaluate.calls:
            os._exit(1)
        evaluate.calls += 1
        return [sphere(values) for values in candidates]
    evaluate.calls = 0
    run("optuna", sphere_space(batch=4), evaluate, 12, storage=url)


def test_trials_of_a_killed_run_fail_on_resume(tmp_path):
    import optuna

    url = f"sqlite:///{tmp_path / 'study.db'}"
    process = multiprocessing.get_context("spawn").Process(target=killed_run, args=(url,))
    process.start()
    process.join()
    assert process.exitcode == 1
    study = optuna.load_study(study_name="gurnard-sphere", storage=url)
    assert [trial.state.name for trial in study.trials] == ["COMPLETE"] * 4 + ["RUNNING"] * 4

    objective = Objective()
    history = run("optuna", sphere_space(batch=4), objective, 12, storage=url)
    assert sum(objective.batches) == 4
    assert len(history.records) == 12 and history.failed() == 4
    assert [record.score is None for record in history.records] == [False] * 4 + [True] * 4 + [
        False] * 4
    study = optuna.load_study(study_name="gurnard-sphere", storage=url)
    assert [trial.state.name for trial in study.trials] == (
        ["COMPLETE"] * 4 + ["FAIL"] * 4 + ["COMPLETE"] * 4)


def shared_run(url, seed, count, barrier, path):
    """One of two worker processes: their first LOCKSTEP batches run side by side."""
    objective = Objective()

    def evaluate(candidates):
        # both have asked this batch's trials before either asks the next
        if len(objective.batches) < LOCKSTEP:
            barrier.wait(BARRIER)
        return objective(candidates)

    run("optuna", sphere_space(batch=4), evaluate, count, seed=seed, storage=url).write(path)


def test_two_processes_share_one_study(tmp_path):
    import optuna

    url = f"sqlite:///{tmp_path / 'study.db'}"
    context = multiprocessing.get_context("spawn")
    barrier = context.Barrier(2)
    counts = (20, 12)
    processes = [context.Process(target=shared_run,
                                 args=(url, seed, count, barrier, tmp_path / f"{seed}.csv"))
                 for seed, count in zip((1, 2), counts)]
    for process in processes:
        process.start()
    for process in processes:
        process.join(2 * BARRIER)
    assert [process.exitcode for process in processes] == [0, 0]

    histories = [backends.History.read(tmp_path / f"{seed}.csv") for seed in (1, 2)]
    assert [len(history.records) for history in histories] == list(counts)
    study = optuna.load_study(study_name="gurnard-sphere", storage=url)
    assert [trial.number for trial in study.trials] == list(range(sum(counts)))
    assert all(trial.state.name == "COMPLETE" for trial in study.trials)
    # the lockstep batches interleave: two processes in each run of 8 trials
    processes_of = [trial.user_attrs["process"] for trial in study.trials]
    for first in range(0, 8 * LOCKSTEP, 8):
        assert len(set(processes_of[first:first + 8])) == 2
    # each trial in exactly one process's history, with its value
    told = sorted((record.score, sorted(record.values.items()))
                  for history in histories for record in history.records)
    stored = sorted((trial.value, sorted(trial.params.items())) for trial in study.trials)
    assert told == stored
