# ============================================================================
# sim.py
# One bench by hand, through signoff sim
# ============================================================================

"""Run one bench of a block through `signoff sim`, as `make sim` does.

    python -m gurnard_sizer.sim BLOCK BENCH [--corner tt,slow_hot] [--samples 0] [--jobs 8]

Before signoff sim empties its run folder, the command refuses a corner or
bench that the block's configuration does not hold, and a committed view
that differs from its fresh render (the [[rebuilt]] pairs of the
configuration). It prints one line saying what runs and where the results
land, then signoff's own lines, then one line with the verdict: every row
met, the rows missed (stretch rows marked so), or the runs that gave no
value.

Exit status: 0 when every run gave its values, whether the rows were met or
missed; 1 when a run gave no value or signoff sim failed; 2 when the
command refused to start.
"""

import argparse
import filecmp
import pathlib
import re
import subprocess
import sys
import tomllib

from gurnard_sizer import driver

# ============================================================================
# Constants
# ============================================================================

PREFIX = "make sim"
ROW    = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")


class SimError(RuntimeError):
    """A request that must not reach signoff sim."""


# ============================================================================
# Configuration
# ============================================================================

def read_toml(path):
    """Table of a TOML file; a missing or garbled file raises SimError."""
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError:
        raise SimError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimError(f"{path}: not readable as TOML ({error})") from None


def configuration(block, root="."):
    """Path and table of signoff/BLOCK.toml, and path and table of its limits file."""
    path = pathlib.Path(root, "signoff", f"{block}.toml")
    config = read_toml(path)
    include = config.get("include")
    if not isinstance(include, str):
        raise SimError(f"{path}: no include of a limits file")
    return path, config, include, read_toml(pathlib.Path(root, include))


def stretch_rows(*tables):
    """Names of the stretch rows of a configuration and its limits file."""
    return {entry.get("name") for table in tables for entry in table.get("spec", [])
            if entry.get("stretch") is True}


def check_corners(requested, limits_path):
    """Corner names of a comma list, each one of the limits file's (driver.corners)."""
    names = [name.strip() for name in requested.split(",")]
    if "" in names:
        raise SimError(f"corner list '{requested}' holds an empty name ({limits_path})")
    try:
        return [corner.name for corner in driver.corners(limits_path, names)]
    except driver.DriverError as error:
        raise SimError(str(error)) from None


def check_bench(bench, config, config_name):
    """The bench name, if the configuration holds it."""
    names = [entry.get("name") for entry in config.get("bench", [])]
    if bench not in names:
        raise SimError(f"bench '{bench}' is not in {config_name} ({', '.join(map(str, names))})")
    return bench


def check_rebuilt(config, config_name, root="."):
    """Each committed view equal to its fresh render, or SimError."""
    for entry in config.get("rebuilt", []):
        committed = pathlib.Path(root, entry.get("committed", ""))
        built = pathlib.Path(root, entry.get("built", ""))
        if not built.is_file():
            raise SimError(f"{entry.get('built')}: no fresh render ({config_name} [[rebuilt]]); "
                           f"run `make netlists`")
        if not committed.is_file() or not filecmp.cmp(committed, built, shallow=False):
            raise SimError(f"{entry.get('committed')} differs from its fresh render "
                           f"{entry.get('built')}; run `make update-netlists` first")


# ============================================================================
# Verdict
# ============================================================================

def verdict(lines, status, stretch=()):
    """Exit status and one line of verdict from signoff sim's lines and status."""
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    missed = [name + (" (stretch)" if name in stretch else "")
              for name, state, _ in rows if state == "missed"]
    void = [name for name, state, _ in rows if state == "not measured"]
    if void:
        return 1, f"no value for row {', '.join(void)}: a run failed; see its run.log"
    if status != 0 and not missed:
        return 1, f"signoff sim failed (exit {status})"
    if not rows:
        return 1, "signoff sim printed no row"
    if missed:
        return 0, f"missed: row {', '.join(missed)}; every run gave its values"
    return 0, f"met: every row of the bench ({', '.join(name for name, _, _ in rows)})"


# ============================================================================
# Run
# ============================================================================

def command(config_path, bench, corners, samples, jobs, out):
    """signoff sim's command line."""
    return ["signoff", "sim", str(config_path), bench, "--corner", ",".join(corners),
            "--schematic", "--samples", str(samples), "-j", str(jobs), "--out", str(out)]


def run(block, bench, corner="tt", samples=0, jobs=1, root="."):
    """Check, run and judge; return the exit status."""
    try:
        if not isinstance(samples, int) or samples < 0:
            raise SimError(f"SAMPLES must be a whole count of 0 or more, not '{samples}'")
        if not isinstance(jobs, int) or jobs < 1:
            raise SimError(f"JOBS must be a whole count of 1 or more, not '{jobs}'")
        config_path, config, limits_name, limits = configuration(block, root)
        names = check_corners(corner, pathlib.Path(root, limits_name))
        check_bench(bench, config, config_path.relative_to(root))
        check_rebuilt(config, config_path.relative_to(root), root)
        stretch = stretch_rows(config, limits)
    except SimError as error:
        print(f"{PREFIX}: refused: {error}", file=sys.stderr)
        return 2
    out = pathlib.Path("build", "signoff", f"{block}.sim.{bench}")
    shown = "1 run a corner" if samples == 0 else f"{samples} mismatch samples on top"
    print(f"{PREFIX}: bench {bench} of {block} at {', '.join(names)} on the schematic, {shown}, "
          f"{jobs} jobs; results in {out}/spec ({bench}/CORNER/run.log, table.md, values.csv)",
          flush=True)
    try:
        process = subprocess.Popen(command(config_path.relative_to(root), bench, names, samples,
                                           jobs, out), cwd=root, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        print(f"{PREFIX}: signoff is not on PATH", file=sys.stderr)
        return 1
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    status, line = verdict(lines, process.wait(), stretch)
    print(f"{PREFIX}: {line}", file=sys.stderr if status else sys.stdout)
    return status


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.sim",
                                     description="Run one bench of a block through signoff sim.")
    parser.add_argument("block")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", help="corner names, with commas between them")
    parser.add_argument("--samples", default="0", help="mismatch samples; 0 leaves them out")
    parser.add_argument("--jobs", default="1", help="cores for signoff sim")
    arguments = parser.parse_args(argv)
    counts = {}
    for name in ("samples", "jobs"):
        text = getattr(arguments, name)
        counts[name] = int(text) if re.fullmatch(r"[0-9]+", text) else text
    return run(arguments.block, arguments.bench, arguments.corner, counts["samples"],
               counts["jobs"])


if __name__ == "__main__":
    sys.exit(main())
