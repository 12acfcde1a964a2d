# ============================================================================
# test_plots.py
# Bode and layout pictures: inputs, hand value, output
# ============================================================================

import math
import shutil
import subprocess

import numpy
import pytest

from gurnard_sizer import plots

VECTORS   = [vector for _, vector in plots.RESPONSES]
CORNERS   = "tt,slow_hot"
RUN       = "signoff sim stand-in run"
CORNER_HZ = 158489.3192461         # 10^5.2, a point of the 50 a decade sweep

# First-order RC: LP and BR read V(a), HP, BP and AP the current in R1.
RC_DECK = """\
plots stand-in: first-order RC, five output currents
VIN  in   0    dc 0 ac 1
R1   in   a    1k
C1   a    0    {capacitance!r}
GLP  0    olp  a   0  1
VLP  olp  0    0
GBP  0    obp  in  a  1
VBP  obp  0    0
GBR  0    obr  a   0  1
VBR  obr  0    0
GHP  0    ohp  in  a  1
VHP  ohp  0    0
GAP  0    oap  in  a  1
VAP  oap  0    0
.control
ac dec 50 100k 100meg
write {name} {vectors}
.endc
.end
"""


# ============================================================================
# Stand-in records
# ============================================================================

def write_record(folder, name="bode_q0.raw", vectors=VECTORS):
    """Run the RC deck in folder; return the raw file it writes."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rc.sp"
    capacitance = 1 / (2 * math.pi * 1e3 * CORNER_HZ)
    deck.write_text(RC_DECK.format(capacitance=capacitance, name=name, vectors=" ".join(vectors)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    path = folder / name
    assert path.is_file(), done.stdout
    return path


@pytest.fixture(scope="module")
def record_file(tmp_path_factory):
    return write_record(tmp_path_factory.mktemp("rc"))


@pytest.fixture
def run_folder(tmp_path, record_file):
    """A signoff sim folder: every Q code at tt, the Q = 1 code at slow_hot."""
    folder = tmp_path / "run"
    for corner, codes in (("tt", range(len(plots.q_values()))), ("slow_hot", [1])):
        place = folder / "spec" / "ac" / corner
        place.mkdir(parents=True)
        for code in codes:
            shutil.copy(record_file, place / f"bode_q{code}.raw")
    return folder


@pytest.fixture
def doc(tmp_path):
    """A doc folder holding earlier pictures."""
    folder = tmp_path / "doc"
    folder.mkdir()
    for name in (plots.BODE_Q, plots.BODE_CORNERS, plots.LAYOUT):
        (folder / name).write_text("earlier picture")
    return folder


def contents(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def bode(folder, doc, corners=CORNERS):
    return plots.main(["bode", str(folder), "--corners", corners, "--run", RUN,
                       "--doc", str(doc)])


def refused(capsys, doc, before, *words):
    """One line of reason on stderr, and the doc folder as it was."""
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("plots: "), error
    for word in words:
        assert word in error
    assert contents(doc) == before


# ============================================================================
# Hand value: first-order RC at its corner
# ============================================================================

def test_rc_corner_magnitude_and_phase(record_file):
    record = plots.read_record(record_file)
    index = int(numpy.argmin(numpy.abs(record.frequency - CORNER_HZ)))
    assert record.frequency[index] == pytest.approx(CORNER_HZ, rel=1e-6)

    # as plotted: first line of the LP and HP columns
    figure = plots.bode_figure([("rc", "C0", record)], "rc", "note")
    columns = len(plots.RESPONSES)
    lp, hp = 0, [label for label, _ in plots.RESPONSES].index("HP")
    magnitude_lp = figure.axes[lp].lines[0].get_ydata()
    phase_lp = figure.axes[columns + lp].lines[0].get_ydata()
    magnitude_hp = figure.axes[hp].lines[0].get_ydata()
    phase_hp = figure.axes[columns + hp].lines[0].get_ydata()
    plots.pyplot().close(figure)
    assert magnitude_lp[index] == pytest.approx(-3.01, abs=0.05)
    assert phase_lp[index] == pytest.approx(-45, abs=0.5)
    assert magnitude_hp[index] == pytest.approx(-3.01, abs=0.05)
    assert phase_hp[index] == pytest.approx(45, abs=0.5)


def test_phase_unwrapped_through_minus_180():
    angles = numpy.radians([-170, -179, 179, 170])
    assert plots.phase_deg(numpy.exp(1j * angles)) == pytest.approx([-170, -179, -181, -190])


# ============================================================================
# Bode plots
# ============================================================================

def test_good_run_draws_both_pictures(run_folder, doc, capsys):
    assert bode(run_folder, doc) == 0
    state = plots.commit()
    first = contents(doc)
    for name in (plots.BODE_Q, plots.BODE_CORNERS):
        text = first[name].decode()
        assert text.startswith("<?xml")
        assert text.count(RUN) >= 2             # footnote and metadata
        assert text.count(f"commit {state}") >= 2
        assert "make plots" in text and "python -m gurnard_sizer.plots" in text
        assert "<dc:date>" not in text
    assert first[plots.LAYOUT] == b"earlier picture"

    # a second run writes the same bytes
    assert bode(run_folder, doc) == 0
    assert contents(doc) == first


def test_missing_raw_file_fails(run_folder, doc, capsys):
    (run_folder / "spec/ac/slow_hot/bode_q1.raw").unlink()
    before = contents(doc)
    assert bode(run_folder, doc) == 1
    refused(capsys, doc, before, "bode_q1.raw", "no raw file")


@pytest.mark.parametrize("keep, reason", [(0.5, "not a readable raw file"),
                                           (0.02, "no vectors")])
def test_truncated_raw_file_fails(run_folder, doc, capsys, keep, reason):
    path = run_folder / "spec/ac/tt/bode_q2.raw"
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    before = contents(doc)
    assert bode(run_folder, doc) == 1
    refused(capsys, doc, before, "bode_q2.raw", reason)


@pytest.mark.parametrize("data", [b"", b"Title: garbled\nnot a raw file\n"])
def test_empty_or_garbled_raw_file_fails(run_folder, doc, capsys, data):
    (run_folder / "spec/ac/tt/bode_q0.raw").write_bytes(data)
    before = contents(doc)
    assert bode(run_folder, doc) == 1
    refused(capsys, doc, before, "bode_q0.raw")


def test_raw_file_without_a_vector_fails(run_folder, doc, capsys, tmp_path):
    lacking = write_record(tmp_path / "lacking", "bode_q1.raw", VECTORS[:-1])
    shutil.copy(lacking, run_folder / "spec/ac/slow_hot/bode_q1.raw")
    before = contents(doc)
    assert bode(run_folder, doc) == 1
    refused(capsys, doc, before, "no vector i(vap)")


def test_missing_corner_folder_fails(run_folder, doc, capsys):
    before = contents(doc)
    assert bode(run_folder, doc, CORNERS + ",fast_hot_high") == 1
    refused(capsys, doc, before, "fast_hot_high", "no corner folder")


def test_run_without_tt_fails(run_folder, doc, capsys):
    before = contents(doc)
    assert bode(run_folder, doc, "slow_hot") == 1
    refused(capsys, doc, before, "corner tt")


# ============================================================================
# Layout picture
# ============================================================================

def write_gds(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stand_in")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 20000))      # Metal1
    top.shapes(layout.layer(10, 0)).insert(db.Box(2000, 2000, 8000, 6000))  # Metal2
    layout.write(str(path))
    return path


def layout(gds, doc):
    return plots.main(["layout", str(gds), "--run", "make layouts", "--doc", str(doc)])


def test_layout_picture_names_its_provenance(tmp_path, doc, capsys):
    from PIL import Image

    gds = write_gds(tmp_path / "stand_in.gds")
    assert layout(gds, doc) == 0
    with Image.open(doc / plots.LAYOUT) as picture:
        assert picture.format == "PNG"
        text = picture.text
    assert "make plots" in text["Software"]
    assert text["Source"] == "make layouts"
    assert text["Comment"] == f"commit {plots.commit()}"
    assert "10.0 um by 20.0 um" in text["Title"]
    assert (doc / plots.BODE_Q).read_bytes() == b"earlier picture"


@pytest.mark.parametrize("data", [None, b"not a GDS file"])
def test_missing_or_garbled_gds_fails(tmp_path, doc, capsys, data):
    gds = tmp_path / "broken.gds"
    if data is not None:
        gds.write_bytes(data)
    before = contents(doc)
    assert layout(gds, doc) == 1
    refused(capsys, doc, before, "broken.gds")
