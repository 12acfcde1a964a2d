# ============================================================================
# post.py
# Shared run protocol of the biquad post scripts
# ============================================================================

"""Run folder, exit codes and printing of the post scripts thd.py,
noise.py and biquad_swing.py; Python standard library only, as signoff
runs them under the system python3.

A script hands main() its name, a function from a run folder to the
lines that it prints, and the error class of its inputs:

  exit 0   the lines, one a line
  exit 1   SIGNOFF_DIR unset and no folder given, or the error class
           raised; one line of reason on stderr
  exit 2   more than one argument
"""

import os
import sys

# ============================================================================
# Constants
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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
