# ============================================================================
# biquad_swing.py
# Highest npn13G2 VCE at the 1 % THD level
# ============================================================================

"""Post script of benches/biquad_swing.sp; Python standard library only.

Reads the run folder ($SIGNOFF_DIR, or the first argument):

  run.log            the deck's output: swing_frequency_hz_N, and
                     amplitude_a_N_K and vce_max_v_N_K for K = 1 to 4
  swing_N_K.data     the LP output at fo code N and amplitude K

At each fo code the THD of each record comes from benches/thd.py, and the
1 % point is found as there: the lowest bracketing pair of amplitudes,
log-log interpolation. The highest VCE is interpolated at that point the
same way.

Figures: thd_pct_N_K, input_peak_a_N (input at 1 % THD), vce_max_v_N (the
highest VCE there) and vce_max_v, the highest over the codes.

A missing file, a garbled line, a record of broken periods or no
bracketing pair exits 1 with a one-line reason on stderr.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import post  # noqa: E402  (benches/post.py, beside this script)
import thd   # noqa: E402  (benches/thd.py, beside this script)

# ============================================================================
# Constants
# ============================================================================

CODES   = (1, 21)               # fo codes of the deck
RECORDS = 4                     # amplitudes a code


# ============================================================================
# Run folder
# ============================================================================

def measure(folder, codes=CODES):
    """Figures of one run folder, in print order."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise thd.ThdError(f"{folder}: no such folder")
    figures = thd.read_log(folder / thd.LOG)
    found, highest = {}, None
    for code in codes:
        frequency = thd.figure(figures, f"swing_frequency_hz_{code}")
        points = []
        for index in range(1, RECORDS + 1):
            peak = thd.figure(figures, f"amplitude_a_{code}_{index}")
            vce = thd.figure(figures, f"vce_max_v_{code}_{index}")
            distortion, rms = thd.record_thd(folder / f"swing_{code}_{index}.data", frequency)
            found[f"thd_pct_{code}_{index}"] = distortion
            points.append((peak, distortion, vce))
        # The third member interpolates as the LP rms does in thd.py
        peak, vce = thd.one_percent_point(points)
        found[f"input_peak_a_{code}"] = peak
        found[f"vce_max_v_{code}"] = vce
        highest = vce if highest is None else max(highest, vce)
    found["vce_max_v"] = highest
    return found


def main(arguments):
    return post.main("biquad_swing.py", lambda folder: post.figure_lines(measure(folder)),
                     thd.ThdError, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
