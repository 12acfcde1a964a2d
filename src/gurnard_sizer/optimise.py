# ============================================================================
# optimise.py
# Biquad core sized for least LP noise over amplitude
# ============================================================================

"""Size the biquad core by batch ngspice runs under one of three backends.

    python -m gurnard_sizer optimise --backend scipy --evaluations 48 --seed 1

The search space is sizes/search.toml (gurnard_sizer.search). A candidate
is a value for each variable. Its figures come from one set of the batch
driver at the search file's corner: the optimiser's deck holds the biquad
netlist with every width, length and damper size of a variable as a
parameter, and the bench stand-in with its code ratios, so alterparam and
reset apply a candidate and the models are parsed once a deck. Variables
that change the netlist's structure (instance counts) group the batch:
each group has a netlist of its own.

The objective is the LP output noise integrated to 2*fo over the LP output
amplitude at 1 % THD, at the 5 MHz and Q = 1 codes. The amplitude is
estimated from one LP record at 0.65 of the class-A limit 2*IB1: THD goes
as the input peak to the power THD_EXPONENT, so the 1 % point lies at
peak*(1 %/THD)^(1/THD_EXPONENT), and the LP rms scales with the peak. The
best candidates are then run through benches/thd.sp, and the best of them
by its dynamic range is written to sizes/.

A candidate meets its constraints (the search file's [[constraint]] rows
and the supply limit) or scores PENALTY plus its summed violations, so
every feasible candidate beats every infeasible one. A candidate whose run
fails scores infinity: the backend counts it as failed and goes on.
"""

import argparse
import concurrent.futures
import csv
import dataclasses
import importlib.util
import math
import pathlib
import shutil
import sys
import time

from gurnard_sizer import backends, driver, netlist, search, spice

# ============================================================================
# Constants
# ============================================================================

ROOT           = netlist.ROOT
SEARCH         = ROOT / "sizes" / "search.toml"
SIZES          = ROOT / "sizes"
LIMITS         = ROOT / "signoff" / "biquad.limits.toml"
RUN            = ROOT / "build" / "optimise"
RECORD         = ROOT / "doc" / "optimisation.md"
HISTORIES      = ROOT / "doc" / "optimisation"
MEASURE        = ROOT / "benches" / "biquad_optimise.ctl"
THD            = ROOT / "benches" / "thd.py"
BACKENDS       = ("scipy", "optuna", "pymoo")
PENALTY        = 1.0            # score floor of an infeasible candidate
RECORD_SHARE   = 0.65           # input peak of the LP record, of 2*IB1
# THD of the LP record against its input peak: 0.82 % to 1.64 % from 0.65
# to 0.90 of 2*IB1 at tt in run 8 (doc/biquad.md, section 5.6), a power of 2.1
THD_EXPONENT   = 2.0
TONE_HZ        = 625e3          # fo/8 of the 5 MHz code
SETTLE_FO      = (1, 11, 21)    # settle short list: fo codes
SETTLE_Q       = (0,)           # and Q codes (the least damped, run 8's grid)
CONFIRMED      = 3              # best candidates run through benches/thd.sp
# largest |estimated LP rms / thd bench's - 1| of a confirmed candidate:
# past it the estimate that ranked the candidates is wrong, and the run fails
ESTIMATE_ERROR = 0.25
FIGURES        = ("trim_code", "fo_hz", "q_q05", "q_q1", "q_q2", "q_q4", "fo_ap_bp_pct",
                  "hf_peak_db", "lp_noise_a", "ib1_a", "is2_a", "vce_max_v", "idd_a",
                  "p_settle_v", "p_shift_v", "record_input_a")
CODE_KEYS      = ("r2", "k1", "k3", "ap_factor")
SIZE_FILES     = ("biquad", "ccccta_in", "ccccta_loop", "ccccta_bp")
DEVICE_SIGNS   = ("nmos", "pmos", "damper")


class OptimiseError(RuntimeError):
    """A search that cannot start or whose figures cannot be read."""


# ============================================================================
# Parameters of a candidate
# ============================================================================

def parameter_of(target):
    """(cell, size key for netlist symbols or None, alterparam name) of a target.

    A code of the top ('biquad:codes.r2', 'biquad:codes.q_factors[3]') is
    altered by its own name in the bench stand-in; a device size of a cell
    ('ccccta_in:pmos.x.length') becomes a parameter of the netlist. Any
    other target (an instance count) changes the netlist: None.
    """
    cell, _, key = str(target).partition(":")
    if key.startswith("codes."):
        name = key[len("codes."):]
        if name in CODE_KEYS:
            return cell, None, name
        if name.startswith("q_factors[") and name.endswith("]"):
            return cell, None, f"q_factor_{int(name[len('q_factors['):-1])}"
        return None
    if key.split(".")[0] in DEVICE_SIGNS:
        return cell, key, None
    return None


def is_structural(variable):
    """True for a variable whose value changes the netlist."""
    found = [parameter_of(target) for target in variable.targets]
    if all(item is None for item in found):
        return True
    if any(item is None for item in found):
        raise OptimiseError(f"variable {variable.name}: its targets mix a netlist structure "
                            "and a parameter")
    return False


def parameter_name(variable):
    """Netlist parameter that carries a device-size variable."""
    return f"size_{variable.name}"


def symbols(space):
    """{cell: {size key: parameter}} of the device-size variables."""
    found = {}
    for variable in space.variables:
        if is_structural(variable):
            continue
        for target in variable.targets:
            cell, key, _ = parameter_of(target)
            if key is not None:
                found.setdefault(cell, {})[key] = parameter_name(variable)
    return found


def set_values(space, values):
    """{alterparam name: value} of a candidate's parametric variables, SI units."""
    found = {}
    for variable in space.variables:
        if is_structural(variable):
            continue
        value = values[variable.name]
        scale = 1e-6 if variable.unit == "u" else 1.0
        for target in variable.targets:
            _, key, name = parameter_of(target)
            found[parameter_name(variable) if key is not None else name] = value * scale
    return found


def structure(space, values):
    """Key of a candidate's netlist: its structural variables' values."""
    return tuple((variable.name, values[variable.name]) for variable in space.variables
                 if is_structural(variable))


# ============================================================================
# Deck of one netlist group
# ============================================================================

CIRCUIT = """\
.include {netlist}
{bias}
.options {options}
.param fo_code=10 q_code=1 trim_code=7
.param amplitude=0 tone={tone:g} kick=0
{parameters}

VDD     vdd     0       {{vdd}}
IIN     0       iin     dc 0 ac 1 sin(0 {{amplitude}} {{tone}})
IKICK   0       iin     pulse(0 {{kick}} 10n 1n 1n 1n 1)
VLP     ilp     agnd    0
VBP     ibp     agnd    0
VBR     ibr     agnd    0
VHP     ihp     agnd    0
VAP     iap     agnd    0
XDUT    iin ilp ibp ibr ihp iap damp ib1 is1 ib2 is2 ib3 is3 agnd vcasn vcasp vcasc vdd 0 biquad
HLP     nlp     0       VLP     1
"""


def copy_sizes(folder, sizes=SIZES):
    """Copy the sizes files of the biquad into folder/sizes."""
    target = pathlib.Path(folder) / "sizes"
    target.mkdir(parents=True, exist_ok=True)
    for name in SIZE_FILES:
        shutil.copy(pathlib.Path(sizes) / f"{name}.toml", target / f"{name}.toml")
    return target


def candidate_top(space, values, folder, sizes=SIZES):
    """Top sizes file of a candidate, written into a copy of the sizes in folder."""
    copied = copy_sizes(folder, sizes)
    search.write(space, values, copied)
    return copied / f"{space.block}.toml"


def group_bench(space, values, folder, sizes=SIZES):
    """Bench of the netlist group of a candidate, rendered in folder."""
    folder = pathlib.Path(folder)
    top = candidate_top(space, values, folder, sizes)
    netlist_path = folder / "biquad.spice"
    netlist_path.write_text(netlist.render_top(top, symbols(space)))
    bias = netlist.render_bias(top)
    defaults = set_values(space, values)
    parameters = "\n".join(f".param {name}={value:.9g}" for name, value in defaults.items()
                           if name.startswith("size_"))
    codes = netlist.load_top(top)["codes"]
    measure = "\n".join([
        f'setcs ROOT = "{ROOT}"',
        f"set opt_trim_low = {codes['trim_low']}",
        f"set opt_trim_step = {codes['trim_step']}",
        f"set opt_record_share = {RECORD_SHARE}",
        f"set opt_settle_fo = ( {' '.join(map(str, SETTLE_FO))} )",
        f"set opt_settle_q = ( {' '.join(map(str, SETTLE_Q))} )",
        f"source {MEASURE}",
    ])
    return driver.Bench(
        title="optimiser bench: biquad core, one candidate a set",
        circuit=CIRCUIT.format(netlist=netlist_path.resolve(), bias=bias, options=spice.OPTIONS,
                               tone=TONE_HZ, parameters=parameters),
        parameters=tuple(defaults),
        measure=measure,
        figures=FIGURES,
        saves=("i(vlp)",),
    )


# ============================================================================
# Figures of a candidate
# ============================================================================

def thd_module():
    """benches/thd.py, the thd bench's post script, as a module."""
    specification = importlib.util.spec_from_file_location("gurnard_thd_post", THD)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def amplitude(times, values, input_peak, limit_peak, thd=None):
    """(THD of the record in %, estimated LP rms at 1 % THD) of one LP record.

    The 1 % point is held at or under limit_peak, the class-A limit 2*IB1,
    past which the input stage clips whatever THD the record extrapolates.
    """
    thd = thd or thd_module()
    if not 0 < input_peak < limit_peak:
        raise OptimiseError(f"LP record: input peak {input_peak:g} A is not between 0 and "
                            f"the class-A limit {limit_peak:g} A")
    try:
        kept, periods = thd.whole_periods(list(times), list(values), TONE_HZ)
        distortion, fundamental = thd.distortion(kept, periods)
    except thd.ThdError as error:
        raise OptimiseError(f"LP record: {error}") from None
    scale = limit_peak / input_peak
    if distortion > 0:
        scale = min(scale, (1.0 / distortion) ** (1.0 / THD_EXPONENT))
    return distortion, fundamental / math.sqrt(2) * scale


def objective(figures):
    """LP noise over the estimated LP rms at 1 % THD."""
    if not figures["lp_rms_a"] > 0 or not figures["lp_noise_a"] > 0:
        raise OptimiseError(f"noise {figures['lp_noise_a']:g} A or amplitude "
                            f"{figures['lp_rms_a']:g} A is not above zero")
    return figures["lp_noise_a"] / figures["lp_rms_a"]


def violations(space, figures):
    """{constraint name: violation} of every constraint that a candidate misses."""
    found = {}
    limit = space.supply.limit
    if figures["idd_a"] > limit:
        found["supply"] = (figures["idd_a"] - limit) / limit
    for constraint in space.constraints:
        if constraint.figure not in figures:
            raise OptimiseError(f"constraint {constraint.name}: the bench gives no figure "
                                f"{constraint.figure}")
        violation = constraint.violation(figures[constraint.figure])
        if violation > 0:
            found[constraint.name] = violation
    return found


def score(space, figures):
    """Objective when every constraint holds, else PENALTY plus the violations."""
    missed = violations(space, figures)
    if missed:
        return PENALTY + sum(missed.values())
    return objective(figures)


# ============================================================================
# Batch
# ============================================================================

@dataclasses.dataclass
class Evaluator:
    """Runs batches of candidates through the driver; keeps every figure."""

    space:    object
    folder:   pathlib.Path
    workers:  int
    corner:   object
    sizes:    pathlib.Path = SIZES
    executor: object = None
    log:      list = dataclasses.field(default_factory=list)
    batches:  int = 0

    def __call__(self, candidates):
        self.batches += 1
        folder = self.folder / f"batch_{self.batches}"
        groups = {}
        for index, values in enumerate(candidates):
            groups.setdefault(structure(self.space, values), []).append(index)
        results = [None] * len(candidates)
        own = self.executor is None
        pool = self.executor or concurrent.futures.ThreadPoolExecutor(max_workers=self.workers)
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as outer:
                futures = {outer.submit(self.run_group, members, candidates,
                                        folder / f"group_{number}", pool): members
                           for number, members in enumerate(groups.values())}
                for future in concurrent.futures.as_completed(futures):
                    for index, result in future.result().items():
                        results[index] = result
        finally:
            if own:
                pool.shutdown()
        scores = []
        for values, (figures, reason) in zip(candidates, results):
            value = math.inf if figures is None else score(self.space, figures)
            self.log.append({"values": dict(values), "figures": figures, "reason": reason,
                             "score": None if figures is None else value})
            scores.append(value)
        return scores

    def run_group(self, members, candidates, folder, pool):
        """{candidate index: (figures or None, reason)} of one netlist group."""
        bench = group_bench(self.space, candidates[members[0]], folder, self.sizes)
        sets = [set_values(self.space, candidates[index]) for index in members]
        workers = max(1, min(self.workers, len(sets)))
        batch = driver.run(bench, sets, self.corner, folder / "runs", workers=workers,
                           executor=pool)[self.corner.name]
        thd = thd_module()
        found = {}
        for number, index in enumerate(members):
            try:
                figures = dict(batch[number])
                times, values = batch.waveform(number, "i(vlp)")
                figures["record_thd_pct"], figures["lp_rms_a"] = amplitude(
                    times, values, figures["record_input_a"], 2 * figures["ib1_a"], thd)
                figures["objective"] = objective(figures)
                figures["dr_estimate_db"] = 20 * math.log10(figures["lp_rms_a"]
                                                             / figures["lp_noise_a"])
                found[index] = (figures, "")
            except (driver.SetError, OptimiseError) as error:
                found[index] = (None, str(error))
        return found


# ============================================================================
# Confirmation by the thd bench
# ============================================================================

def render_candidate(space, values, folder, sizes=SIZES):
    """Sizes, netlist and bench stand-in of a candidate in folder."""
    folder = pathlib.Path(folder)
    top = candidate_top(space, values, folder, sizes)
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / "biquad.spice").write_text(netlist.render_top(top))
    benches = folder / "benches"
    shutil.rmtree(benches, ignore_errors=True)
    shutil.copytree(ROOT / "benches", benches)
    (benches / "biquad_bias.inc").write_text(netlist.render_bias(top))
    return folder


def confirm(space, values, folder, sizes=SIZES):
    """dr_db and the thd bench's figures of a candidate at tt."""
    folder = pathlib.Path(folder)
    render_candidate(space, values, folder / "candidate", sizes)
    run = folder / "run"
    found = spice.run("thd.sp", run, benches=folder / "candidate" / "benches",
                      netlists=folder / "candidate" / "netlist")
    # thd.py reads the deck's output as run.log beside the records
    shutil.copy(run / "thd.log", run / "benches" / "run.log")
    thd = thd_module()
    try:
        found.update(thd.measure(run / "benches"))
    except thd.ThdError as error:
        raise OptimiseError(f"thd bench: {error}") from None
    return found


# ============================================================================
# History with figures
# ============================================================================

def write_history(path, history, log, space):
    """CSV of every candidate: index, batch, score, variables, figures."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [variable.name for variable in space.variables]
    figure_names = [*FIGURES, "record_thd_pct", "lp_rms_a", "objective", "dr_estimate_db"]
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by python -m gurnard_sizer optimise: backend {history.backend}, "
                     f"seed {history.seed}, {history.evaluations} evaluations\n")
        writer = csv.writer(stream)
        writer.writerow(["index", "batch", "score", *names, *figure_names, "reason"])
        for record, entry in zip(history.records, log):
            figures = entry["figures"] or {}
            writer.writerow([record.index, record.batch,
                             "" if record.score is None else f"{record.score:.6g}",
                             *[record.values[name] for name in names],
                             *[f"{figures[name]:.6g}" if name in figures else ""
                               for name in figure_names], entry["reason"]])
    return path


def read_history(path):
    """(header line, rows as dicts) of a history CSV; a garbled file raises."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OptimiseError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("# generated by python -m gurnard_sizer optimise"):
        raise OptimiseError(f"{path}: no header line of the optimiser")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or "score" not in rows[0]:
        raise OptimiseError(f"{path}: no candidate rows")
    return lines[0], rows


# ============================================================================
# Search
# ============================================================================

def tt_corner(space):
    """The driver corner of the search file's objective and supply."""
    names = {space.objective.corner, space.supply.corner}
    if len(names) != 1:
        raise OptimiseError(f"{space.path}: objective and supply name two corners; one deck "
                            "runs one corner")
    if (space.objective.fo_code, space.objective.q_code) != (10, 1):
        raise OptimiseError(f"{space.path}: [objective] must be fo code 10 and Q code 1, "
                            "the codes that benches/biquad_optimise.ctl measures")
    if (space.supply.fo_code, space.supply.q_code) != (20, 1):
        raise OptimiseError(f"{space.path}: [supply] must be fo code 20 and Q code 1, "
                            "the codes that benches/biquad_optimise.ctl measures")
    return driver.corners(LIMITS, sorted(names))[0]


def check_estimate(estimate, bench):
    """Raise unless the estimated LP rms lies within ESTIMATE_ERROR of the bench's."""
    if not bench > 0 or not abs(estimate / bench - 1) <= ESTIMATE_ERROR:
        raise OptimiseError(f"estimated LP rms {estimate:.4g} A against the thd bench's "
                            f"{bench:.4g} A: more than {ESTIMATE_ERROR:.0%} apart")


def confirmed(space, log, folder, count, sizes=SIZES, workers=1):
    """The best feasible candidates run through the thd bench, best first.

    Ranked by the objective of the thd bench's own noise and amplitude.
    """
    # a resumed Optuna study's earlier trials have no figures here
    feasible = [entry for entry in log if entry["score"] is not None
                and entry["score"] < PENALTY and entry["figures"] is not None]
    feasible.sort(key=lambda entry: entry["score"])
    chosen = feasible[:count]

    def one(item):
        number, entry = item
        found = confirm(space, entry["values"], pathlib.Path(folder) / f"confirm_{number}", sizes)
        found["objective"] = objective(found)
        check_estimate(entry["figures"]["lp_rms_a"], found["lp_rms_a"])
        return {"values": entry["values"], "estimate": entry["figures"], "bench": found}

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, enumerate(chosen)))
    results.sort(key=lambda result: result["bench"]["objective"])
    return results


def command_line(arguments):
    """The command as a reader would type it."""
    return (f"python -m gurnard_sizer optimise --backend {arguments.backend} "
            f"--evaluations {arguments.evaluations} --seed {arguments.seed}"
            + (f" --confirm {arguments.confirm}" if arguments.confirm != CONFIRMED else ""))


def run(arguments):
    """Search, confirm, write sizes and the record; return the exit status."""
    sizes = pathlib.Path(arguments.sizes)
    try:
        space = search.read(arguments.search, sizes)
    except search.SearchError as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 2
    corner = tt_corner(space)
    folder = pathlib.Path(arguments.folder) / arguments.backend
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    evaluator = Evaluator(space, folder, arguments.workers, corner, sizes)
    start = search.current(space, sizes)
    storage = arguments.storage or f"sqlite:///{(pathlib.Path(arguments.folder) / 'optuna.db').resolve()}"
    began = time.monotonic()
    history = backends.optimise(arguments.backend, space, evaluator, arguments.evaluations,
                                arguments.seed, start=start, storage=storage)
    elapsed = time.monotonic() - began
    log = evaluator.log
    if len(log) != len(history.records):
        # a resumed Optuna study holds trials that this run did not evaluate
        log = [{"values": record.values, "figures": None, "reason": "earlier run",
                "score": record.score} for record in history.records[:len(history.records) - len(log)]] + log
    histories = pathlib.Path(arguments.histories)
    write_history(histories / f"{arguments.backend}.csv", history, log, space)
    print(f"optimise {arguments.backend}: {len(history.records)} candidates in {elapsed:.0f} s, "
          f"{history.failed()} failed", file=sys.stderr)
    results = confirmed(space, log, folder, arguments.confirm, sizes, arguments.workers)
    if arguments.confirm and not results:
        print(f"optimise {arguments.backend}: no feasible candidate to confirm; sizes unchanged",
              file=sys.stderr)
        return 1
    if results:
        best = results[0]["values"]
    else:
        best_record = history.best()
        if best_record is None or best_record.score >= PENALTY:
            print(f"optimise {arguments.backend}: no feasible candidate; sizes unchanged",
                  file=sys.stderr)
            return 1
        best = best_record.values
    write_confirmed(histories / f"{arguments.backend}-confirmed.csv", results, space)
    search.write(space, best, sizes)
    write_chosen(histories / "chosen.csv", arguments, best, space)
    if arguments.record:
        write_record(pathlib.Path(arguments.record), space, histories)
    print(f"optimise {arguments.backend}: sizes written to {sizes}", file=sys.stderr)
    return 0


# ============================================================================
# Files of the record
# ============================================================================

CONFIRMED_FIGURES = ("trim_code", "lp_noise_a", "input_peak_a", "lp_rms_a", "dr_db", "objective")


def write_confirmed(path, results, space):
    """CSV of the confirmed candidates: estimate against the thd bench."""
    names = [variable.name for variable in space.variables]
    with pathlib.Path(path).open("w", newline="") as stream:
        stream.write("# generated by python -m gurnard_sizer optimise: candidates run through "
                     "benches/thd.sp at tt, best first\n")
        writer = csv.writer(stream)
        writer.writerow([*names, "estimate_lp_rms_a", "estimate_dr_db",
                         *[f"bench_{name}" for name in CONFIRMED_FIGURES]])
        for result in results:
            writer.writerow([*[result["values"][name] for name in names],
                             f"{result['estimate']['lp_rms_a']:.6g}",
                             f"{result['estimate']['dr_estimate_db']:.6g}",
                             *[f"{result['bench'][name]:.6g}" for name in CONFIRMED_FIGURES]])


def write_chosen(path, arguments, values, space):
    """CSV of the sizes that the last run wrote, with its command."""
    with pathlib.Path(path).open("w", newline="") as stream:
        stream.write("# generated by python -m gurnard_sizer optimise: the candidate written "
                     "to sizes/\n")
        writer = csv.writer(stream)
        writer.writerow(["command", *[variable.name for variable in space.variables]])
        writer.writerow([command_line(arguments), *[values[variable.name]
                                                   for variable in space.variables]])


def read_rows(path):
    """Rows of a generated CSV; [] for a missing file."""
    path = pathlib.Path(path)
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def best_so_far(rows):
    """Running least score of feasible candidates, None before the first."""
    found, best = [], None
    for row in rows:
        value = float(row["score"]) if row["score"] else None
        if value is not None and value < PENALTY and (best is None or value < best):
            best = value
        found.append(best)
    return found


def plot(path, runs):
    """SVG of the best objective against evaluations, one line a backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for backend, rows in runs.items():
        trace = best_so_far(rows)
        points = [(index + 1, value) for index, value in enumerate(trace) if value is not None]
        if points:
            axes.step([point[0] for point in points], [point[1] * 1e3 for point in points],
                      where="post", label=backend)
    axes.set_xlabel("evaluations")
    axes.set_ylabel("best LP noise over amplitude (x 1e-3)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    axes.set_title("Best feasible objective against evaluations, tt", fontsize=10)
    figure.tight_layout()
    matplotlib.rcParams["svg.hashsalt"] = "gurnard"
    figure.savefig(path, metadata={"Date": None})
    pyplot.close(figure)


# ============================================================================
# Throughput: the driver against one ngspice process a candidate
# ============================================================================

def throughput_candidates(space, start, count, seed):
    """count candidates from the seed, structural variables at the start."""
    import random

    generator = random.Random(seed)
    candidates = [dict(start)]
    while len(candidates) < count:
        vector = [generator.uniform(low, high) for low, high in space.bounds()]
        values = space.decode(vector)
        for variable in space.variables:
            if is_structural(variable):
                values[variable.name] = start[variable.name]
        candidates.append(values)
    return candidates


def throughput(space, sizes, folder, count, workers, seed):
    """{mode: (seconds, core-minutes, candidates per core-minute, failed)}."""
    corner = tt_corner(space)
    start = search.current(space, sizes)
    candidates = throughput_candidates(space, start, count, seed)
    found = {}

    # batch: one deck a worker, models parsed once a deck
    began = time.monotonic()
    evaluator = Evaluator(space, pathlib.Path(folder) / "batch", workers, corner, sizes)
    scores = evaluator(candidates)
    seconds = time.monotonic() - began
    found["driver"] = (seconds, scores)

    # one ngspice process a candidate, workers at a time
    def alone(item):
        number, values = item
        one = Evaluator(space, pathlib.Path(folder) / f"alone_{number}", 1, corner, sizes)
        return one([values])[0]

    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        alone_scores = list(pool.map(alone, enumerate(candidates)))
    found["process"] = (time.monotonic() - began, alone_scores)
    rows = {}
    for mode, (seconds, values) in found.items():
        core_minutes = seconds * workers / 60
        rows[mode] = (seconds, core_minutes, len(candidates) / core_minutes,
                      sum(1 for value in values if math.isinf(value)))
    return rows


def write_throughput(path, rows, count, workers):
    with pathlib.Path(path).open("w", newline="") as stream:
        stream.write(f"# generated by python -m gurnard_sizer optimise --throughput {count} "
                     f"--workers {workers}\n")
        writer = csv.writer(stream)
        writer.writerow(["mode", "candidates", "workers", "seconds", "core_minutes",
                         "candidates_per_core_minute", "failed"])
        for mode, (seconds, core_minutes, rate, failed) in rows.items():
            writer.writerow([mode, count, workers, f"{seconds:.1f}", f"{core_minutes:.2f}",
                             f"{rate:.3f}", failed])


# ============================================================================
# Record: doc/optimisation.md
# ============================================================================

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def short(value, digits=4):
    """A figure in a short form; '' stays ''."""
    if value in ("", None):
        return ""
    return f"{float(value):.{digits}g}"


def decibels(value):
    return "" if value in ("", None) else f"{float(value):.2f}"


def write_record(path, space, histories):
    """The generated record of the last runs of every backend."""
    histories = pathlib.Path(histories)
    runs, headers = {}, {}
    for backend in BACKENDS:
        path_csv = histories / f"{backend}.csv"
        if path_csv.is_file():
            headers[backend], runs[backend] = read_history(path_csv)
    chosen = read_rows(histories / "chosen.csv")
    names = [variable.name for variable in space.variables]
    written = chosen[0] if chosen else None
    chosen_backend = written["command"].split("--backend ")[1].split()[0] if written else None
    # the first candidate of every run is the starting point
    start = runs[chosen_backend][0] if chosen_backend in runs else {name: "" for name in names}
    lines = ["# Optimisation record of the biquad core", "",
             "Generated by `python -m gurnard_sizer optimise` (src/gurnard_sizer/optimise.py) "
             "from the histories in doc/optimisation/; do not edit. Every figure below is "
             "from the runs that the histories name, on the schematic at tt, with the "
             "bench bias stand-in.", "",
             "## 1 Runs", "",
             "The runs behind this record are given in the following table. Each "
             "candidate's figures come from one set of the batch driver "
             "(benches/biquad_optimise.ctl); the objective is the LP output noise to "
             "2·fo over the LP rms at 1 % THD, estimated from one LP record.", ""]
    rows = []
    for backend, history in runs.items():
        scores = [float(row["score"]) if row["score"] else None for row in history]
        feasible = [value for value in scores if value is not None and value < PENALTY]
        failed = sum(1 for value in scores if value is None)
        best = min(feasible) if feasible else None
        best_row = history[scores.index(best)] if feasible else {}
        rows.append([backend, headers[backend].split(": ", 1)[1], len(history), failed,
                     len(feasible), short(best), decibels(best_row.get("dr_estimate_db"))])
    lines += [markdown_table(["backend", "run", "candidates", "failed", "feasible",
                              "best objective", "estimated DR, dB"], rows), ""]
    if len(runs) > 1:
        plot(histories / "best.svg", runs)
        lines += ["The best feasible objective after each evaluation is plotted below for "
                  "every backend.", "", "![best objective](optimisation/best.svg)", ""]
    lines += ["## 2 Search space and result", ""]
    if written:
        lines += [f"sizes/ holds the candidate of `{written['command']}`. The search "
                  "space, the starting point (the sizes before the search) and that "
                  "candidate are given in the following table.", ""]
    rows = []
    for variable in space.variables:
        bounds = (", ".join(map(str, variable.choices)) if variable.kind == "choice"
                  else f"{variable.low:g} to {variable.high:g}")
        unit = " um" if variable.unit == "u" else ""
        rows.append([variable.name, variable.kind, bounds + unit, start[variable.name],
                     written[variable.name] if written else ""])
    lines += [markdown_table(["variable", "kind", "bounds", "start", "result"], rows), ""]
    if written:
        backend = chosen_backend
        history = runs.get(backend, [])
        ranked = sorted((row for row in history if row["score"] and float(row["score"]) < PENALTY),
                        key=lambda row: float(row["score"]))
        figure_names = ("fo_hz", "q_q05", "q_q1", "q_q2", "q_q4", "fo_ap_bp_pct", "hf_peak_db",
                        "idd_a", "vce_max_v", "p_settle_v", "lp_noise_a", "lp_rms_a")
        lines += ["## 3 Best candidates", "",
                  f"The five best feasible candidates of the {backend} run, and its first "
                  "candidate, the starting point, are given in the following table.", ""]
        rows = []
        for row in ([history[0]] if history else []) + ranked[:5]:
            rows.append([row["index"], short(row["score"]), decibels(row["dr_estimate_db"]),
                         *[short(row[name]) for name in figure_names]])
        lines += [markdown_table(["index", "score", "DR est., dB", *figure_names], rows), ""]
        confirmed_rows = read_rows(histories / f"{backend}-confirmed.csv")
        if confirmed_rows:
            lines += ["## 4 Confirmation by the thd bench", "",
                      "The best candidates were run through benches/thd.sp at tt (its trim, "
                      "three records and benches/thd.py). The estimate and the bench "
                      "are given in the following table, best first by the bench.", ""]
            rows = [[*[row[name] for name in names[:3]], short(row["estimate_lp_rms_a"]),
                     short(row["bench_lp_rms_a"]), short(row["estimate_dr_db"]),
                     short(row["bench_dr_db"])] for row in confirmed_rows]
            lines += [markdown_table([*names[:3], "LP rms est., A", "LP rms bench, A",
                                      "DR est., dB", "DR bench, dB"], rows), ""]
    rates = read_rows(histories / "throughput.csv")
    if rates:
        lines += ["## 5 Throughput", "",
                  "The same candidates were run through the driver (one deck a worker, "
                  "models parsed once a deck) and as one ngspice process a candidate, in "
                  "one run of `python -m gurnard_sizer optimise --throughput`. The figures "
                  "are given in the following table.", ""]
        lines += [markdown_table(["mode", "candidates", "workers", "wall, s", "core-minutes",
                                  "candidates a core-minute", "failed"],
                                 [[row[key] for key in ("mode", "candidates", "workers", "seconds",
                                                        "core_minutes",
                                                        "candidates_per_core_minute", "failed")]
                                  for row in rates]), ""]
        by_mode = {row["mode"]: float(row["candidates_per_core_minute"]) for row in rates}
        if {"driver", "process"} <= set(by_mode):
            lines += [f"The driver runs {by_mode['driver'] / by_mode['process']:.2f} times the "
                      "candidates a core-minute of one ngspice process a candidate.", ""]
    pathlib.Path(path).write_text("\n".join(lines))
    return path


# ============================================================================
# Command line
# ============================================================================

def add_arguments(parser):
    parser.add_argument("--backend", choices=BACKENDS, default="scipy")
    parser.add_argument("--evaluations", type=int, default=48)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--confirm", type=int, default=CONFIRMED,
                        help="best candidates run through benches/thd.sp")
    parser.add_argument("--workers", type=int, default=driver.workers_default())
    parser.add_argument("--storage", default=None, help="Optuna storage URL")
    parser.add_argument("--search", default=str(SEARCH))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--folder", default=str(RUN))
    parser.add_argument("--histories", default=str(HISTORIES))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--throughput", type=int, default=0,
                        help="measure this many candidates, driver against processes, only")
    parser.add_argument("--record-only", action="store_true",
                        help="write the record from the histories, and run nothing")


def main(arguments):
    if arguments.evaluations < 1 or arguments.workers < 1 or arguments.confirm < 0:
        print("optimise: --evaluations and --workers must be 1 or more, --confirm 0 or more",
              file=sys.stderr)
        return 2
    if arguments.record_only:
        space = search.read(arguments.search, arguments.sizes)
        write_record(pathlib.Path(arguments.record), space, arguments.histories)
        return 0
    if arguments.throughput:
        space = search.read(arguments.search, arguments.sizes)
        rows = throughput(space, arguments.sizes, pathlib.Path(arguments.folder) / "throughput",
                          arguments.throughput, arguments.workers, arguments.seed)
        write_throughput(pathlib.Path(arguments.histories) / "throughput.csv", rows,
                         arguments.throughput, arguments.workers)
        write_record(pathlib.Path(arguments.record), space, arguments.histories)
        return 0
    return run(arguments)
