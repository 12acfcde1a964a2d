# ============================================================================
# samples.py
# One figure over the seeded mismatch samples of a run
# ============================================================================

"""One figure at each mismatch sample of a `signoff run` or `signoff sim`,
with its mean, sigma and 3-sigma bounds, for the datasheets.

    python -m gurnard_sizer.samples FOLDER BENCH FIGURE --samples 30 [--corner tt]

Reads FOLDER/BENCH/CORNER_sample_N/run.log for N = 1 to the count given,
the last 'FIGURE = value' line of each, and prints in markdown the value
at each sample, then the mean, the sample sigma (n - 1), the bounds
mean - 3 sigma and mean + 3 sigma, and the 3-sigma reading, the larger
magnitude of the two bounds. FOLDER is the spec folder of a run, such as
build/signoff/biquad/spec.

A missing sample folder or log, a log without the figure, a garbled value
and a log that holds an ngspice error fail with one line of reason on
stderr and exit status 1; nothing is printed then.
"""

import argparse
import math
import pathlib
import re
import statistics
import sys

from gurnard_sizer import spice


class SamplesError(RuntimeError):
    """A run folder that does not hold every sample's figure."""


# ============================================================================
# Reading
# ============================================================================

def read_figure(path, figure):
    """Last value of 'figure = value' in one run.log; a fault raises SamplesError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise SamplesError(f"{path}: no such log") from None
    line_of = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(.*?)\s*$")
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        if spice.ERRORS.search(line):
            raise SamplesError(f"{path}:{number}: the run logged an error: {line.strip()}")
        match = line_of.match(line)
        if not match:
            continue
        value = match.group(1)
        if not re.fullmatch(spice.NUMBER, value) or not math.isfinite(float(value)):
            raise SamplesError(f"{path}:{number}: garbled {figure}: '{line.strip()}'")
        found = float(value)
    if found is None:
        raise SamplesError(f"{path}: no {figure} line")
    return found


def read_samples(folder, bench, figure, count, corner="tt"):
    """[value of sample 1, ..., sample count]; every sample must be there."""
    if count < 2:
        raise SamplesError(f"a sigma needs 2 samples or more, not {count}")
    folder = pathlib.Path(folder)
    return [read_figure(folder / bench / f"{corner}_sample_{index}" / "run.log", figure)
            for index in range(1, count + 1)]


# ============================================================================
# Statistics
# ============================================================================

def spread(values):
    """Mean, sample sigma, the two 3-sigma bounds and the 3-sigma reading."""
    if len(values) < 2:
        raise SamplesError(f"a sigma needs 2 samples or more, not {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values, mean)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return {"mean": mean, "sigma": sigma, "low": low, "high": high,
            "three_sigma": max(abs(low), abs(high))}


# ============================================================================
# Table
# ============================================================================

def table(values, figure):
    """Markdown: the value at each sample, then its spread."""
    found = spread(values)
    lines = [f"| sample | {figure} |", "|---|---|"]
    lines += [f"| {index} | {value:.4g} |" for index, value in enumerate(values, 1)]
    lines += ["", "| statistic | value |", "|---|---|",
              f"| least | {min(values):.4g} |",
              f"| greatest | {max(values):.4g} |",
              f"| mean | {found['mean']:.4g} |",
              f"| sigma (n - 1) | {found['sigma']:.4g} |",
              f"| mean - 3 sigma | {found['low']:.4g} |",
              f"| mean + 3 sigma | {found['high']:.4g} |",
              f"| 3-sigma reading | {found['three_sigma']:.4g} |"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.samples",
                                     description="One figure over a run's mismatch samples.")
    parser.add_argument("folder")
    parser.add_argument("bench")
    parser.add_argument("figure")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        values = read_samples(arguments.folder, arguments.bench, arguments.figure,
                              arguments.samples, arguments.corner)
        text = table(values, arguments.figure)
    except SamplesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
