# ============================================================================
# backends.py
# Search backends: scipy, optuna and pymoo, in batches
# ============================================================================

"""Backends that minimise a scalar over a search Space.

optimise(backend, space, evaluate, evaluations, seed) evaluates exactly
evaluations candidates, in batches of at most space.batch: evaluate takes
a list of {name: value} and gives one float each. inf or nan marks a
candidate whose run failed: it is recorded as failed (score None) and the
search goes on, the backend seeing FAILED_SCORE (scipy, pymoo) or a
failed trial (optuna). start, a {name: value}, is the first candidate.

scipy and pymoo stop inside the batch that reaches the count: candidates
past it get FAILED_SCORE without a run and are not recorded, and the
search ends there.

optuna keeps its trials in storage, a database URL such as
sqlite:///run/study.db, or in memory where storage is None. A study of
that name resumes: the trials of earlier runs, finished or left running by
a run that was killed (these are marked failed), count toward evaluations
and open the History. Several processes may share one study: each trial
names its process, and the trials of another process that still runs
guide the sampler but count toward that process's own evaluations.
"""

import csv
import dataclasses
import fcntl
import json
import math
import pathlib
import re
import socket
import sys

import numpy
import psutil

from gurnard_sizer import search

# ============================================================================
# Constants
# ============================================================================

BACKENDS       = ("scipy", "optuna", "pymoo")
FAILED_SCORE   = 1e30           # score that scipy and pymoo see for a failed run
POPULATION_MIN = 5              # least population of scipy's differential evolution
SQLITE_TIMEOUT = 60             # s a locked SQLite database is waited for
STUDY_PREFIX   = "gurnard-"
HISTORY_HEADER = re.compile(r"# optimise history: backend (\w+), seed (-?\d+), evaluations (\d+)")


class BackendError(RuntimeError):
    """A search that cannot run, or a history file that cannot be read."""


# ============================================================================
# History
# ============================================================================

@dataclasses.dataclass
class Record:
    """One evaluated candidate: index from 0, batch from 1, score None if it failed."""

    index:  int
    batch:  int
    values: dict
    score:  float | None


@dataclasses.dataclass
class History:
    """Candidates of one search, in evaluation order."""

    backend:     str
    seed:        int
    evaluations: int
    records:     list = dataclasses.field(default_factory=list)

    def best(self):
        """The record of least score among those that did not fail; ties go to the earlier."""
        best = None
        for record in self.records:
            if record.score is not None and (best is None or record.score < best.score):
                best = record
        return best

    def failed(self):
        """Count of failed candidates."""
        return sum(1 for record in self.records if record.score is None)

    def best_so_far(self):
        """Least score after each evaluation; None until a first success."""
        found, best = [], None
        for record in self.records:
            if record.score is not None and (best is None or record.score < best):
                best = record.score
            found.append(best)
        return found

    def names(self):
        return list(self.records[0].values) if self.records else []

    def write(self, path):
        """Write a CSV file: a header line, then one row an evaluation."""
        path = pathlib.Path(path)
        names = self.names()
        with path.open("w", newline="") as stream:
            stream.write(f"# optimise history: backend {self.backend}, seed {self.seed}, "
                         f"evaluations {self.evaluations}\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(["index", "batch", "score", *names])
            for record in self.records:
                writer.writerow([record.index, record.batch,
                                 "" if record.score is None else repr(record.score),
                                 *(json.dumps(record.values[name]) for name in names)])

    @classmethod
    def read(cls, path):
        """The History of a CSV file that write made; a garbled file raises."""
        path = pathlib.Path(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise BackendError(f"{path}: {error.strerror or error}") from None
        header = HISTORY_HEADER.fullmatch(lines[0]) if lines else None
        if not header or header.group(1) not in BACKENDS:
            raise BackendError(f"{path}: line 1 is not '# optimise history: backend NAME, "
                               "seed N, evaluations N'")
        history = cls(backend=header.group(1), seed=int(header.group(2)),
                      evaluations=int(header.group(3)))
        rows = list(csv.reader(lines[1:]))
        if not rows or rows[0][:3] != ["index", "batch", "score"]:
            raise BackendError(f"{path}: line 2 does not name the columns index, batch, score")
        names = rows[0][3:]
        if len(set(names)) != len(names) or not all(search.WORD.fullmatch(name)
                                                    for name in names):
            raise BackendError(f"{path}: line 2: variable names {names} repeat or are not names")
        for number, row in enumerate(rows[1:], 3):
            where = f"{path}: line {number}"
            if len(row) != len(names) + 3:
                raise BackendError(f"{where}: {len(row)} columns, not {len(names) + 3}")
            try:
                index, batch = int(row[0]), int(row[1])
                score = None if row[2] == "" else float(row[2])
                values = {name: json.loads(text) for name, text in zip(names, row[3:])}
            except ValueError as error:
                raise BackendError(f"{where}: {error}") from None
            if index != len(history.records):
                raise BackendError(f"{where}: index {index}, not {len(history.records)}")
            last = history.records[-1].batch if history.records else 0
            if batch < last:
                raise BackendError(f"{where}: batch {batch} before batch {last}")
            if score is not None and not math.isfinite(score):
                raise BackendError(f"{where}: score {row[2]} is not finite")
            history.records.append(Record(index, batch, values, score))
        return history


# ============================================================================
# Ledger: the count, the batches and the progress of one search
# ============================================================================

def report(backend, evaluations):
    """Default progress: one line on stderr a batch."""
    def show(batch, evaluated, failed, best):
        shown = "none" if best is None else f"{best:.3e}"
        print(f"optimise {backend}: batch {batch}, {evaluated} of {evaluations} candidates, "
              f"{failed} failed, best {shown}", file=sys.stderr, flush=True)
    return show


class Ledger:
    """Records of a search; it runs each batch through evaluate."""

    def __init__(self, space, evaluate, evaluations, progress, records=()):
        self.space       = space
        self.evaluate    = evaluate
        self.evaluations = evaluations
        self.progress    = progress
        self.records     = list(records)
        self.batches     = max((record.batch for record in self.records), default=0)

    @property
    def remaining(self):
        return max(0, self.evaluations - len(self.records))

    def run(self, candidates):
        """Scores of one batch, None for a failed run."""
        if not candidates or len(candidates) > self.space.batch:
            raise BackendError(f"a batch of {len(candidates)} candidates; "
                               f"1 to {self.space.batch} run at once")
        if len(candidates) > self.remaining:
            raise BackendError(f"{len(candidates)} candidates past the count of "
                               f"{self.evaluations}")
        found = list(self.evaluate([dict(values) for values in candidates]))
        if len(found) != len(candidates):
            raise BackendError(f"evaluate gave {len(found)} scores for "
                               f"{len(candidates)} candidates")
        scores = []
        for score in found:
            if isinstance(score, bool) or not isinstance(score, (int, float, numpy.number)):
                raise BackendError(f"evaluate gave {score!r}, not a number")
            score = float(score)
            scores.append(score if math.isfinite(score) else None)
        self.batches += 1
        for values, score in zip(candidates, scores):
            self.records.append(Record(len(self.records), self.batches, dict(values), score))
        self.show()
        return scores

    def show(self):
        scores = [record.score for record in self.records if record.score is not None]
        self.progress(self.batches, len(self.records), len(self.records) - len(scores),
                      min(scores, default=None))

    def energies(self, candidates):
        """Scores of scipy or pymoo for any count of candidates, past the count FAILED_SCORE."""
        energies = numpy.full(len(candidates), FAILED_SCORE)
        count = min(len(candidates), self.remaining)
        for first in range(0, count, self.space.batch):
            last = min(first + self.space.batch, count)
            scores = self.run(candidates[first:last])
            energies[first:last] = [FAILED_SCORE if score is None else score for score in scores]
        return energies

    def history(self, backend, seed):
        return History(backend=backend, seed=seed, evaluations=self.evaluations,
                       records=list(self.records))


# ============================================================================
# Search
# ============================================================================

def optimise(backend, space, evaluate, evaluations, seed, start=None, storage=None,
             study_name=None, progress=None):
    """Minimise evaluate over space in exactly evaluations candidates; the History.

    progress(batch, evaluated, failed, best score) is called after each
    batch; by default it prints one line on stderr. An optuna study that
    already holds evaluations trials of earlier runs runs none, and its
    History holds all of them.
    """
    if backend not in BACKENDS:
        raise BackendError(f"backend '{backend}' is not one of {', '.join(BACKENDS)}")
    if isinstance(evaluations, bool) or not isinstance(evaluations, int) or evaluations < 1:
        raise BackendError(f"{evaluations!r} evaluations; at least 1")
    if isinstance(space.batch, bool) or not isinstance(space.batch, int) or space.batch < 1:
        raise BackendError(f"a batch of {space.batch!r}; at least 1")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise BackendError(f"seed {seed!r} is not a whole number of at least 0")
    if start is not None:
        start = space.check(start)
    if progress is None:
        progress = report(backend, evaluations)
    if backend == "optuna":
        return run_optuna(space, evaluate, evaluations, seed, start, storage, study_name,
                          progress)
    ledger = Ledger(space, evaluate, evaluations, progress)
    if backend == "scipy":
        run_scipy(ledger, space, seed, start)
    else:
        run_pymoo(ledger, space, seed, start)
    return ledger.history(backend, seed)


def initial(space, seed, rows, start):
    """Population of rows: start first, where given, then a Latin hypercube from seed."""
    from scipy.stats import qmc

    bounds = numpy.array(space.bounds())
    count = rows - (start is not None)
    sample = qmc.LatinHypercube(d=len(bounds), rng=seed).random(count)
    population = bounds[:, 0] + sample * (bounds[:, 1] - bounds[:, 0])
    if start is not None:
        population = numpy.vstack([space.encode(start), population])
    return population


# ============================================================================
# scipy: differential evolution
# ============================================================================

class Finished(Exception):
    """Raised by scipy's objective once the count is reached, to stop the search."""


def run_scipy(ledger, space, seed, start):
    from scipy.optimize import differential_evolution

    def objective(columns):
        if ledger.remaining == 0:
            raise Finished
        return ledger.energies([space.decode(column) for column in columns.T])

    rows = max(POPULATION_MIN, space.batch)
    integrality = [variable.kind in ("integer", "choice") for variable in space.variables]
    try:
        # tol 0 and atol -1: never converged, so only the count ends the search
        differential_evolution(objective, space.bounds(), maxiter=ledger.evaluations, tol=0,
                               atol=-1, init=initial(space, seed, rows, start), polish=False,
                               updating="deferred", vectorized=True, rng=seed,
                               integrality=integrality)
    except Finished:
        pass


# ============================================================================
# pymoo: genetic algorithm
# ============================================================================

def run_pymoo(ledger, space, seed, start):
    from pymoo.algorithms.soo.nonconvex.ga import GA
    from pymoo.config import Config
    from pymoo.core.problem import Problem
    from pymoo.core.repair import Repair
    from pymoo.optimize import minimize

    Config.warnings["not_compiled"] = False
    Config.show_compile_hint = False
    bounds = numpy.array(space.bounds())

    class Batches(Problem):
        def __init__(self):
            super().__init__(n_var=len(bounds), n_obj=1, xl=bounds[:, 0], xu=bounds[:, 1])

        def _evaluate(self, rows, out, *args, **kwargs):
            out["F"] = ledger.energies([space.decode(row) for row in rows])

    # snap each row to its decoded point, so duplicates are found on the grid
    class Snap(Repair):
        def _do(self, problem, rows, **kwargs):
            return numpy.array([space.encode(space.decode(row)) for row in rows])

    algorithm = GA(pop_size=space.batch, sampling=initial(space, seed, space.batch, start),
                   repair=Snap(), eliminate_duplicates=True)
    # pymoo counts the unrun candidates past the count too, so it ends with the batch
    minimize(Batches(), algorithm, ("n_eval", ledger.evaluations), seed=seed, verbose=False)


# ============================================================================
# optuna: TPE through ask and tell
# ============================================================================

def process_name():
    """Host, id and start time of this process."""
    process = psutil.Process()
    return f"{socket.gethostname()} {process.pid} {process.create_time():.3f}"


def running(name):
    """Whether the process of a process_name still runs; one on another host counts as running."""
    try:
        host, pid, started = name.split()
        if host != socket.gethostname():
            return True
        process = psutil.Process(int(pid))
        return (f"{process.create_time():.3f}" == started
                and process.status() != psutil.STATUS_ZOMBIE)
    except (ValueError, psutil.Error):
        return False


def distributions(space):
    import optuna

    found = {}
    for variable in space.variables:
        if variable.kind == "real":
            found[variable.name] = optuna.distributions.FloatDistribution(
                variable.low, variable.high, step=variable.step)
        elif variable.kind == "integer":
            found[variable.name] = optuna.distributions.IntDistribution(variable.low,
                                                                        variable.high)
        else:
            found[variable.name] = optuna.distributions.CategoricalDistribution(variable.choices)
    return found


def open_storage(storage):
    """An optuna storage: in memory for None, else an RDBStorage of the URL."""
    import optuna

    if storage is None:
        return optuna.storages.InMemoryStorage()
    if not isinstance(storage, str):
        raise BackendError(f"storage {storage!r} is not a database URL")
    if not storage.startswith("sqlite:///") or storage == "sqlite:///:memory:":
        return optuna.storages.RDBStorage(storage)
    path = pathlib.Path(storage[len("sqlite:///"):])
    path.parent.mkdir(parents=True, exist_ok=True)
    # Lock the database file while its tables are made: two processes
    # making them at once can fail. flock leaves SQLite's own fcntl locks
    # alone, and SQLite takes the empty file for a new database.
    with path.open("a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            return optuna.storages.RDBStorage(
                storage, engine_kwargs={"connect_args": {"timeout": SQLITE_TIMEOUT}})
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def trial_record(space, trial, index):
    """Record of a finished optuna trial; a trial of another space raises."""
    from optuna.trial import TrialState

    try:
        values = space.check(trial.params)
    except search.SearchError as error:
        raise BackendError(f"trial {trial.number} does not fit the search space: "
                           f"{error}") from None
    score = trial.value if trial.state == TrialState.COMPLETE else None
    return Record(index, trial.user_attrs.get("batch", 0), values, score)


def run_optuna(space, evaluate, evaluations, seed, start, storage, study_name, progress):
    import optuna
    from optuna.trial import TrialState

    # quiet optuna's INFO lines, such as that of each study it makes
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    name = study_name or STUDY_PREFIX + space.block
    study = optuna.create_study(storage=open_storage(storage), study_name=name,
                                sampler=optuna.samplers.TPESampler(seed=seed),
                                direction="minimize", load_if_exists=True)
    if study.direction != optuna.study.StudyDirection.MINIMIZE:
        raise BackendError(f"study {name} maximises")
    me = process_name()
    fixed = distributions(space)

    # trials of earlier runs: finished, or left running by a killed run
    counted = []
    trials = study.get_trials(deepcopy=False)
    for trial in trials:
        owner = trial.user_attrs.get("process")
        if owner is not None and owner != me and running(owner):
            continue
        if trial.state == TrialState.RUNNING:
            # a trial asked but not yet named by its process: leave it to that process
            if owner is None:
                continue
            study.tell(trial.number, state=TrialState.FAIL, skip_if_finished=True)
            counted.append(trial.number)
        elif trial.state.is_finished():
            counted.append(trial.number)
    if not trials and start is not None:
        study.enqueue_trial(start, skip_if_exists=True)

    def read_back(numbers):
        chosen = sorted(numbers)
        by_number = {trial.number: trial for trial in study.get_trials(deepcopy=False)}
        return [trial_record(space, by_number[number], index)
                for index, number in enumerate(chosen)]

    ledger = Ledger(space, evaluate, evaluations, progress, read_back(counted))
    told = []
    while ledger.remaining:
        count = min(space.batch, ledger.remaining)
        batch_trials = []
        for _ in range(count):
            trial = study.ask(fixed)
            trial.set_user_attr("process", me)
            trial.set_user_attr("batch", ledger.batches + 1)
            batch_trials.append(trial)
        candidates = [space.check(trial.params) for trial in batch_trials]
        try:
            scores = ledger.run(candidates)
        except BaseException:
            for trial in batch_trials:
                study.tell(trial, state=TrialState.FAIL, skip_if_finished=True)
            raise
        for trial, score in zip(batch_trials, scores):
            if score is None:
                study.tell(trial, state=TrialState.FAIL)
            else:
                study.tell(trial, score)
            told.append(trial.number)
    return History(backend="optuna", seed=seed, evaluations=evaluations,
                   records=read_back([*counted, *told]))
