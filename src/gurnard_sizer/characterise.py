# ============================================================================
# characterise.py
# Rx and gm of the ccccta against bias
# ============================================================================

"""Characterisation of the ccccta for release 0.1.

Rx and gm against bias at the five corners of the limits file, on the
schematic and on the netlist that `signoff extract` writes, through the
batch driver. The report names its command and commit, holds the tables and
one plot of the error against bias, and compares Rx at 10 uA at tt with the
figure of `signoff sim` (a second simulation of the same point).

    python -m gurnard_sizer.characterise --extracted build/extracted/ccccta.spice \\
        --report doc/characterisation-0.1.md --plot doc/characterisation-0.1.svg
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from gurnard_sizer import driver, model

# ============================================================================
# Constants
# ============================================================================

ROOT       = pathlib.Path(__file__).resolve().parents[2]
LIMITS     = ROOT / "signoff/ccccta.limits.toml"
SCHEMATIC  = ROOT / "netlist/ccccta.spice"
BIAS_FILE  = ROOT / "benches/ccccta_bias.inc"
BIASES_UA  = (2, 3, 4, 6, 10, 15, 20, 30, 40)
FIXED_UA   = 10                  # the other current, as in benches rx and gm
COPIES     = ("gm_op1", "gm_op2", "gm_on1", "gm_on2")
SECOND_UA  = 10                  # point compared with signoff sim
SOURCES    = ("src", "netlist", "benches", "sizes", "templates", "signoff", "Makefile")
COMMAND    = "make characterise"
VIEW_NAMES = {"schematic": "schematic", "extracted": "extracted netlist"}


class CharacteriseError(RuntimeError):
    """A characterisation that could not run or read its inputs."""


# ============================================================================
# Benches
# ============================================================================

CIRCUIT = """\
.include {netlist}
.include {bias}
.param ibias={fixed}u isum={fixed}u
VDD     vdd     0       {{vdd}}
VY      y       agnd    0
{x_source}
{z_source}
VZ2     z2      agnd    0
VOP1    op1     agnd    0
VOP2    op2     agnd    0
VON1    on1     agnd    0
VON2    on2     agnd    0
XDUT    y x z z2 op1 op2 on1 on2 ib is vcasn vcasp vcasc agnd vdd 0 ccccta
"""


def circuit(netlist, x_source, z_source):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such netlist")
    return CIRCUIT.format(netlist=path.resolve(), bias=BIAS_FILE, fixed=FIXED_UA,
                          x_source=x_source, z_source=z_source)


def rx_bench(netlist, saves=()):
    """Rx = -Re V(X) for 1 A (ac) out of X, Y at AGND, at 1 kHz."""
    return driver.Bench(
        title="ccccta rx",
        circuit=circuit(netlist, "IX      x       agnd    dc 0 ac 1",
                        "VZ      z       agnd    0"),
        parameters=("ibias",),
        measure="ac lin 1 1k 1k\nlet rx_ohm = -real(v(x))",
        figures=("rx_ohm",),
        saves=saves)


def gm_bench(netlist):
    """gm of each O copy for 1 V (ac) on Z, at 1 kHz; -O copies sink."""
    return driver.Bench(
        title="ccccta gm",
        circuit=circuit(netlist, "VX      x       agnd    0",
                        "VZ      z       agnd    dc 0 ac 1"),
        parameters=("isum",),
        measure="\n".join(["ac lin 1 1k 1k",
                           "let gm_op1 = real(i(vop1))",
                           "let gm_op2 = real(i(vop2))",
                           "let gm_on1 = -real(i(von1))",
                           "let gm_on2 = -real(i(von2))"]),
        figures=COPIES)


# ============================================================================
# Errors
# ============================================================================

def error_pct(measured, ideal):
    """Signed error against the ideal, in %."""
    if not (math.isfinite(measured) and math.isfinite(ideal)) or ideal == 0:
        raise CharacteriseError(f"no error of {measured} against {ideal}")
    return 100 * (measured / ideal - 1)


def worst(errors):
    """The signed error of largest magnitude."""
    errors = list(errors)
    if not errors:
        raise CharacteriseError("no error to pick from")
    if not all(math.isfinite(error) for error in errors):
        raise CharacteriseError(f"an error is not finite: {errors}")
    return max(errors, key=abs)


# ============================================================================
# Sweep
# ============================================================================

def sweep(views, folder, corner_names=None, workers=None):
    """Rows of Rx and gm: one for each view, corner and bias."""
    corners = driver.corners(LIMITS, corner_names)
    biases = [value * 1e-6 for value in BIASES_UA]
    rows = []
    for view, netlist in views.items():
        rx_batches = driver.run(rx_bench(netlist), [{"ibias": bias} for bias in biases],
                                corners, pathlib.Path(folder) / view / "rx", workers)
        gm_batches = driver.run(gm_bench(netlist), [{"isum": bias} for bias in biases],
                                corners, pathlib.Path(folder) / view / "gm", workers)
        for corner in corners:
            for index, bias in enumerate(biases):
                rx_ohm = rx_batches[corner.name][index]["rx_ohm"]
                copies = gm_batches[corner.name][index]
                rx_ideal = model.rx(bias, corner.temp)
                gm_ideal = model.gm(bias, corner.temp)
                rows.append({
                    "view":       view,
                    "corner":     corner.name,
                    "bias_ua":    bias * 1e6,
                    "rx_ohm":     rx_ohm,
                    "rx_ideal":   rx_ideal,
                    "rx_err_pct": error_pct(rx_ohm, rx_ideal),
                    "gm_s":       sum(copies[name] for name in COPIES) / len(COPIES),
                    "gm_ideal":   gm_ideal,
                    "gm_err_pct": worst(error_pct(copies[name], gm_ideal) for name in COPIES),
                })
    return corners, rows


# ============================================================================
# Second simulation: signoff sim of bench rx
# ============================================================================

def signoff_figure(text, name):
    """A figure 'name=value' of signoff sim's output; missing or garbled raises."""
    found = re.findall(rf"(?:^|[\s,:]){re.escape(name)}=(\S+?)(?:,|\s|$)", text)
    if len(found) != 1:
        raise CharacteriseError(f"signoff sim printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise CharacteriseError(f"signoff sim: {name}={found[0]} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"signoff sim: {name}={found[0]} is not finite")
    return value


def second_simulation(corner="tt"):
    """Rx at SECOND_UA from signoff sim of bench rx on the extracted netlist."""
    command = ["signoff", "sim", "signoff/ccccta.toml", "rx", "--corner", corner]
    try:
        done = subprocess.run(command, cwd=ROOT, text=True, capture_output=True)
    except FileNotFoundError as error:
        raise CharacteriseError("signoff is not on PATH") from error
    if done.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)}: exit {done.returncode}: "
                                f"{(done.stdout + done.stderr)[-400:]}")
    return " ".join(command), signoff_figure(done.stdout, f"rx_ohm_{SECOND_UA}u")


# ============================================================================
# Report
# ============================================================================

def commit():
    """Short hash of HEAD, and whether the sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                                text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteriseError(f"git: {error}") from error
    return head, bool(status)


def pick(rows, view, corner, bias_ua):
    found = [row for row in rows if row["view"] == view and row["corner"] == corner
             and abs(row["bias_ua"] - bias_ua) < 1e-6]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} rows for {view}, {corner}, {bias_ua} uA")
    return found[0]


def grid(rows, view, corners, key, form):
    """Markdown table: bias down, corners across."""
    header = "| IB or IS (uA) | " + " | ".join(corner.name for corner in corners) + " |"
    rule = "|---:|" + "---:|" * len(corners)
    lines = [header, rule]
    for bias in BIASES_UA:
        cells = [form.format(pick(rows, view, corner.name, bias)[key]) for corner in corners]
        lines.append(f"| {bias} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(corners, rows, second, head, dirty, plot_name):
    views = list(dict.fromkeys(row["view"] for row in rows))
    state = f"commit {head}" + (" with uncommitted changes to its sources" if dirty else "")
    point = pick(rows, "extracted", "tt", SECOND_UA) if "extracted" in views else None
    hand = model.rx(SECOND_UA * 1e-6, 27)
    lines = [
        "# Characterisation of the MO-CCCCTA, release 0.1",
        "",
        f"Generated by `{COMMAND}` (src/gurnard_sizer/characterise.py) at {state}.",
        "Do not edit; run the command again.",
        "",
        "## 1 What was run",
        "",
        "Rx and gm of the ccccta were measured against bias at the five corners of the",
        "limits file, through the batch driver (src/gurnard_sizer/driver.py). Each corner",
        "is one deck a part, with its .lib lines once and a loop of alterparam and reset.",
        "The benches are those of benches/rx.sp and benches/gm.sp: Y and X at AGND,",
        f"1 kHz, the other current at {FIXED_UA} uA. Rx is -Re V(X) for 1 A out of X, held",
        "to VT/(2·IB). gm is read at each of the four O copies, held to IS/(2·VT); the",
        "tables give the mean of the four and the error of the copy furthest off. VT is",
        "taken at the corner's temperature.",
        "",
        "The views are the schematic (netlist/ccccta.spice) and the netlist that",
        "`signoff extract signoff/ccccta.toml` writes (build/extracted/ccccta.spice).",
        "Magic extracts no resistance in the wires to an npn13G2, so the extracted Rx",
        "lacks the route from the X follower's emitter to X (about 6 ohm, the pending",
        "row ccccta:spec:rx_error).",
        "",
    ]
    section = 2
    for view in views:
        label = VIEW_NAMES.get(view, view)
        lines += [f"## {section} Rx on the {label}", "",
                  f"Rx in ohm on the {label}, at each corner, is given in the following table.", "",
                  grid(rows, view, corners, "rx_ohm", "{:.1f}"), "",
                  "Its error against VT/(2·IB), in %, is given in the following table.", "",
                  grid(rows, view, corners, "rx_err_pct", "{:+.2f}"), ""]
        section += 1
        lines += [f"## {section} gm on the {label}", "",
                  f"gm in uS on the {label}, the mean of the four O copies, is given in the "
                  "following table.", "",
                  grid([dict(row, gm_us=row["gm_s"] * 1e6) for row in rows], view, corners,
                       "gm_us", "{:.1f}"), "",
                  "The error of the copy furthest from IS/(2·VT), in %, is given in the "
                  "following table.", "",
                  grid(rows, view, corners, "gm_err_pct", "{:+.2f}"), ""]
        section += 1
    largest = {view: (max((row for row in rows if row["view"] == view),
                          key=lambda row: abs(row["rx_err_pct"])),
                      max((row for row in rows if row["view"] == view),
                          key=lambda row: abs(row["gm_err_pct"])))
               for view in views}
    lines += [f"## {section} Error against bias", "",
              f"The plot {plot_name} shows both errors against bias, a line for each corner",
              "and view. The largest errors are given in the following table.", "",
              "| view | largest Rx error | at | largest gm error | at |",
              "|---|---:|---|---:|---|"]
    for view, (rx_row, gm_row) in largest.items():
        lines.append(f"| {view} | {rx_row['rx_err_pct']:+.2f} % | {rx_row['corner']}, "
                     f"{rx_row['bias_ua']:g} uA | {gm_row['gm_err_pct']:+.2f} % | "
                     f"{gm_row['corner']}, {gm_row['bias_ua']:g} uA |")
    lines += ["", f"![Error against bias]({plot_name})", ""]
    section += 1
    lines += [f"## {section} Second simulation and hand value", ""]
    if point and second:
        command, value = second
        difference = 100 * (point["rx_ohm"] / value - 1)
        lines += [
            f"Rx at {SECOND_UA} uA at tt on the extracted netlist was also read from the",
            f"sign-off deck, by `{command}`, a separate simulation. The hand value is",
            f"VT/(2·IB) at 27 C. The three are given in the following table.", "",
            "| source | Rx (ohm) |", "|---|---:|",
            f"| driver, extracted, tt | {point['rx_ohm']:.1f} |",
            f"| signoff sim, bench rx, tt | {value:.1f} |",
            f"| hand value VT/(2·IB) | {hand:.1f} |", "",
            f"The driver differs from signoff sim by {difference:+.3f} %.", ""]
    else:
        lines += ["The second simulation was not run: no extracted view.", ""]
    return "\n".join(lines)


def row_limit(name, limits=LIMITS):
    """The max of one [[spec]] row of the limits file; a missing row or bound raises."""
    try:
        rows = tomllib.loads(pathlib.Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: {error}") from None
    found = [row.get("max") for row in rows if row.get("name") == name]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise CharacteriseError(f"{limits}: no row {name} with one numeric max")
    return float(found[0])


def plot(rows, corners, path):
    """Rx and gm error against bias, a line for each corner and view."""
    import matplotlib

    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = "gurnard"
    matplotlib.rcParams["svg.fonttype"] = "none"
    from matplotlib import pyplot, ticker

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 4.2), sharex=True)
    styles = {"schematic": "-", "extracted": "--"}
    for axis, key, title, row in ((axes[0], "rx_err_pct", "Rx against VT/(2·IB)", "rx_error"),
                                  (axes[1], "gm_err_pct", "gm against IS/(2·VT)", "gm_error")):
        for view in dict.fromkeys(row["view"] for row in rows):
            for number, corner in enumerate(corners):
                points = [pick(rows, view, corner.name, bias) for bias in BIASES_UA]
                axis.plot(BIASES_UA, [point[key] for point in points], styles.get(view, ":"),
                          color=f"C{number}", marker=".",
                          label=f"{corner.name}, {view}")
        # the row's limit, read from the limits file
        bound = row_limit(row)
        axis.axhline(bound, color="grey", linewidth=0.8)
        axis.axhline(-bound, color="grey", linewidth=0.8)
        axis.set_xscale("log")
        axis.set_xticks(BIASES_UA, [str(bias) for bias in BIASES_UA])
        axis.xaxis.set_minor_locator(ticker.NullLocator())
        axis.set_xlabel("bias (uA)")
        axis.set_ylabel("error (%)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(path, metadata={"Date": None, "Creator": None})
    pyplot.close(figure)


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.characterise",
                                     description="Rx and gm of the ccccta against bias")
    parser.add_argument("--extracted", required=True, help="netlist from signoff extract")
    parser.add_argument("--report", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--folder", default="build/characterise", help="run folders")
    parser.add_argument("--workers", type=int, help="runs at a time (default: cores)")
    arguments = parser.parse_args(argv)
    head, dirty = commit()
    views = {"schematic": SCHEMATIC, "extracted": pathlib.Path(arguments.extracted)}
    try:
        corners, rows = sweep(views, arguments.folder, workers=arguments.workers)
        second = second_simulation()
    except (driver.DriverError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report_path, plot_path = pathlib.Path(arguments.report), pathlib.Path(arguments.plot)
    plot(rows, corners, plot_path)
    report_path.write_text(report(corners, rows, second, head, dirty, plot_path.name))
    print(f"wrote {report_path} and {plot_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
