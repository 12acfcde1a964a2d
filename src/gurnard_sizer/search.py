# ============================================================================
# search.py
# Search space of the optimiser and its sizes targets
# ============================================================================

"""Search space of the optimiser.

A search file (TOML) names the top block, the batch size, the supply and
objective runs, the variables and the constraints:

    [search]        block, batch
    [supply]        limit (A), fo_code, q_code, corner
    [objective]     fo_code, q_code, corner
    [[variable]]    name, kind (real, integer or choice), low, high, step,
                    unit, choices, targets
    [[constraint]]  name, figure, min, max

A target "CELL:TABLE.PATH.KEY" is key KEY of table [TABLE.PATH] of
sizes/CELL.toml; "KEY[N]" is element N of a list. A real variable of unit
"u" holds a length string such as "21.6u" in its targets; its value is in
um, and its step is 0.005 um, the kit's grid, where the file gives none.
A step's grid starts at low and must reach high.

The backends see each variable as one float: a real or an integer its
value, a choice the index of its value in choices.

write edits the sizes files' text in place, line by line: only the value
of each target changes, and the spaces before a trailing comment take up
the change in width, so the comment keeps its column.
"""

import dataclasses
import decimal
import json
import math
import numbers
import os
import pathlib
import re
import tempfile
import tomllib

import numpy

from gurnard_sizer import netlist

# ============================================================================
# Constants
# ============================================================================

KINDS      = ("real", "integer", "choice")
UNITS      = ("u",)
GRID_UM    = 0.005                  # kit's length grid, um
DIGITS     = 12                     # decimals kept at most on a step's grid
SLACK      = 1e-9                   # of a variable's span: bounds and grid tolerance
WORD       = re.compile(r"[A-Za-z_]\w*")
TARGET     = re.compile(r"([A-Za-z_][\w-]*):([A-Za-z_][\w-]*(?:\.[A-Za-z_][\w-]*)+)(?:\[(\d+)\])?")
LENGTH     = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)u")

# table, required keys, optional keys
TABLES = {
    "search":    (("block", "batch"), ()),
    "supply":    (("limit", "fo_code", "q_code", "corner"), ()),
    "objective": (("fo_code", "q_code", "corner"), ()),
}
VARIABLE_KEYS = {                   # kind: keys it takes besides name, kind and targets
    "real":    ("low", "high", "step", "unit"),
    "integer": ("low", "high"),
    "choice":  ("choices",),
}
ALL_VARIABLE_KEYS = ("name", "kind", "low", "high", "step", "unit", "choices", "targets")
CONSTRAINT_KEYS   = (("name", "figure"), ("min", "max"))     # required, optional

# sizes file lines
HEADER       = re.compile(r"\s*\[\s*([^\[\]#]+?)\s*\]\s*(?:#.*)?")
ARRAY_HEADER = re.compile(r"\s*\[\[")
KEY_LINE     = re.compile(r"\s*([A-Za-z0-9_-]+)\s*=\s*")
BARE_VALUE   = re.compile(r"[^\s,\]#]+")
TRAILING     = re.compile(r"(\s*)(#.*)?$")


class SearchError(ValueError):
    """A search file, a sizes target or a value that cannot be used."""


# ============================================================================
# Space
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Target:
    """Key, or list element, of one table of a sizes file."""

    text:    str
    cell:    str
    table:   tuple
    key:     str
    element: int | None

    def __str__(self):
        return self.text

    def file(self, sizes_folder):
        return pathlib.Path(sizes_folder) / f"{self.cell}.toml"

    def get(self, data):
        """The target's value in a sizes file's data; KeyError, IndexError or TypeError."""
        table = data
        for name in self.table:
            table = table[name]
            if not isinstance(table, dict):
                raise TypeError(f"[{'.'.join(self.table)}] is not a table")
        value = table[self.key]
        if isinstance(value, dict):
            raise TypeError(f"{self.key} is a table, not a value")
        if self.element is None:
            return value
        if not isinstance(value, list):
            raise TypeError(f"{self.key} is not a list")
        return value[self.element]

    def set(self, data, value):
        table = data
        for name in self.table:
            table = table[name]
        if self.element is None:
            table[self.key] = value
        else:
            table[self.key][self.element] = value


@dataclasses.dataclass(frozen=True)
class Variable:
    """One variable of the search and the sizes keys it sets.

    step is the grid of a real variable: the file's step, 0.005 for a
    length without one, or None.
    """

    name:    str
    kind:    str
    low:     float | int | None
    high:    float | int | None
    step:    float | None
    unit:    str | None
    choices: tuple | None
    targets: tuple

    def bounds(self):
        """(low, high) in the backends' coordinates."""
        if self.kind == "choice":
            return (0.0, float(len(self.choices) - 1))
        return (float(self.low), float(self.high))

    def slack(self):
        low, high = self.bounds()
        return SLACK * max(high - low, 1.0)

    def digits(self):
        """Decimals of the step's grid: those of low and of step."""
        places = [-decimal.Decimal(repr(float(number))).as_tuple().exponent
                  for number in (self.low, self.step)]
        return min(DIGITS, max(0, *places))

    def snap(self, number):
        """The variable's value nearest a float of the backends' coordinates."""
        number = float(number)
        if not math.isfinite(number):
            raise SearchError(f"variable {self.name}: {number} is not a finite number")
        low, high = self.bounds()
        number = min(max(number, low), high)
        if self.kind == "choice":
            return self.choices[min(max(round(number), 0), len(self.choices) - 1)]
        if self.kind == "integer":
            return int(min(max(round(number), self.low), self.high))
        if self.step is None:
            return number
        # high lies on the grid: read checks it
        steps = round((number - self.low) / self.step)
        return min(round(self.low + steps * self.step, self.digits()), self.high)

    def encode(self, value):
        """A value as a float of the backends' coordinates."""
        if self.kind == "choice":
            for index, choice in enumerate(self.choices):
                if type(choice) is type(value) and choice == value:
                    return float(index)
            raise SearchError(f"variable {self.name}: {value!r} is not one of "
                              f"{list(self.choices)}")
        if not is_number(value):
            raise SearchError(f"variable {self.name}: {value!r} is not a number")
        return float(value)

    def check(self, value):
        """The value itself on its grid; a value out of bounds or off its step raises."""
        number = self.encode(value)
        if self.kind == "choice":
            return self.choices[int(number)]
        low, high = self.bounds()
        if not math.isfinite(number) or not low - self.slack() <= number <= high + self.slack():
            raise SearchError(f"variable {self.name}: {value!r} is out of its bounds "
                              f"[{self.low}, {self.high}]")
        if self.kind == "integer":
            if number != round(number):
                raise SearchError(f"variable {self.name}: {value!r} is not a whole number")
            return int(round(number))
        if self.step is not None:
            steps = (number - self.low) / self.step
            if abs(steps - round(steps)) > 1e-6:
                raise SearchError(f"variable {self.name}: {value!r} is not on its step "
                                  f"{self.step} from {self.low}")
        return self.snap(number)


@dataclasses.dataclass(frozen=True)
class Constraint:
    """Bounds of one figure; None where a bound is absent."""

    name:   str
    figure: str
    min:    float | None
    max:    float | None

    def violation(self, value):
        """0 inside the bounds, else the distance outside over the bound's magnitude.

        A bound of 0 gives the distance itself; a value that is not a
        finite number gives inf.
        """
        value = float(value)
        if not math.isfinite(value):
            return math.inf
        if self.min is not None and value < self.min:
            return (self.min - value) / (abs(self.min) or 1.0)
        if self.max is not None and value > self.max:
            return (value - self.max) / (abs(self.max) or 1.0)
        return 0.0


@dataclasses.dataclass(frozen=True)
class Supply:
    """Run of the supply current and its limit, A."""

    limit:   float
    fo_code: int
    q_code:  int
    corner:  str


@dataclasses.dataclass(frozen=True)
class Objective:
    """Run of the objective."""

    fo_code: int
    q_code:  int
    corner:  str


@dataclasses.dataclass(frozen=True)
class Space:
    """Variables, constraints and runs of one search file."""

    variables:   tuple
    constraints: tuple
    supply:      Supply
    objective:   Objective
    block:       str
    batch:       int
    path:        pathlib.Path

    def names(self):
        return [variable.name for variable in self.variables]

    def bounds(self):
        """(low, high) floats of each variable, in the backends' coordinates."""
        return [variable.bounds() for variable in self.variables]

    def decode(self, vector):
        """{name: value} of a vector: rounded to integers, choices and steps, clipped."""
        vector = list(vector)
        if len(vector) != len(self.variables):
            raise SearchError(f"{self.path}: a vector of {len(vector)} values for "
                              f"{len(self.variables)} variables")
        return {variable.name: variable.snap(number)
                for variable, number in zip(self.variables, vector)}

    def encode(self, values):
        """Floats of {name: value}, in the variables' order."""
        self.check_names(values)
        return [variable.encode(values[variable.name]) for variable in self.variables]

    def check(self, values):
        """{name: value} on each grid; a value out of bounds raises, naming its variable."""
        self.check_names(values)
        try:
            return {variable.name: variable.check(values[variable.name])
                    for variable in self.variables}
        except SearchError as error:
            raise SearchError(f"{self.path}: {error}") from None

    def check_names(self, values):
        missing = [name for name in self.names() if name not in values]
        unknown = [name for name in values if name not in self.names()]
        if missing or unknown:
            raise SearchError(f"{self.path}: values lack {', '.join(missing) or 'nothing'} "
                              f"and hold unknown {', '.join(unknown) or 'nothing'}")


# ============================================================================
# Reading a search file
# ============================================================================

def is_number(value):
    """A real number, numpy's too, but not a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, (bool, numpy.bool_))


def read(path, sizes_folder):
    """The Space of a search file, its targets checked in sizes_folder."""
    path = pathlib.Path(path)
    sizes_folder = pathlib.Path(sizes_folder)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path}: garbled TOML: {error}") from None

    # tables and their keys
    known = (*TABLES, "variable", "constraint")
    for key in data:
        if key not in known:
            raise SearchError(f"{path}: '{key}' is not a table of a search file; "
                              f"tables: {', '.join(known)}")
    tables = {}
    for table, (required, optional) in TABLES.items():
        if table not in data:
            raise SearchError(f"{path}: [{table}] is missing")
        if not isinstance(data[table], dict):
            raise SearchError(f"{path}: [{table}] is not a table")
        check_keys(f"{path}: [{table}]", data[table], required, optional)
        tables[table] = data[table]

    # runs
    search = tables["search"]
    block = text_key(f"{path}: [search]", search, "block")
    if not (sizes_folder / f"{block}.toml").is_file():
        raise SearchError(f"{path}: [search] block '{block}': "
                          f"{sizes_folder / (block + '.toml')}: no such file")
    batch = whole_key(f"{path}: [search]", search, "batch", 1)
    supply_table = tables["supply"]
    limit = supply_table["limit"]
    if not is_number(limit) or not limit > 0:
        raise SearchError(f"{path}: [supply] limit {limit!r} is not a number above zero")
    supply = Supply(limit=float(limit),
                    fo_code=whole_key(f"{path}: [supply]", supply_table, "fo_code", 0),
                    q_code=whole_key(f"{path}: [supply]", supply_table, "q_code", 0),
                    corner=text_key(f"{path}: [supply]", supply_table, "corner"))
    objective_table = tables["objective"]
    objective = Objective(
        fo_code=whole_key(f"{path}: [objective]", objective_table, "fo_code", 0),
        q_code=whole_key(f"{path}: [objective]", objective_table, "q_code", 0),
        corner=text_key(f"{path}: [objective]", objective_table, "corner"))

    # variables
    entries = data.get("variable")
    if not isinstance(entries, list) or not entries:
        raise SearchError(f"{path}: no [[variable]]")
    sizes = {}
    variables = [read_variable(path, number, entry, sizes_folder, sizes)
                 for number, entry in enumerate(entries, 1)]
    seen, owners = set(), {}
    for number, variable in enumerate(variables, 1):
        where = f"{path}: [[variable]] {number} ({variable.name})"
        if variable.name in seen:
            raise SearchError(f"{where}: a second variable of this name")
        seen.add(variable.name)
        for target in variable.targets:
            key = (target.cell, target.table, target.key, target.element)
            if key in owners:
                raise SearchError(f"{where}: target '{target}' is a target of "
                                  f"{owners[key]} too")
            owners[key] = variable.name

    # constraints
    entries = data.get("constraint", [])
    if not isinstance(entries, list):
        raise SearchError(f"{path}: [[constraint]] is not a list of tables")
    constraints = [read_constraint(path, number, entry) for number, entry in enumerate(entries, 1)]
    names = [constraint.name for constraint in constraints]
    for number, name in enumerate(names, 1):
        if name in names[:number - 1]:
            raise SearchError(f"{path}: [[constraint]] {number} ({name}): "
                              "a second constraint of this name")

    return Space(variables=tuple(variables), constraints=tuple(constraints), supply=supply,
                 objective=objective, block=block, batch=batch, path=path)


def check_keys(where, table, required, optional):
    for key in table:
        if key not in (*required, *optional):
            raise SearchError(f"{where} '{key}' is not a key; keys: "
                              f"{', '.join((*required, *optional))}")
    for key in required:
        if key not in table:
            raise SearchError(f"{where} {key} is missing")


def text_key(where, table, key):
    value = table[key]
    if not isinstance(value, str) or not WORD.fullmatch(value):
        raise SearchError(f"{where} {key} {value!r} is not a name")
    return value


def whole_key(where, table, key, least):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SearchError(f"{where} {key} {value!r} is not a whole number of at least {least}")
    return value


def read_variable(path, number, entry, sizes_folder, sizes):
    """One [[variable]], its targets checked against the sizes files."""
    if not isinstance(entry, dict):
        raise SearchError(f"{path}: [[variable]] {number} is not a table")
    name = entry.get("name")
    where = f"{path}: [[variable]] {number} ({name})"
    if not isinstance(name, str) or not WORD.fullmatch(name):
        raise SearchError(f"{path}: [[variable]] {number}: name {name!r} is missing or not a name")
    for key in entry:
        if key not in ALL_VARIABLE_KEYS:
            raise SearchError(f"{where}: '{key}' is not a key; keys: {', '.join(ALL_VARIABLE_KEYS)}")
    kind = entry.get("kind")
    if kind is None:
        raise SearchError(f"{where}: kind is missing")
    if kind not in KINDS:
        raise SearchError(f"{where}: kind {kind!r} is not real, integer or choice")
    for key in entry:
        if key not in ("name", "kind", "targets", *VARIABLE_KEYS[kind]):
            raise SearchError(f"{where}: '{key}' is not a key of a {kind} variable")

    low = high = step = unit = choices = None
    if kind in ("real", "integer"):
        for key in ("low", "high"):
            if key not in entry:
                raise SearchError(f"{where}: {key} is missing")
            if not is_number(entry[key]) or not math.isfinite(entry[key]):
                raise SearchError(f"{where}: {key} {entry[key]!r} is not a number")
        low, high = entry["low"], entry["high"]
        if kind == "integer":
            for key, value in (("low", low), ("high", high)):
                if isinstance(value, float) and not value.is_integer():
                    raise SearchError(f"{where}: {key} {value!r} is not a whole number")
            low, high = int(low), int(high)
        else:
            low, high = float(low), float(high)
        if not low < high:
            raise SearchError(f"{where}: low {low} is not under high {high}")
    if kind == "real":
        unit = entry.get("unit")
        if unit is not None and unit not in UNITS:
            raise SearchError(f"{where}: unit {unit!r} is not {', '.join(UNITS)}")
        step = entry.get("step")
        if step is not None:
            if not is_number(step) or not math.isfinite(step) or not step > 0:
                raise SearchError(f"{where}: step {step!r} is not a number above zero")
            step = float(step)
        if unit == "u":
            # a length is written on the kit's grid, so its step lies on it too
            step = GRID_UM if step is None else step
            for key, value in (("low", low), ("high", high), ("step", step)):
                if not on_grid(value, GRID_UM):
                    raise SearchError(f"{where}: {key} {value} um is not on the "
                                      f"{GRID_UM} um grid")
        if step is not None and not on_grid(high - low, step):
            raise SearchError(f"{where}: high {high} is not on the step {step} from low {low}")
    if kind == "choice":
        choices = entry.get("choices")
        if choices is None:
            raise SearchError(f"{where}: choices is missing")
        if not isinstance(choices, list) or not choices:
            raise SearchError(f"{where}: choices {choices!r} is not a list of values")
        kinds = {type(choice) for choice in choices}
        if len(kinds) > 1 or not kinds <= {int, float, str, bool}:
            raise SearchError(f"{where}: choices {choices!r} mix types or hold a table or list")
        if len(set(choices)) != len(choices):
            raise SearchError(f"{where}: choices {choices!r} repeat a value")
        choices = tuple(choices)

    texts = entry.get("targets")
    if texts is None:
        raise SearchError(f"{where}: targets is missing")
    if not isinstance(texts, list) or not texts or not all(isinstance(text, str) for text in texts):
        raise SearchError(f"{where}: targets {texts!r} is not a list of target strings")
    variable = Variable(name=name, kind=kind, low=low, high=high, step=step, unit=unit,
                        choices=choices, targets=tuple(parse_target(where, text) for text in texts))
    for target in variable.targets:
        value = sizes_value(where, target, sizes_folder, sizes)
        current_value(where, variable, target, value)
    return variable


def read_constraint(path, number, entry):
    """One [[constraint]]: a figure with a min, a max or both."""
    if not isinstance(entry, dict):
        raise SearchError(f"{path}: [[constraint]] {number} is not a table")
    name = entry.get("name")
    where = f"{path}: [[constraint]] {number} ({name})"
    if not isinstance(name, str) or not WORD.fullmatch(name):
        raise SearchError(f"{path}: [[constraint]] {number}: name {name!r} is missing "
                          "or not a name")
    check_keys(f"{where}:", entry, *CONSTRAINT_KEYS)
    figure = text_key(f"{where}:", entry, "figure")
    bounds = {}
    for key in ("min", "max"):
        value = entry.get(key)
        if value is not None and (not is_number(value) or not math.isfinite(value)):
            raise SearchError(f"{where}: {key} {value!r} is not a number")
        bounds[key] = None if value is None else float(value)
    if bounds["min"] is None and bounds["max"] is None:
        raise SearchError(f"{where}: neither min nor max")
    if bounds["min"] is not None and bounds["max"] is not None and not bounds["min"] < bounds["max"]:
        raise SearchError(f"{where}: min {bounds['min']} is not under max {bounds['max']}")
    return Constraint(name=name, figure=figure, min=bounds["min"], max=bounds["max"])


def on_grid(number, step):
    steps = number / step
    return abs(steps - round(steps)) <= 1e-6


def parse_target(where, text):
    match = TARGET.fullmatch(text)
    if not match:
        raise SearchError(f"{where}: target '{text}' is not CELL:TABLE.KEY or CELL:TABLE.KEY[N]")
    cell, keys, element = match.groups()
    *table, key = keys.split(".")
    return Target(text=text, cell=cell, table=tuple(table), key=key,
                  element=None if element is None else int(element))


def sizes_data(where, path, sizes):
    """Data of a sizes file, read once through the cache sizes."""
    if path not in sizes:
        try:
            sizes[path] = tomllib.loads(path.read_text())
        except OSError as error:
            raise SearchError(f"{where}: {path}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise SearchError(f"{where}: {path}: garbled TOML: {error}") from None
    return sizes[path]


def sizes_value(where, target, sizes_folder, sizes):
    """The current value of a target in its sizes file."""
    path = target.file(sizes_folder)
    data = sizes_data(f"{where}: target '{target}'", path, sizes)
    try:
        return target.get(data)
    except KeyError as error:
        raise SearchError(f"{where}: target '{target}': {path} has no "
                          f"{'table' if error.args[0] in target.table else 'key'} "
                          f"{error.args[0]}") from None
    except IndexError:
        raise SearchError(f"{where}: target '{target}': {path}: {target.key} has no "
                          f"element {target.element}") from None
    except TypeError as error:
        raise SearchError(f"{where}: target '{target}': {path}: {error}") from None


def current_value(where, variable, target, value):
    """A target's value as the variable's value; a wrong type or a value out of bounds raises."""
    shown = f"{where}: target '{target}' holds {value!r}"
    if variable.kind == "choice":
        try:
            return variable.check(value)
        except SearchError:
            raise SearchError(f"{shown}, not one of {list(variable.choices)}") from None
    if variable.unit == "u":
        match = LENGTH.fullmatch(value) if isinstance(value, str) else None
        if not match:
            raise SearchError(f"{shown}, not a length such as \"21.6u\"")
        number = float(match.group(1))
    elif variable.kind == "integer":
        if isinstance(value, bool) or not isinstance(value, int):
            raise SearchError(f"{shown}, not a whole number")
        number = value
    else:
        if not is_number(value):
            raise SearchError(f"{shown}, not a number")
        number = float(value)
    if not variable.low - variable.slack() <= number <= variable.high + variable.slack():
        raise SearchError(f"{shown}, out of the bounds [{variable.low}, {variable.high}]")
    return number


# ============================================================================
# Current values
# ============================================================================

def current(space, sizes_folder):
    """{name: value} of each variable, from its first target; the others must agree."""
    sizes, values = {}, {}
    for number, variable in enumerate(space.variables, 1):
        where = f"{space.path}: [[variable]] {number} ({variable.name})"
        found = [current_value(where, variable, target,
                               sizes_value(where, target, sizes_folder, sizes))
                 for target in variable.targets]
        for target, value in zip(variable.targets[1:], found[1:]):
            if value != found[0]:
                raise SearchError(f"{where}: target '{target}' holds {value!r}, "
                                  f"not the {found[0]!r} of '{variable.targets[0]}'")
        values[variable.name] = found[0]
    return values


# ============================================================================
# Writing values into the sizes files
# ============================================================================

def toml_text(value):
    """A value as TOML text: floats in their shortest form, integers as integers."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    raise SearchError(f"{value!r} is not a TOML value")


def sizes_entry(variable, value):
    """The value as a sizes file holds it."""
    if variable.unit == "u":
        return netlist.micron(value * 1e-6)
    if variable.kind == "real":
        return float(value)
    return value


def holds(variable, found, entry):
    """Whether a sizes value is the entry: of its type, or any number for a real."""
    if variable.kind == "real" and variable.unit is None:
        return is_number(found) and found == entry
    return type(found) is type(entry) and found == entry


def write(space, values, sizes_folder):
    """Set every target of every variable in the sizes files, editing their text in place.

    Every file's new text is made and read back before any file is
    written; a value out of bounds or off its step raises first.
    """
    values = space.check(values)
    sizes_folder = pathlib.Path(sizes_folder)

    # edits by file
    edits = {}
    for variable in space.variables:
        entry = sizes_entry(variable, values[variable.name])
        for target in variable.targets:
            edits.setdefault(target.file(sizes_folder), []).append((variable, target, entry))

    # new texts, each checked by tomllib
    texts = {}
    for path, file_edits in edits.items():
        try:
            text = path.read_text()
        except OSError as error:
            raise SearchError(f"{path}: {error.strerror or error}") from None
        try:
            expected = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SearchError(f"{path}: garbled TOML: {error}") from None
        changed = False
        for variable, target, entry in file_edits:
            try:
                old = target.get(expected)
            except (KeyError, IndexError, TypeError):
                raise SearchError(f"{path}: no target '{target}' of variable "
                                  f"{variable.name}") from None
            if holds(variable, old, entry):
                continue
            text = edit(path, text, target, entry)
            target.set(expected, entry)
            changed = True
        if not changed:
            continue
        if tomllib.loads(text) != expected:
            raise SearchError(f"{path}: the edited text reads back other values; not written")
        texts[path] = text

    # write, then read each file back
    for path, text in texts.items():
        replace(path, text)
    for path, file_edits in edits.items():
        data = tomllib.loads(path.read_text())
        for variable, target, entry in file_edits:
            found = target.get(data)
            if not holds(variable, found, entry):
                raise SearchError(f"{path}: target '{target}' of variable {variable.name} "
                                  f"holds {found!r}, not {entry!r}, after writing")
    return values


def replace(path, text):
    """Write text to path through a file beside it, then rename it over path."""
    handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(name, path.stat().st_mode & 0o7777)
        os.replace(name, path)
    except BaseException:
        pathlib.Path(name).unlink(missing_ok=True)
        raise


def edit(path, text, target, entry):
    """Text with the value of one target set to entry."""
    lines = text.splitlines(keepends=True)
    table = None
    for number, line in enumerate(lines):
        body = line.rstrip("\r\n")
        if ARRAY_HEADER.match(body):
            table = None
            continue
        header = HEADER.fullmatch(body)
        if header:
            table = tuple(part.strip() for part in header.group(1).split("."))
            continue
        key = KEY_LINE.match(body)
        if table != target.table or not key or key.group(1) != target.key:
            continue
        where = f"{path}: line {number + 1}"
        start = key.end()
        end, elements = scan_value(where, body, start)
        if target.element is None:
            span = (start, end)
        elif elements is None or target.element >= len(elements):
            raise SearchError(f"{where}: {target.key} has no element {target.element}")
        else:
            span = elements[target.element]
        old = body[span[0]:span[1]]
        new = entry_text(old, entry)
        body = align(body[:span[0]] + new + body[span[1]:], end + len(new) - len(old),
                     TRAILING.match(body, end))
        lines[number] = body + line[len(line.rstrip("\r\n")):]
        return "".join(lines)
    raise SearchError(f"{path}: no line of key {target.key} in "
                      f"[{'.'.join(target.table)}] (target '{target}')")


def entry_text(old, entry):
    """TOML text of entry; a plain string keeps the quotes of the old value."""
    quote = old[0]
    if isinstance(entry, str) and quote in "\"'" and quote not in entry and "\\" not in entry:
        return f"{quote}{entry}{quote}"
    return toml_text(entry)


def align(body, end, old_trailing):
    """Keep a trailing comment at its column: the spaces before it take up the change."""
    if old_trailing is None or not old_trailing.group(2):
        return body
    column = old_trailing.start(2)
    comment = old_trailing.group(2)
    return body[:end] + " " * max(1, column - end) + comment


def scan_value(where, line, start):
    """(end, element spans or None) of the one-line TOML value at start."""
    if start >= len(line):
        raise SearchError(f"{where}: no value")
    first = line[start]
    if first in "\"'":
        if line.startswith(first * 3, start):
            raise SearchError(f"{where}: a multi-line string; write edits one-line values only")
        position = start + 1
        while position < len(line):
            if first == '"' and line[position] == "\\":
                position += 2
                continue
            if line[position] == first:
                return position + 1, None
            position += 1
        raise SearchError(f"{where}: an unclosed string")
    if first == "{":
        raise SearchError(f"{where}: an inline table; write edits plain values and lists only")
    if first == "[":
        elements, position = [], start + 1
        while True:
            while position < len(line) and line[position] in " \t":
                position += 1
            if position >= len(line) or line[position] == "#":
                raise SearchError(f"{where}: a list over several lines; "
                                  "write edits one-line values only")
            if line[position] == "]":
                return position + 1, elements
            element_end, _ = scan_value(where, line, position)
            elements.append((position, element_end))
            position = element_end
            while position < len(line) and line[position] in " \t":
                position += 1
            if position < len(line) and line[position] == ",":
                position += 1
            elif position >= len(line) or line[position] != "]":
                raise SearchError(f"{where}: a list over several lines; "
                                  "write edits one-line values only")
    match = BARE_VALUE.match(line, start)
    if not match:
        raise SearchError(f"{where}: no value")
    return match.end(), None
