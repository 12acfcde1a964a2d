# ============================================================================
# thd.py
# THD, 1 % point and dynamic range of thd.sp
# ============================================================================

"""Post script of benches/thd.sp; Python standard library only.

Reads the run folder ($SIGNOFF_DIR, or the first argument):

  run.log         the deck's output: thd_frequency_hz, thd_input_1_a to
                  thd_input_3_a (input peaks) and lp_noise_a
  thd_1.data ...  the LP output at each input peak, 'time value' a line,
                  as wrdata writes it

Each record must span a whole number of periods of thd_frequency_hz. A
record of N + 1 points whose last point repeats the phase of its first is
taken without that point. The DFT runs over the whole periods, no window.
THD = sqrt(H2^2 + ... + H5^2)/H1.

The 1 % point is interpolated between the two input peaks that bracket
it, the lowest such pair in peak order, on log-log axes: a power law
between the two points, as HD2 and HD3 follow. The LP rms (of the
fundamental) is interpolated the same way.

Figures: thd_pct_1 to thd_pct_3, input_peak_a (input at 1 % THD),
lp_rms_a (LP rms there) and dr_db = 20*log10(lp_rms_a/lp_noise_a).

A missing file, a garbled line, a record of broken periods or no
bracketing pair exits 1 with a one-line reason on stderr.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402  (benches/post.py, beside this script)

# ============================================================================
# Constants
# ============================================================================

RECORDS    = 3                  # input peaks, thd_1.data to thd_3.data
HARMONICS  = range(2, 6)        # harmonics 2 to 5
TARGET     = 1.0                # THD of the 1 % point, %
WHOLE      = 1e-3               # largest miss of a whole period count, periods
UNIFORM    = 1e-3               # largest step error, of the mean step
LEAST_RATE = 12                 # least points a period: H5 under Nyquist
LOG        = "run.log"


class ThdError(RuntimeError):
    """An input that cannot give the figures."""


# ============================================================================
# Inputs
# ============================================================================

def read_log(path):
    """{name: value} of the 'name = number' lines of the deck's log."""
    return post.read_log(path, ThdError)


def figure(figures, name, source=LOG):
    """One figure that the deck must have printed, above zero."""
    if name not in figures:
        raise ThdError(f"{source}: no figure {name}")
    value = figures[name]
    if not value > 0:
        raise ThdError(f"{source}: {name} = {value:g} is not above zero")
    return value


def read_record(path):
    """Times and values of one wrdata record, two numbers a line."""
    times, values = [], []
    for index, line in enumerate(post.read_lines(path, ThdError), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ThdError(f"{path}:{index}: garbled line '{line.strip()}'")
        time, value = (post.number(field, f"{path}:{index}: garbled line", ThdError)
                       for field in fields)
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ThdError(f"{path}: fewer than two points")
    return times, values


# ============================================================================
# Whole periods and harmonics
# ============================================================================

def whole_periods(times, values, frequency, source="record"):
    """Values over a whole number of periods, and that number; else raises."""
    count = len(times)
    step = (times[-1] - times[0]) / (count - 1)
    if not step > 0:
        raise ThdError(f"{source}: time does not rise")
    for index in range(1, count):
        if abs(times[index] - times[index - 1] - step) > UNIFORM * step:
            raise ThdError(f"{source}: uneven time step at point {index + 1}")
    # last point repeating the first phase, or a record that stops a step short
    for points, span in ((count - 1, (count - 1) * step), (count, count * step)):
        periods = span * frequency
        whole = round(periods)
        if whole >= 1 and abs(periods - whole) <= WHOLE:
            if points / whole < LEAST_RATE:
                raise ThdError(f"{source}: {points / whole:.1f} points a period, "
                               f"fewer than {LEAST_RATE}")
            return values[:points], whole
    raise ThdError(f"{source}: spans {(count - 1) * step * frequency:.4f} periods of "
                   f"{frequency:g} Hz, not a whole number")


def harmonic(values, periods, order):
    """Peak amplitude of harmonic order over values of whole periods."""
    count = len(values)
    real = imaginary = 0.0
    for index, value in enumerate(values):
        phase = 2 * math.pi * order * periods * index / count
        real += value * math.cos(phase)
        imaginary -= value * math.sin(phase)
    return 2 * math.hypot(real, imaginary) / count


def distortion(values, periods):
    """THD in % and the fundamental's peak."""
    fundamental = harmonic(values, periods, 1)
    if not fundamental > 0:
        raise ThdError("record holds no fundamental")
    total = math.sqrt(sum(harmonic(values, periods, order) ** 2 for order in HARMONICS))
    return 100 * total / fundamental, fundamental


def record_thd(path, frequency):
    """THD in % and the LP rms of the fundamental of one record."""
    times, values = read_record(path)
    values, periods = whole_periods(times, values, frequency, str(path))
    thd, fundamental = distortion(values, periods)
    return thd, fundamental / math.sqrt(2)


# ============================================================================
# 1 % point
# ============================================================================

def one_percent_point(points, target=TARGET):
    """(input peak, LP rms) at THD = target, from (peak, THD, rms) points.

    The lowest pair in peak order whose THD brackets target; log-log
    interpolation between them. Raises when no pair brackets it.
    """
    ordered = sorted(points)
    peaks = [point[0] for point in ordered]
    if len(set(peaks)) != len(peaks):
        raise ThdError(f"input peaks repeat: {', '.join(f'{peak:g}' for peak in peaks)}")
    for (peak_low, thd_low, rms_low), (peak_high, thd_high, rms_high) in zip(ordered, ordered[1:]):
        if not thd_low <= target <= thd_high:
            continue
        if thd_low == thd_high:
            return peak_low, rms_low
        if not min(peak_low, thd_low, rms_low) > 0:
            raise ThdError(f"THD {thd_low:g} % at {peak_low:g} A gives no log-log interpolation")
        share = math.log(target / thd_low) / math.log(thd_high / thd_low)
        peak = peak_low * (peak_high / peak_low) ** share
        rms = rms_low * (rms_high / rms_low) ** share
        return peak, rms
    found = ", ".join(f"{thd:.3g} % at {peak:.3g} A" for peak, thd, _ in ordered)
    raise ThdError(f"no pair of input peaks brackets {target:g} % THD: {found}")


# ============================================================================
# Run folder
# ============================================================================

def measure(folder):
    """Figures of one run folder, in print order."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ThdError(f"{folder}: no such folder")
    figures = read_log(folder / LOG)
    frequency = figure(figures, "thd_frequency_hz")
    noise = figure(figures, "lp_noise_a")
    found, points = {}, []
    for index in range(1, RECORDS + 1):
        peak = figure(figures, f"thd_input_{index}_a")
        thd, rms = record_thd(folder / f"thd_{index}.data", frequency)
        found[f"thd_pct_{index}"] = thd
        points.append((peak, thd, rms))
    peak, rms = one_percent_point(points)
    found["input_peak_a"] = peak
    found["lp_rms_a"] = rms
    found["dr_db"] = 20 * math.log10(rms / noise)
    return found


def main(arguments):
    return post.main("thd.py", lambda folder: post.figure_lines(measure(folder)), ThdError,
                     arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
