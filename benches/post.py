# ============================================================================
# post.py
# Shared run protocol of the biquad post scripts
# ============================================================================

"""Run folder, exit codes and printing of the post scripts thd.py,
noise.py and biquad_swing.py; Python standard library only, as signoff
runs them under the system python3.

The readers take the script's error class, so each script raises its own:
read_lines (a file of the run folder), number (one finite number of a
line) and read_log (the deck's 'name = number' lines).

A script hands main() its name, a function from a run folder to the
lines that it prints, and the error class of its inputs:

  exit 0   the lines, one a line
  exit 1   SIGNOFF_DIR unset and no folder given, or the error class
           raised; one line of reason on stderr
  exit 2   more than one argument
"""

import math
import os
import pathlib
import re
import sys

# ============================================================================
# Constants
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ============================================================================
# Reading
# ============================================================================

def read_lines(path, error_class):
    """Lines of a file of the run folder; a missing file raises error_class."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error_class(f"{path}: no such file")
    return path.read_text().splitlines()


def number(text, where, error_class):
    """One finite number; garbled or infinite text raises error_class, naming where."""
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise error_class(f"{where}: not a finite number '{text}'")
    return float(text)


def read_log(path, error_class):
    """{name: value} of the 'name = number' lines of the deck's log."""
    found = {}
    for index, line in enumerate(read_lines(path, error_class), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        found[name.lower()] = number(value, f"{path}:{index}: garbled figure line", error_class)
    return found


# ============================================================================
# Printing
# ============================================================================

def figure_lines(found):
    """'name = value' lines of {name: value}, in its order."""
    return [f"{name} = {value:.6g}" for name, value in found.items()]


# ============================================================================
# Run
# ============================================================================

def main(script, lines_of, error_class, arguments):
    """Exit code of script on the run folder given or in $SIGNOFF_DIR."""
    if len(arguments) > 1:
        print(f"usage: {script} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set and no run folder is given", file=sys.stderr)
        return 1
    try:
        lines = lines_of(folder)
    except error_class as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
