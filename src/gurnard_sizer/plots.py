# ============================================================================
# plots.py
# Bode plots of the biquad, picture of the ccccta layout
# ============================================================================

"""Pictures for the datasheets, drawn from run output.

    python -m gurnard_sizer.plots bode FOLDER --corners tt,slow_hot,... --run COMMAND
    python -m gurnard_sizer.plots layout GDS --run COMMAND

bode reads the raw files that benches/ac.sp writes in each corner's run
folder of one `signoff sim` (FOLDER/spec/ac/CORNER/bode_qK.raw, K the Q
code) and draws doc/biquad-bode-q.svg, the five responses at tt at each Q
code, and doc/biquad-bode-corners.svg, the five responses at the Q = 1
code at each corner. layout draws a GDS with KLayout in the kit's layer
colours into doc/ccccta-layout.png. Each picture names its generator, its
run (COMMAND, as given) and the commit, in a footnote and in its metadata.

Every input is read and checked before any picture is drawn: a missing,
truncated or garbled file, a missing vector or a missing corner folder
fails with one line of reason, and no picture is written or changed.
"""

import argparse
import dataclasses
import io
import os
import pathlib
import subprocess
import sys
import tempfile
import tomllib

import numpy

# ============================================================================
# Constants
# ============================================================================

ROOT          = pathlib.Path(__file__).resolve().parents[2]
SIZES         = ROOT / "sizes/biquad.toml"
GENERATOR     = "`make plots` (python -m gurnard_sizer.plots)"
KIT           = "ihp-sg13g2"
LAYER_FILE    = "libs.tech/klayout/tech/sg13g2.lyp"
BENCH         = "ac"
NOMINAL       = "tt"
Q_ONE_CODE    = 1
FO_TARGET_HZ  = 5e6
SALT          = "gurnard"            # svg.hashsalt: fixed ids, repeatable SVG

# label, vector of benches/ac.sp
RESPONSES = (
    ("LP", "i(vlp)"),
    ("BP", "i(vbp)"),
    ("BR", "i(vbr)"),
    ("HP", "i(vhp)"),
    ("AP", "i(vap)"),
)

# SVG for the Bode plots: the lines stay sharp at any zoom, the text stays
# text, and with a fixed hashsalt and no date a rerun on the same data
# writes the same bytes, so git shows a change only when the data change.
BODE_Q        = "biquad-bode-q.svg"
BODE_CORNERS  = "biquad-bode-corners.svg"
LAYOUT        = "ccccta-layout.png"

MAGNITUDE_DB  = (-60, 30)            # plotted range; deeper notches are clipped
LAYOUT_WIDTH  = 720                  # layout picture width, pixels
LAYOUT_DPI    = 100
FOOTNOTE_IN   = 0.75                 # footnote strip under the layout, inches
TITLE_IN      = 0.35


class PlotError(RuntimeError):
    """An input that cannot be read or drawn."""


# ============================================================================
# Provenance
# ============================================================================

def commit():
    """Short hash of HEAD, with '+ changes' when tracked files other than the pictures differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        # the pictures themselves are left out: drawing one changes it
        outputs = [f":(exclude)doc/{name}" for name in (BODE_Q, BODE_CORNERS, LAYOUT)]
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                 "--", ".", *outputs],
                                cwd=ROOT, text=True, capture_output=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git: {first_line(error)}") from None
    return head + (" + changes" if status else "")


def footnote(run, state, source=None):
    """Footnote lines: generator and commit, then run and source."""
    lines = [f"Drawn by {GENERATOR} at commit {state}.", f"Run: `{run}`."]
    if source:
        lines.append(f"Read from {source}.")
    return "\n".join(lines)


# ============================================================================
# Raw files
# ============================================================================

@dataclasses.dataclass
class Record:
    """One .ac sweep: frequency and the complex output currents."""

    path:      pathlib.Path
    frequency: numpy.ndarray
    responses: dict


def first_line(error):
    """First line of an exception's text, for a one-line reason."""
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def read_record(path):
    """The five responses of one bode_qK.raw; raise PlotError on any fault."""
    from spicelib import RawRead

    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no raw file")
    if path.stat().st_size == 0:
        raise PlotError(f"{path}: empty raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:              # spicelib raises several kinds
        raise PlotError(f"{path}: not a readable raw file ({first_line(error)})") from None
    names = {name.lower(): name for name in raw.get_trace_names()}
    if not names:
        raise PlotError(f"{path}: no vectors (truncated or garbled header)")
    if "complex" not in str(raw.get_raw_property().get("Flags", "")).lower():
        raise PlotError(f"{path}: not a complex (.ac) record")
    try:
        points = int(raw.get_raw_property("No. Points"))
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: no point count in the header") from None
    if "frequency" not in names:
        raise PlotError(f"{path}: no frequency vector")
    missing = [vector for _, vector in RESPONSES if vector not in names]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)}")

    # each vector whole, finite, on a rising sweep; spicelib may read the data only now
    try:
        frequency = numpy.real(raw.get_trace(names["frequency"]).get_wave(0))
        responses = {label: numpy.asarray(raw.get_trace(names[vector]).get_wave(0), complex)
                     for label, vector in RESPONSES}
    except Exception as error:
        raise PlotError(f"{path}: not a readable raw file ({first_line(error)})") from None
    for label, values in (("frequency", frequency), *responses.items()):
        if len(values) != points or points < 2:
            raise PlotError(f"{path}: {label} holds {len(values)} of {points} points")
        if not numpy.all(numpy.isfinite(values)):
            raise PlotError(f"{path}: {label} holds a value that is not finite")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency does not rise from above 0 Hz")
    return Record(path, frequency, responses)


def magnitude_db(values):
    """20·log10 of the magnitude."""
    return 20 * numpy.log10(numpy.abs(values))


def phase_deg(values):
    """Phase in degrees, unwrapped along the sweep from the first point."""
    return numpy.degrees(numpy.unwrap(numpy.angle(values)))


# ============================================================================
# Run folder
# ============================================================================

def q_values(sizes=SIZES):
    """Q of each code, from [codes] q_values of the sizes."""
    try:
        values = tomllib.loads(pathlib.Path(sizes).read_text())["codes"]["q_values"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{sizes}: no [codes] q_values ({first_line(error)})") from None
    if not values or not all(isinstance(value, (int, float)) for value in values):
        raise PlotError(f"{sizes}: [codes] q_values is not a list of numbers")
    return list(values)


def corner_folder(folder, corner):
    path = pathlib.Path(folder) / "spec" / BENCH / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no corner folder")
    return path


def read_run(folder, corners, codes):
    """Records at tt for each Q code, and at the Q = 1 code for each corner."""
    if NOMINAL not in corners:
        raise PlotError(f"corner {NOMINAL} is not among {', '.join(corners)}")
    if Q_ONE_CODE >= len(codes):
        raise PlotError(f"no Q code {Q_ONE_CODE} in {len(codes)} codes")
    folders = {corner: corner_folder(folder, corner) for corner in corners}
    by_code = [read_record(folders[NOMINAL] / f"bode_q{code}.raw") for code in range(len(codes))]
    by_corner = {corner: by_code[Q_ONE_CODE] if corner == NOMINAL
                 else read_record(folders[corner] / f"bode_q{Q_ONE_CODE}.raw")
                 for corner in corners}
    return by_code, by_corner


# ============================================================================
# Bode plots
# ============================================================================

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    matplotlib.rcParams["svg.hashsalt"] = SALT
    matplotlib.rcParams["svg.fonttype"] = "none"
    from matplotlib import pyplot as module
    return module


def bode_figure(curves, title, note):
    """Magnitude over phase of each response; curves are (label, colour, record)."""
    plt = pyplot()
    from matplotlib import ticker
    figure, axes = plt.subplots(2, len(RESPONSES), figsize=(16, 6.6), sharex=True)
    for column, (response, _) in enumerate(RESPONSES):
        top, bottom = axes[0][column], axes[1][column]
        for label, colour, record in curves:
            values = record.responses[response]
            top.semilogx(record.frequency, magnitude_db(values), color=colour, linewidth=1.1,
                         label=label)
            bottom.semilogx(record.frequency, phase_deg(values), color=colour, linewidth=1.1)
        for axis in (top, bottom):
            axis.axvline(FO_TARGET_HZ, color="grey", linewidth=0.7, linestyle="--")
            axis.grid(True, which="both", linewidth=0.3)
        top.set_ylim(*MAGNITUDE_DB)
        top.set_title(response)
        bottom.yaxis.set_major_locator(ticker.MultipleLocator(90))
        bottom.set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("magnitude (dB, A/A)")
    axes[1][0].set_ylabel("phase (degrees)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper right", ncol=len(curves), fontsize=8,
                  frameon=False)
    figure.suptitle(title, x=0.01, ha="left", fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=7, va="bottom", family="monospace")
    figure.tight_layout(rect=(0, 0.08, 1, 0.95))
    return figure


def svg_bytes(figure, title, note, run):
    """The figure as repeatable SVG: no date, provenance in the metadata."""
    plt = pyplot()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={
        "Title": title, "Date": None, "Creator": GENERATOR, "Source": run, "Description": note})
    plt.close(figure)
    return buffer.getvalue()


def bode_pictures(folder, corners, run, state, codes):
    """(file name, SVG bytes) of the two Bode plots."""
    by_code, by_corner = read_run(folder, corners, codes)
    plt = pyplot()
    source = f"{pathlib.Path(folder) / 'spec' / BENCH}/<corner>/bode_qK.raw"
    note = footnote(run, state, source)
    shades = plt.get_cmap("viridis")
    curves = [(f"Q = {value:g} (code {code})", shades(code / max(len(codes) - 1, 1) * 0.85),
               record) for code, (value, record) in enumerate(zip(codes, by_code))]
    title_q = ("biquad, 5 MHz fo code, trimmed, tt: output current per A of input, "
               "each Q code")
    pictures = [(BODE_Q, svg_bytes(bode_figure(curves, title_q, note), title_q, note, run))]
    curves = [(corner, f"C{number}", record)
              for number, (corner, record) in enumerate(by_corner.items())]
    title_corners = (f"biquad, 5 MHz fo code, trimmed, Q = {codes[Q_ONE_CODE]:g} code: "
                     "output current per A of input, each corner")
    pictures.append((BODE_CORNERS, svg_bytes(bode_figure(curves, title_corners, note),
                                             title_corners, note, run)))
    return pictures


# ============================================================================
# Layout picture
# ============================================================================

def layer_file(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set")
    path = pathlib.Path(root) / kit / LAYER_FILE
    if not path.is_file():
        raise PlotError(f"{path}: no layer properties file")
    return path


def layout_picture(gds, run, state, kit=KIT):
    """PNG bytes of a GDS drawn by KLayout in the kit's colours, with its footnote."""
    import klayout.db as db
    import klayout.lay as lay

    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: no GDS file")
    properties = layer_file(kit)
    try:
        layout = db.Layout()
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: not a readable GDS ({first_line(error)})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells, not 1")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: top cell {top.name} is empty")

    # KLayout draws; every hierarchy level, white ground, kit colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    margin = 0.02 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = round(LAYOUT_WIDTH * target.height() / target.width())
    pixels = view.get_pixels_with_options(LAYOUT_WIDTH, height, 0, 2, 0, target)
    drawing = pixels.to_png_data()

    # title and footnote round the drawing
    plt = pyplot()
    from matplotlib import image
    picture = image.imread(io.BytesIO(drawing), format="png")
    width_in = LAYOUT_WIDTH / LAYOUT_DPI
    height_in = height / LAYOUT_DPI + TITLE_IN + FOOTNOTE_IN
    figure = plt.figure(figsize=(width_in, height_in), dpi=LAYOUT_DPI)
    axis = figure.add_axes((0, FOOTNOTE_IN / height_in, 1, height / LAYOUT_DPI / height_in))
    axis.imshow(picture, interpolation="none")
    axis.set_axis_off()
    title = (f"{top.name} layout, {box.width():.1f} um by {box.height():.1f} um, "
             "in the kit's layer colours")
    figure.text(0.02, 1 - 0.5 * TITLE_IN / height_in, title, fontsize=10, va="center")
    note = footnote(run, state, gds)
    figure.text(0.02, 0.1 * FOOTNOTE_IN / height_in, note, fontsize=6, va="bottom",
                family="monospace")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=LAYOUT_DPI, metadata={
        "Title": title, "Software": GENERATOR, "Source": run, "Comment": f"commit {state}",
        "Description": note})
    plt.close(figure)
    return [(LAYOUT, buffer.getvalue())]


# ============================================================================
# Output
# ============================================================================

def write_all(pictures, doc):
    """Write every picture to a temporary file, then move them all in place."""
    doc = pathlib.Path(doc)
    if not doc.is_dir():
        raise PlotError(f"{doc}: no such folder")
    temporaries = []
    try:
        for name, data in pictures:
            handle, temporary = tempfile.mkstemp(dir=doc, prefix=f".{name}.")
            temporaries.append(temporary)
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
            os.chmod(temporary, 0o644)
    except OSError as error:
        for temporary in temporaries:
            pathlib.Path(temporary).unlink(missing_ok=True)
        raise PlotError(f"{doc}: {first_line(error)}") from None
    for temporary, (name, _) in zip(temporaries, pictures):
        os.replace(temporary, doc / name)
    return [doc / name for name, _ in pictures]


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gurnard_sizer.plots",
                                     description="Bode plots of the biquad, picture of the "
                                                 "ccccta layout")
    commands = parser.add_subparsers(dest="command", required=True)
    bode = commands.add_parser("bode", help="Bode plots from one signoff sim folder")
    bode.add_argument("folder", help="--out folder of signoff sim ... ac")
    bode.add_argument("--corners", required=True, help="corners, with commas between them")
    bode.add_argument("--run", required=True, help="the signoff sim command, for the footnote")
    bode.add_argument("--doc", default=str(ROOT / "doc"))
    layout = commands.add_parser("layout", help="picture of a GDS, drawn by KLayout")
    layout.add_argument("gds")
    layout.add_argument("--run", required=True, help="the command that made the GDS")
    layout.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    try:
        state = commit()
        if arguments.command == "bode":
            corners = [corner for corner in arguments.corners.split(",") if corner]
            pictures = bode_pictures(arguments.folder, corners, arguments.run, state,
                                     q_values())
        else:
            pictures = layout_picture(arguments.gds, arguments.run, state)
        written = write_all(pictures, arguments.doc)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path, (_, data) in zip(written, pictures):
        print(f"wrote {path} ({len(data)} bytes, commit {state})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
