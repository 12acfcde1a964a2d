# ============================================================================
# full_forms.py
# Full forms of the tune and THD benches, at tt
# ============================================================================

"""Run the full forms of two biquad benches once, outside CI, at tt.

    tune   benches/tune.sp with every fo code 1 to 21 in place of the
           short list 1, 2, 5, 10, 15, 20, 21
    thd    benches/thd.sp with its three input peaks narrowed around the
           1 % THD point, ROUNDS times: each round keeps the bracketing
           pair and puts the third peak between them, so the bracket halves
           in log scale every round; the last round's 1 % point and dr_db
           come from benches/thd.py as in the short form

Both run on copies of benches/ in their own folders, on netlist/ at the
typical corner of the decks' own .lib lines. Prints the figures of each
form beside the short form's, for doc/biquad.md.

    .venv/bin/python benchmarks/full_forms.py [--rounds 4] [--folder build/full_forms]
"""

import argparse
import importlib.util
import math
import pathlib
import re
import shutil
import sys

from gurnard_sizer import spice

# ============================================================================
# Settings
# ============================================================================

ROOT        = spice.ROOT
SHORT_CODES = "1 2 5 10 15 20 21"
FULL_CODES  = " ".join(str(code) for code in range(1, 22))
SHORT_PEAKS = "0.45 0.65 0.90"


def load_thd():
    """benches/thd.py as a module."""
    specification = importlib.util.spec_from_file_location("thd", ROOT / "benches/thd.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def copy_benches(folder, deck, old, new):
    """A copy of benches/ in folder with one line of deck changed."""
    benches = folder / "benches"
    shutil.rmtree(benches, ignore_errors=True)
    shutil.copytree(ROOT / "benches", benches)
    path = benches / deck
    text, count = re.subn(re.escape(old), new, path.read_text(), count=1)
    if count != 1:
        raise SystemExit(f"{deck}: no line '{old}' to change")
    path.write_text(text)
    return benches


# ============================================================================
# Tune: every code
# ============================================================================

def tune(folder):
    """Figures of tune.sp over every code 1 to 21."""
    benches = copy_benches(folder, "tune.sp", f"foreach code {SHORT_CODES}",
                           f"foreach code {FULL_CODES}")
    return spice.run("tune.sp", folder / "run", benches=benches)


# ============================================================================
# THD: bracket narrowed round by round
# ============================================================================

def thd_round(folder, shares, thd):
    """THD points (share, THD, LP rms) and figures of one thd.sp run."""
    text = " ".join(f"{share:.6f}" for share in shares)
    benches = copy_benches(folder, "thd.sp", f"foreach share {SHORT_PEAKS}", f"foreach share {text}")
    found = spice.run("thd.sp", folder / "run", benches=benches)
    decks = folder / "run/benches"
    points = []
    for index, share in enumerate(shares, 1):
        distortion, rms = thd.record_thd(decks / f"thd_{index}.data", found["thd_frequency_hz"])
        points.append((share, distortion, rms))
    return points, found


def thd_full(folder, rounds):
    """1 % point by narrowing, and dr_db there."""
    thd = load_thd()
    shares = [float(share) for share in SHORT_PEAKS.split()]
    for number in range(1, rounds + 1):
        points, found = thd_round(folder / f"round_{number}", shares, thd)
        share, rms = thd.one_percent_point(points)
        print(f"round {number}: shares {', '.join(f'{s:.4f}' for s in shares)}; "
              f"THD {', '.join(f'{p[1]:.3f} %' for p in points)}; 1 % at {share:.4f}")
        low = max(point[0] for point in points if point[1] <= thd.TARGET)
        high = min(point[0] for point in points if point[1] >= thd.TARGET)
        shares = [low, math.sqrt(low * high), high]
    limit = 2 * found["ib1_a"]
    return {"share": share, "input_peak_a": share * limit, "lp_rms_a": rms,
            "lp_noise_a": found["lp_noise_a"],
            "dr_db": 20 * math.log10(rms / found["lp_noise_a"])}


def thd_short(folder):
    """The short form, as signoff runs it."""
    thd = load_thd()
    spice.run("thd.sp", folder / "run")
    # thd.py reads the deck's output as run.log, beside the records
    shutil.copy(folder / "run/thd.log", folder / "run/benches/run.log")
    return thd.measure(folder / "run/benches")


# ============================================================================
# Main
# ============================================================================

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--folder", default="build/full_forms")
    options = parser.parse_args(arguments)
    folder = ROOT / options.folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # tune: every code
    found = tune(folder / "tune")
    print("tune, every code at tt")
    for code in range(1, 22):
        print(f"  code {code:2d}: fo {found[f'fo_n{code}_hz'] / 1e6:7.4f} MHz, Q {found[f'q_n{code}']:.4f}")
    print(f"  fo_low_hz {found['fo_low_hz']:.6g}, fo_high_hz {found['fo_high_hz']:.6g}, "
          f"q_dev_pct {found['q_dev_pct']:.4g}")

    # thd: short form, then narrowed
    short = thd_short(folder / "thd_short")
    full = thd_full(folder / "thd_full", options.rounds)
    print("thd at tt     short form   full form")
    for name in ("input_peak_a", "lp_rms_a", "dr_db"):
        print(f"  {name:12s} {short[name]:10.5g} {full[name]:10.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
