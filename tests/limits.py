# ============================================================================
# limits.py
# Specification limits read for the tests
# ============================================================================

"""Bounds of the [[spec]] rows of signoff/BLOCK.limits.toml, read where a
test judges a figure, so that a changed limit moves the test's verdict.
Bounds are inclusive, as the sign-off reads them."""

import math
import pathlib
import re
import tomllib

from gurnard_sizer import spice

ROOT   = spice.ROOT
BOUNDS = ("min", "max")


class LimitsError(Exception):
    """A limits file, row or value that cannot be read."""


# ============================================================================
# Reader
# ============================================================================

def limits_path(block):
    """The locked limits file of one block."""
    return ROOT / "signoff" / f"{block}.limits.toml"


def rows(block, path=None):
    """The [[spec]] tables of a limits file, in its order."""
    path = limits_path(block) if path is None else pathlib.Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LimitsError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None
    specs = table.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise LimitsError(f"{path}: no [[spec]] tables")
    return specs, path


def limit(block, row, path=None):
    """(min, max) of one row; None for an absent bound."""
    specs, path = rows(block, path)
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1:
        raise LimitsError(f"{path}: {len(found)} [[spec]] rows named {row}")
    bounds = tuple(found[0].get(bound) for bound in BOUNDS)
    if bounds == (None, None):
        raise LimitsError(f"{path}: row {row} has neither min nor max")
    for bound, value in zip(BOUNDS, bounds):
        # bool is an int to Python, never a limit
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise LimitsError(f"{path}: row {row}: {bound} = {value!r} is not a number")
    low, high = bounds
    if None not in bounds and low > high:
        raise LimitsError(f"{path}: row {row} has min above max")
    return bounds


def meets(block, row, value, path=None):
    """Whether value lies within the bounds of one row."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"row {row}: {value!r} is not a finite number")
    low, high = limit(block, row, path)
    return (low is None or value >= low) and (high is None or value <= high)


# ============================================================================
# Copy with one bound changed
# ============================================================================

def copy_with(folder, block, row, bound, value):
    """A copy of the block's limits file in folder, one bound of one row set."""
    if bound not in BOUNDS:
        raise LimitsError(f"{bound} is not a bound")
    text = limits_path(block).read_text()
    # the row's table runs from its name line to the next table
    tables = list(re.finditer(rf'(?ms)^name\s*=\s*"{re.escape(row)}"\s*$.*?(?=^\[|\Z)', text))
    if len(tables) != 1:
        raise LimitsError(f"{block}: {len(tables)} [[spec]] rows named {row}")
    table = tables[0]
    changed, count = re.subn(rf"(?m)^{bound}(\s*)=[^\n]*", rf"{bound}\g<1>= {value!r}", table.group())
    if count != 1:
        raise LimitsError(f"{block}: row {row} has {count} {bound} lines")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{block}.limits.toml"
    path.write_text(text[:table.start()] + changed + text[table.end():])
    return path
