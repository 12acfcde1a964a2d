# ============================================================================
# driver.py
# Batch ngspice runs over the kit's corners
# ============================================================================

"""Batch ngspice driver.

A bench is a circuit, the parameters that a set alters, a measurement in
ngspice's control language and the names of the vectors it leaves as
figures. The driver writes one deck for each corner and part of a batch:
the corner's .lib lines once, then a .control loop that runs each set with
alterparam and reset. The models are parsed once for each deck.

A failed analysis leaves the previous plot current, so each set starts
with `destroy all` and an echoed start marker, its figures are tagged with
the set's index, and it ends with an end marker. A set whose end marker or
figures are missing, or whose lines hold an ngspice error, fails by its
corner and index; the other sets keep their own values. A wrong kit, a
missing .lib section, a garbled set, a count limit or an unparsed line
raises before any figure is returned.

Limits are counts: sets in a batch, and ngspice's iteration limits, which
every deck writes out.
"""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from gurnard_sizer import spice

# ============================================================================
# Constants
# ============================================================================

KIT            = spice.KIT
SETS_PER_BATCH = 2000           # largest batch, in sets
PROGRESS_SETS  = 20             # progress bar from this many sets, on a terminal
# Leave gminsteps and srcsteps unset: naming them, even at their defaults,
# switches ngspice from dynamic to spice3 gmin stepping, which fails on the
# ccccta's operating point.
ITERATIONS     = {              # ngspice count limits, its defaults written out
    "itl1":      100,           # dc iterations
    "itl2":      50,            # dc transfer curve iterations
    "itl4":      10,            # transient iterations a time point
}

# corner key, library file, section prefix, default
LIBRARIES = (
    ("process", "cornerMOShv.lib", "mos", None),
    ("hbt",     "cornerHBT.lib",   "hbt", "typ"),
    ("res",     "cornerRES.lib",   "res", "typ"),
    ("cap",     "cornerCAP.lib",   "cap", "typ"),
)

MARK      = "@@set"
START     = re.compile(rf"^{MARK} (\d+) start$")
END       = re.compile(rf"^{MARK} (\d+) end$")
TAGGED    = re.compile(r"^([A-Za-z_]\w*)@(\d+) =(.*)$")
NUMBER    = re.compile(spice.NUMBER)
ERRORS    = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                       r"timestep too small|no such (vector|variable)|is not available|"
                       r"undefined parameter|could not find|unable to open|operating point failed|"
                       r"dc solution failed")
PARAMETER = re.compile(r"(?im)^\s*\.param\b(.*)$")


class DriverError(RuntimeError):
    """A batch that cannot run or whose output cannot be read."""


class SetError(DriverError):
    """One set of a batch that produced no figures of its own."""

    def __init__(self, corner, index, reason):
        super().__init__(f"corner {corner}, set {index}: {reason}")
        self.corner = corner
        self.index  = index
        self.reason = reason


# ============================================================================
# Corners
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner of a limits file."""

    name:    str
    process: str
    vdd:     float
    temp:    float
    hbt:     str = "typ"
    res:     str = "typ"
    cap:     str = "typ"

    def sections(self):
        """(library file, section) of each corner library."""
        return [(library, f"{prefix}_{getattr(self, key)}")
                for key, library, prefix, _ in LIBRARIES]

    def library_lines(self):
        return [f".lib {library} {section}" for library, section in self.sections()]


def corners(limits, names=None, kit=KIT):
    """Corners of a limits file, in its order, or those named."""
    path = pathlib.Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"{path}: {error}") from error
    if data.get("kit") != kit:
        raise DriverError(f"{path}: kit '{data.get('kit')}' is not '{kit}'")
    found = []
    for entry in data.get("corner", []):
        values = {"name": entry.get("name"), "process": entry.get("process"),
                  "vdd": entry.get("vdd"), "temp": entry.get("temp")}
        missing = [key for key, value in values.items() if value is None]
        if missing:
            raise DriverError(f"{path}: corner {values['name']} has no {', '.join(missing)}")
        for key, _, _, default in LIBRARIES[1:]:
            values[key] = entry.get(key, default)
        found.append(Corner(**values))
    if not found:
        raise DriverError(f"{path}: no corner")
    if names is None:
        return found
    by_name = {corner.name: corner for corner in found}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise DriverError(f"{path}: no corner {', '.join(unknown)}")
    return [by_name[name] for name in names]


def model_folder(kit=KIT):
    """Folder of the kit's ngspice model libraries."""
    try:
        return spice.kit_path("libs.tech/ngspice/models", kit)
    except spice.BenchError as error:
        raise DriverError(str(error)) from None


def library_sections(path):
    """Section names that a library file defines with .lib NAME."""
    names = set()
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.add(words[1].lower())
    return names


def check_sections(corner, kit=KIT):
    """Raise unless the kit defines every .lib section of the corner."""
    folder = model_folder(kit)
    for library, section in corner.sections():
        path = folder / library
        if not path.is_file():
            raise DriverError(f"corner {corner.name}: {path}: no such file")
        if section.lower() not in library_sections(path):
            raise DriverError(f"corner {corner.name}: {library} has no section {section}")


# ============================================================================
# Bench
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Bench:
    """A circuit, the parameters a set alters, a measurement and its figures.

    circuit holds instances, sources, .param lines and .include lines with
    whole paths, but no .lib, .temp, .control or .end. measure is control
    language that runs the analyses and leaves each figure as a vector of
    one value. saves are vectors written to the set's raw file.
    """

    title:      str
    circuit:    str
    parameters: tuple
    measure:    str
    figures:    tuple
    saves:      tuple = ()

    def check(self):
        for word in (".lib", ".temp", ".control", ".endc", ".end"):
            if re.search(rf"(?im)^\s*{re.escape(word)}\b", self.circuit):
                raise DriverError(f"bench {self.title}: its circuit holds {word}; "
                                  "the driver writes it")
        declared = set()
        for match in PARAMETER.finditer(self.circuit):
            declared.update(name.lower() for name in re.findall(r"(\w+)\s*=", match.group(1)))
        missing = [name for name in self.parameters if name.lower() not in declared]
        if missing:
            raise DriverError(f"bench {self.title}: no .param for {', '.join(missing)}")
        for name in self.figures:
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise DriverError(f"bench {self.title}: figure name '{name}' is not a word")
        if not self.figures:
            raise DriverError(f"bench {self.title}: no figure")


def number(value):
    """A set's value as text; anything but a finite number raises."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriverError(f"value '{value}' is not a finite number")
    return f"{value:.12g}"


def check_sets(bench, sets):
    if not sets:
        raise DriverError(f"bench {bench.title}: an empty batch")
    if len(sets) > SETS_PER_BATCH:
        raise DriverError(f"bench {bench.title}: {len(sets)} sets, more than the "
                          f"{SETS_PER_BATCH} of a batch")
    for index, values in enumerate(sets):
        if set(values) != set(bench.parameters):
            raise DriverError(f"bench {bench.title}: set {index} gives {sorted(values)}, "
                              f"not {sorted(bench.parameters)}")
        try:
            [number(value) for value in values.values()]
        except DriverError as error:
            raise DriverError(f"bench {bench.title}: set {index}: {error}") from None


# ============================================================================
# Deck
# ============================================================================

def deck(bench, corner, indexed_sets):
    """Deck text of one corner and part: [(index, {parameter: value})]."""
    options = " ".join(f"{name}={value}" for name, value in ITERATIONS.items())
    lines = [f"{bench.title} at {corner.name}",
             "* generated by gurnard_sizer.driver; the run folder is its only copy",
             *corner.library_lines(),
             f".temp {number(corner.temp)}",
             f".param vdd={number(corner.vdd)}",
             f".options {options}",
             bench.circuit.strip(),
             ".control"]
    for index, values in indexed_sets:
        lines += ["destroy all", f'echo "{MARK} {index} start"']
        lines += [f"alterparam {name} = {number(value)}" for name, value in values.items()]
        lines += ["reset", bench.measure.strip()]
        lines += [f'echo "{name}@{index} = $&{name}"' for name in bench.figures]
        if bench.saves:
            lines.append(f"write set_{index}.raw {' '.join(bench.saves)}")
        lines.append(f'echo "{MARK} {index} end"')
    # quit: else batch mode ends on an error when the last analysis failed
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Log
# ============================================================================

def parse(log, corner, indices, figures, returncode=0):
    """({index: {figure: value}}, {index: reason}) of one part's log.

    A line that cannot be read raises DriverError for the whole part.
    """
    wanted = set(indices)
    values, failures, seen = {}, {}, set()
    current, found, faults = None, {}, []

    def close(reason=None):
        if reason is None and faults:
            reason = "ngspice: " + "; ".join(faults[:3])
        if reason is None:
            missing = [name for name in figures if name not in found]
            if missing:
                reason = f"no value for {', '.join(missing)}"
        if reason is None:
            values[current] = dict(found)
        else:
            failures[current] = reason

    for number_, raw in enumerate(log.splitlines(), 1):
        line = raw.strip()
        start, end, tagged = START.match(line), END.match(line), TAGGED.match(line)
        if start:
            index = int(start.group(1))
            if index not in wanted or index in seen:
                raise DriverError(f"corner {corner}: line {number_}: start of set {index} "
                                  "is not expected")
            if current is not None:
                close("no end marker")
            current, found, faults = index, {}, []
            seen.add(index)
        elif end:
            if current is None or int(end.group(1)) != current:
                raise DriverError(f"corner {corner}: line {number_}: '{line}' ends no open set")
            close()
            current = None
        elif tagged:
            name, index, value = tagged.group(1), int(tagged.group(2)), tagged.group(3).strip()
            if current is None or index != current or name not in figures or name in found:
                raise DriverError(f"corner {corner}: line {number_}: figure '{line}' "
                                  f"does not belong to set {current}")
            if not value:
                faults.append(f"{name} has no value")
            elif value.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                faults.append(f"{name} = {value}")
            elif not NUMBER.fullmatch(value):
                raise DriverError(f"corner {corner}: line {number_}: unparsed figure '{line}'")
            elif not math.isfinite(float(value)):
                faults.append(f"{name} = {value} overflows")
            else:
                found[name] = float(value)
        elif ERRORS.search(line):
            if current is None:
                raise DriverError(f"corner {corner}: line {number_}: ngspice outside a set: {line}")
            faults.append(line)
    if current is not None:
        close(f"no end marker (ngspice exit {returncode})")
    for index in wanted - seen:
        failures[index] = f"not reached (ngspice exit {returncode})"
    if returncode != 0 and not failures:
        raise DriverError(f"corner {corner}: ngspice exit {returncode} after every set ended")
    return values, failures


# ============================================================================
# Batch
# ============================================================================

class Batch:
    """Figures of one corner's sets; a failed set raises when it is read."""

    def __init__(self, corner, folder_of, values, failures):
        self.corner    = corner
        self.folder_of = folder_of
        self.values    = values
        self.failures  = failures

    def __len__(self):
        return len(self.values) + len(self.failures)

    def __getitem__(self, index):
        if index in self.failures:
            raise SetError(self.corner.name, index, self.failures[index])
        if index not in self.values:
            raise IndexError(f"corner {self.corner.name}: no set {index}")
        return self.values[index]

    def ok(self, index):
        return index in self.values

    def waveform(self, index, vector):
        """(axis, values) of a saved vector of one set, read by spicelib."""
        from spicelib import RawRead

        self[index]
        path = self.folder_of[index] / f"set_{index}.raw"
        if not path.is_file():
            raise SetError(self.corner.name, index, f"{path.name}: no raw file")
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = raw.get_trace_names()
        names = {name.lower(): name for name in traces}
        if vector.lower() not in names:
            raise SetError(self.corner.name, index, f"{path.name} holds no {vector}")
        # read the sweep as the first trace: spicelib gives a one-point run no axis
        return (raw.get_trace(traces[0]).get_wave(0),
                raw.get_trace(names[vector.lower()]).get_wave(0))


# ============================================================================
# Progress
# ============================================================================

class Progress:
    """A bar on stderr, for batches of many sets on a terminal."""

    def __init__(self, total, stream=None):
        self.stream = stream or sys.stderr
        self.total  = total
        self.done   = {}
        self.shown  = total >= PROGRESS_SETS and self.stream.isatty()

    def update(self, part, count):
        self.done[part] = count
        if self.shown:
            finished = sum(self.done.values())
            width = 40
            filled = width * finished // self.total
            self.stream.write(f"\r[{'#' * filled}{' ' * (width - filled)}] "
                              f"{finished}/{self.total} sets")
            self.stream.flush()

    def close(self):
        if self.shown:
            self.stream.write("\n")
            self.stream.flush()


# ============================================================================
# Run
# ============================================================================

def workers_default():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def split(indexed_sets, parts):
    """Contiguous parts of nearly equal size."""
    parts = max(1, min(parts, len(indexed_sets)))
    size, extra = divmod(len(indexed_sets), parts)
    chunks, start = [], 0
    for part in range(parts):
        stop = start + size + (1 if part < extra else 0)
        chunks.append(indexed_sets[start:stop])
        start = stop
    return chunks


def ended(text):
    """Count of end markers in a log."""
    return sum(1 for line in text.splitlines() if END.match(line.strip()))


def run_part(deck_text, folder, kit, progress=None, part=None):
    """Run one deck in its own folder; return (log text, exit code)."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        init = spice.spiceinit(kit).read_text()
    except spice.BenchError as error:
        raise DriverError(str(error)) from None
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text)
    log = folder / "run.log"
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    # -o keeps ngspice's errors in order with the markers
    process = subprocess.Popen(["ngspice", "-b", "-o", log.name, "deck.sp"], cwd=folder,
                               env=environment, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    while True:
        try:
            code = process.wait(timeout=0.5)
            break
        except subprocess.TimeoutExpired:
            if progress and log.is_file():
                progress.update(part, ended(log.read_text(errors="replace")))
    text = log.read_text(errors="replace") if log.is_file() else ""
    if progress:
        progress.update(part, ended(text))
    return text, code


def run(bench, sets, corners_, folder, workers=None, kit=KIT, executor=None):
    """Run every set at every corner; {corner name: Batch}.

    sets is a list of {parameter: value}; a set's index is its place in it.
    Each corner's sets are split into parts, workers parts in all (the
    cores of this process by default), and each part runs as one deck.

    With executor None the parts run on a pool of workers threads, which
    drive the progress bar. With a concurrent.futures.Executor given, such
    as a Dask client's get_executor(), each part is submitted to it as a
    run_part call without the progress bar, which a process or a Dask
    worker cannot share; the workers must see the same folder. Make a Dask
    executor with pure=False: run_part writes files, and Dask would hand
    back the stored result of a call with the same arguments instead of
    running it again. Either way every part's log is parsed before any
    figure is returned.
    """
    if isinstance(corners_, Corner):
        corners_ = [corners_]
    model_folder(kit)
    bench.check()
    check_sets(bench, sets)
    for corner in corners_:
        check_sections(corner, kit)
    if shutil.which("ngspice") is None:
        raise DriverError("ngspice is not on PATH")
    workers = workers or workers_default()
    if workers < 1:
        raise DriverError(f"{workers} workers")
    folder = pathlib.Path(folder)
    shutil.rmtree(folder, ignore_errors=True)

    # parts: each corner split so that every worker has one
    indexed = list(enumerate(sets))
    per_corner = max(1, math.ceil(workers / len(corners_)))
    tasks = []
    for corner in corners_:
        for number_, chunk in enumerate(split(indexed, per_corner)):
            tasks.append((corner, chunk, folder / corner.name / f"part_{number_}"))

    if executor is None:
        progress = Progress(len(sets) * len(corners_))
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
                futures = [pool.submit(run_part, deck(bench, corner, chunk), path, kit,
                                       progress, path)
                           for corner, chunk, path in tasks]
                outputs = [future.result() for future in futures]
        finally:
            progress.close()
    else:
        futures = [executor.submit(run_part, deck(bench, corner, chunk), path, kit, None, path)
                   for corner, chunk, path in tasks]
        outputs = [future.result() for future in futures]

    # read every part before any figure is returned
    results = {corner.name: ({}, {}, {}) for corner in corners_}
    for (corner, chunk, path), (text, code) in zip(tasks, outputs):
        values, failures = parse(text, corner.name, [index for index, _ in chunk],
                                 bench.figures, code)
        kept, failed, folder_of = results[corner.name]
        kept.update(values)
        failed.update(failures)
        folder_of.update({index: path for index, _ in chunk})
    return {corner.name: Batch(corner, results[corner.name][2], *results[corner.name][:2])
            for corner in corners_}
