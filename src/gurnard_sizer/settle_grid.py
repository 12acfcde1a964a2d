# ============================================================================
# settle_grid.py
# Table of the biquad's full settle grid
# ============================================================================

"""Swing of P at every code pair and corner, from one `signoff sim` run.

    python -m gurnard_sizer.settle_grid FOLDER [--corners tt,slow_hot,...]

Reads the log that benches/settle_grid.sp leaves in each corner's run
folder of one `signoff sim` (FOLDER/spec/settle_grid/CORNER/run.log), with
one figure p_settle_v_fF_qQ for each fo code F, 1 to 21, and Q code Q, 0 to
3: the peak-to-peak of V(P) over the last quarter of a 600 ns .tran after
a 10 nA, 1 ns pulse. Prints in markdown:

  1. one table for each Q code, fo codes down and corners across
  2. the worst pair at each corner
  3. the pairs above 1 uV at any corner, the candidates for the short list
     of benches/settle.sp

Every log is read and checked before anything is printed: a missing corner
folder or log, a missing or repeated pair, a garbled value and a run whose
log holds an ngspice error fail with one line of reason on stderr and exit
status 1.
"""

import argparse
import math
import pathlib
import re
import sys

from gurnard_sizer import spice

# ============================================================================
# Constants
# ============================================================================

BENCH     = "settle_grid"
CORNERS   = ("tt", "slow_hot", "fast_hot_high", "slow_cold_rcmin", "fast_hot_low_rcmax")
FO_CODES  = tuple(range(1, 22))
Q_CODES   = tuple(range(0, 4))
Q_VALUES  = {0: "0.5", 1: "1", 2: "2", 3: "4"}
CANDIDATE = 1e-6                # V, swing that puts a pair on the short list
LIMIT     = 1e-3                # V, the row settle_p
FIGURE    = re.compile(r"^\s*p_settle_v_f")
PAIR      = re.compile(r"^\s*p_settle_v_f(\d+)_q(\d+)\s*=\s*(\S+)\s*$")


class GridError(RuntimeError):
    """A run folder that does not hold the whole grid."""


# ============================================================================
# Reading
# ============================================================================

def read_log(path):
    """{(fo code, Q code): swing} of one run.log; a fault raises GridError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise GridError(f"{path}: no such log") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if spice.ERRORS.search(line):
            raise GridError(f"{path}:{number}: the run logged an error: {line.strip()}")
        if not FIGURE.match(line):
            continue
        match = PAIR.match(line)
        value = match and match.group(3)
        if not match or not re.fullmatch(spice.NUMBER, value) or not math.isfinite(float(value)) \
                or float(value) < 0:
            raise GridError(f"{path}:{number}: garbled swing: '{line.strip()}'")
        pair = (int(match.group(1)), int(match.group(2)))
        if pair in found:
            raise GridError(f"{path}:{number}: fo code {pair[0]}, Q code {pair[1]} printed twice")
        found[pair] = float(value)
    return found


def read_grid(folder, corners=CORNERS):
    """{corner: {(fo code, Q code): swing}}; a missing corner or pair raises GridError."""
    runs = pathlib.Path(folder) / "spec" / BENCH
    grid = {}
    for corner in corners:
        if not (runs / corner).is_dir():
            raise GridError(f"{runs / corner}: no run folder for corner {corner}")
        found = read_log(runs / corner / "run.log")
        wanted = [(fo, q) for fo in FO_CODES for q in Q_CODES]
        missing = [pair for pair in wanted if pair not in found]
        if missing:
            fo, q = missing[0]
            raise GridError(f"{runs / corner / 'run.log'}: no swing at fo code {fo}, Q code {q}"
                            f" ({len(missing)} of {len(wanted)} pairs missing)")
        extra = sorted(set(found) - set(wanted))
        if extra:
            fo, q = extra[0]
            raise GridError(f"{runs / corner / 'run.log'}: fo code {fo}, Q code {q} is outside the grid")
        grid[corner] = found
    return grid


# ============================================================================
# Worst and candidates
# ============================================================================

def worst(swings):
    """(pair, swing) of the largest swing; the first in fo, then Q, order on a tie."""
    best = None
    for pair in sorted(swings):
        if best is None or swings[pair] > best[1]:
            best = (pair, swings[pair])
    return best


def candidates(grid):
    """[(pair, largest swing, its corner)] of the pairs above CANDIDATE at any corner."""
    found = []
    for pair in sorted({pair for swings in grid.values() for pair in swings}):
        corner = max(grid, key=lambda name: grid[name][pair])
        if grid[corner][pair] > CANDIDATE:
            found.append((pair, grid[corner][pair], corner))
    return found


# ============================================================================
# Tables
# ============================================================================

def volts(value):
    """A swing in V, three digits, with a mark past the row's limit."""
    return f"{value:.3g}" + " (!)" * (value > LIMIT)


def report(grid):
    """Markdown of the grid, the worst pair at each corner and the candidates."""
    corners = list(grid)
    lines = ["# Settle grid of the biquad", "",
             "Peak-to-peak of V(P) in V over the last quarter of 600 ns after a 10 nA, 1 ns "
             "pulse, benches/settle_grid.sp; (!) marks a swing above the 1 mV of row settle_p.", ""]
    for q in Q_CODES:
        lines += [f"## Q code {q} (Q = {Q_VALUES[q]})", "",
                  "| fo code | " + " | ".join(corners) + " |",
                  "|---" * (len(corners) + 1) + "|"]
        lines += ["| " + " | ".join([str(fo)] + [volts(grid[corner][(fo, q)]) for corner in corners])
                  + " |" for fo in FO_CODES]
        lines.append("")
    lines += ["## Worst pair at each corner", "",
              "| corner | fo code | Q code | swing, V |", "|---|---|---|---|"]
    for corner in corners:
        (fo, q), value = worst(grid[corner])
        lines.append(f"| {corner} | {fo} | {q} | {volts(value)} |")
    found = candidates(grid)
    lines += ["", f"## Pairs above {CANDIDATE:g} V at any corner", ""]
    if found:
        lines += ["| fo code | Q code | largest swing, V | at |", "|---|---|---|---|"]
        lines += [f"| {fo} | {q} | {volts(value)} | {corner} |" for (fo, q), value, corner in found]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.settle_grid",
                                     description="Table of the biquad's full settle grid.")
    parser.add_argument("folder", help="signoff sim folder, build/signoff/biquad.sim.settle_grid")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    arguments = parser.parse_args(argv)
    corners = [name.strip() for name in arguments.corners.split(",")]
    try:
        if "" in corners:
            raise GridError(f"corner list '{arguments.corners}' holds an empty name")
        text = report(read_grid(arguments.folder, corners))
    except GridError as error:
        print(f"settle_grid: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
