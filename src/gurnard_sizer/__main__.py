# ============================================================================
# __main__.py
# Command line of gurnard-sizer
# ============================================================================

"""gurnard-sizer commands.

    python -m gurnard_sizer model      the model at the published points
    python -m gurnard_sizer optimise   the biquad core sized by a backend
"""

import argparse
import math
import sys

from gurnard_sizer import model, optimise

# ============================================================================
# Tables
# ============================================================================


def table(title, header, rows):
    """A titled table with columns aligned on their widest cell."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = [title, ""]
    for index, row in enumerate(cells):
        # labels left, figures right
        aligned = [row[0].ljust(widths[0])]
        aligned += [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(aligned).rstrip())
        if index == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def published_point():
    """Operating point of the reference paper, section 4."""
    currents = model.Currents.from_mapping(model.PUBLISHED_POINT)
    c = model.PUBLISHED_C
    b = model.Biquad.from_currents(currents, c, c)
    rows = [
        ["VT", f"{model.thermal_voltage() * 1e3:.3f} mV", ""],
        ["Rx1, Rx2", f"{b.rx1:.1f} ohm", ""],
        ["Rx3", f"{b.rx3:.1f} ohm", ""],
        ["gm1 = gm2 = gm3", f"{b.gm1 * 1e3:.3f} mS", ""],
        ["fo", f"{model.fo(b) / 1e6:.3f} MHz", f"{model.PUBLISHED_FO_HZ / 1e6:.2f} MHz"],
        ["Q", f"{model.quality(b):.3f}", "1 (design)"],
        ["BW = omega0/Q", f"{model.bandwidth(b) / (2 * math.pi) / 1e6:.3f} MHz", ""],
        ["all-pass mismatch", f"{model.allpass_error(b):.1e}", ""],
    ]
    return table("Published point: IB1 = IB2 = 60 uA, IB3 = 30 uA, every IS = 240 uA, "
                 "C1 = C2 = 0.2 nF, 27 C",
                 ["quantity", "model", "paper (simulated)"], rows)


def q_sweep():
    """Q against IS1, the other currents of the published point."""
    c = model.PUBLISHED_C
    rows = []
    for is1, paper in model.PUBLISHED_Q_SWEEP:
        b = model.Biquad.from_currents(model.published_q_point(is1), c, c)
        rows.append([f"{is1 * 1e6:.0f}", f"{model.quality(b):.3f}", f"{paper:.2f}",
                     f"{model.fo(b) / 1e6:.3f}"])
    return table("Q sweep: IS1 changed, the other currents of the published point",
                 ["IS1 (uA)", "Q model", "Q paper", "fo model (MHz)"], rows)


def fo_sweep():
    """fo against IB2 = IS2 with IB1 = 240 uA."""
    c = model.PUBLISHED_C
    rows = []
    for current, paper in model.PUBLISHED_FO_SWEEP:
        b = model.Biquad.from_currents(model.published_fo_point(current), c, c)
        rows.append([f"{current * 1e6:.0f}", f"{model.fo(b) / 1e6:.3f}", f"{paper / 1e6:.2f}",
                     f"{model.quality(b):.3f}"])
    return table("fo sweep: IB2 = IS2 changed, IB1 = 240 uA, IB3 = 30 uA, IS1 = IS3 = 240 uA",
                 ["IB2 = IS2 (uA)", "fo model (MHz)", "fo paper (MHz)", "Q model"], rows)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="the model at the reference paper's published points")
    optimiser = commands.add_parser("optimise", help="size the biquad core for least LP noise "
                                    "over amplitude; writes sizes/ and doc/optimisation.md")
    optimise.add_arguments(optimiser)
    arguments = parser.parse_args(argv)
    if arguments.command == "model":
        print("\n".join([published_point(), q_sweep(), fo_sweep()]), end="")
    elif arguments.command == "optimise":
        return optimise.main(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
