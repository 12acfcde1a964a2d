# ============================================================================
# test_search.py
# Search file: faults, coordinates and writes into sizes copies
# ============================================================================

import math
import pathlib
import re
import shutil
import tomllib

import pytest

from gurnard_sizer import search
from sizes_text import in_table

FIXTURE = pathlib.Path(__file__).parent / "cases/search/search.toml"
SIZES   = FIXTURE.parent / "sizes"
CELLS   = ("biquad", "ccccta_in")


@pytest.fixture
def folder(tmp_path):
    """A search file and copies of fixed sizes files.

    The fixed files are sizes/ before the optimiser's first run: the real
    ones change with every run.
    """
    (tmp_path / "sizes").mkdir()
    for cell in CELLS:
        shutil.copy(SIZES / f"{cell}.toml", tmp_path / "sizes" / f"{cell}.toml")
    shutil.copy(FIXTURE, tmp_path / "search.toml")
    return tmp_path


def space_of(folder, change=None):
    path = folder / "search.toml"
    if change:
        path.write_text(change(path.read_text()))
    return search.read(path, folder / "sizes")


def replaced(old, new):
    """Replace the one occurrence of old in a search file's text."""
    def change(text):
        assert text.count(old) == 1, old
        return text.replace(old, new)
    return change


def sizes_of(folder, cell):
    return tomllib.loads((folder / "sizes" / f"{cell}.toml").read_text())


# ============================================================================
# Reading the fixture
# ============================================================================

def test_fixture_reads(folder):
    space = space_of(folder)
    assert (space.block, space.batch) == ("biquad", 8)
    assert space.supply == search.Supply(limit=0.70e-3, fo_code=20, q_code=1, corner="tt")
    assert space.objective == search.Objective(fo_code=10, q_code=1, corner="tt")
    assert space.names() == ["r2", "feedforward_side", "q4_factor", "gain_instances",
                             "sink_diode"]
    side = space.variables[1]
    assert (side.kind, side.unit, side.step) == ("real", "u", 0.1)
    assert [str(target) for target in side.targets] == [
        "ccccta_in:damper.feedforward_width", "ccccta_in:damper.feedforward_length"]
    q4 = space.variables[2].targets[0]
    assert (q4.cell, q4.table, q4.key, q4.element) == ("biquad", ("codes",), "q_factors", 3)
    assert space.constraints[1] == search.Constraint(name="supply", figure="idd", min=None,
                                                     max=0.7e-3)


def test_length_without_step_takes_the_grid(folder):
    space = space_of(folder, replaced("step    = 0.1\n", ""))
    assert space.variables[1].step == search.GRID_UM


# ============================================================================
# Faults: each names the file and the key
# ============================================================================

def test_missing_file_fails(folder):
    with pytest.raises(search.SearchError, match=r"nowhere\.toml: No such file"):
        search.read(folder / "nowhere.toml", folder / "sizes")


FAULTS = [
    (replaced("batch       = 8 ", "batch       = [8 "),
     "search.toml: garbled TOML"),
    (replaced("limit       = 0.70e-3         # A\n", ""),
     "search.toml: [supply] limit is missing"),
    (replaced('[objective]\nfo_code     = 10\nq_code      = 1\ncorner      = "tt"\n', ""),
     "search.toml: [objective] is missing"),
    (replaced("corner      = \"tt\"\n\n[objective]", "corner      = \"tt\"\ncurrent = 1\n\n[objective]"),
     "search.toml: [supply] 'current' is not a key; keys: limit, fo_code, q_code, corner"),
    (lambda text: text + "\n[extra]\nkey = 1\n",
     "search.toml: 'extra' is not a table of a search file"),
    (replaced("step    = 0.01\n", "stride  = 0.01\n"),
     "search.toml: [[variable]] 1 (r2): 'stride' is not a key"),
    (replaced("max    = 1.2\n", "maximum = 1.2\n"),
     "search.toml: [[constraint]] 1 (q_1): 'maximum' is not a key"),
    (replaced('kind    = "real"\nlow     = 2.0', 'kind    = "float"\nlow     = 2.0'),
     "search.toml: [[variable]] 1 (r2): kind 'float' is not real, integer or choice"),
    (replaced('kind    = "integer"\n', ""),
     "search.toml: [[variable]] 5 (sink_diode): kind is missing"),
    (replaced("high    = 4\n", "high    = 4\nstep    = 1\n"),
     "search.toml: [[variable]] 5 (sink_diode): 'step' is not a key of a integer variable"),
    (replaced("choices = [8, 12, 16]", "choices = []"),
     "search.toml: [[variable]] 4 (gain_instances): choices [] is not a list of values"),
    (replaced("choices = [8, 12, 16]", "choices = [8, 12.0, 16]"),
     "search.toml: [[variable]] 4 (gain_instances): choices [8, 12.0, 16] mix types"),
    (replaced("choices = [8, 12, 16]", "choices = [8, 16, 16]"),
     "search.toml: [[variable]] 4 (gain_instances): choices [8, 16, 16] repeat a value"),
    (replaced("step    = 0.01\n", "step    = 0.0\n"),
     "search.toml: [[variable]] 1 (r2): step 0.0 is not a number above zero"),
    (replaced("step    = 0.01\n", "step    = -0.01\n"),
     "search.toml: [[variable]] 1 (r2): step -0.01 is not a number above zero"),
    (replaced("low     = 2.0", "low     = 9.0"),
     "search.toml: [[variable]] 1 (r2): low 9.0 is not under high 8.0"),
    (replaced("high    = 8.0", "high    = 8.005"),
     "search.toml: [[variable]] 1 (r2): high 8.005 is not on the step 0.01 from low 2.0"),
    (replaced("low     = 15.0", "low     = 15.001"),
     "search.toml: [[variable]] 2 (feedforward_side): low 15.001 um is not on the 0.005 um grid"),
    (replaced('unit    = "u"', 'unit    = "m"'),
     "search.toml: [[variable]] 2 (feedforward_side): unit 'm' is not u"),
    (replaced("low     = 1\n", "low     = 1.5\n"),
     "search.toml: [[variable]] 5 (sink_diode): low 1.5 is not a whole number"),
    (replaced('"biquad:codes.r2"', '"biquad.codes.r2"'),
     "search.toml: [[variable]] 1 (r2): target 'biquad.codes.r2' is not CELL:TABLE.KEY"),
    (replaced('"biquad:codes.r2"', '"biquad:r2"'),
     "search.toml: [[variable]] 1 (r2): target 'biquad:r2' is not CELL:TABLE.KEY"),
    (replaced('"biquad:codes.r2"', '"nocell:codes.r2"'),
     "search.toml: [[variable]] 1 (r2): target 'nocell:codes.r2': "),
    (replaced('"biquad:codes.r2"', '"biquad:codes.r3"'),
     "search.toml: [[variable]] 1 (r2): target 'biquad:codes.r3': "),
    (replaced('"biquad:codes.r2"', '"biquad:coding.r2"'),
     "search.toml: [[variable]] 1 (r2): target 'biquad:coding.r2': "),
    (replaced("q_factors[3]", "q_factors[4]"),
     "search.toml: [[variable]] 3 (q4_factor): target 'biquad:codes.q_factors[4]': "),
    (replaced('"biquad:codes.r2"', '"biquad:capacitor.width"'),
     "search.toml: [[variable]] 1 (r2): target 'biquad:capacitor.width' holds '18.2u', "
     "not a number"),
    (replaced('targets = ["ccccta_in:damper.feedforward_width", "ccccta_in:damper.feedforward_length"]',
              'targets = ["ccccta_in:ratios.sink_diode"]'),
     "search.toml: [[variable]] 2 (feedforward_side): target 'ccccta_in:ratios.sink_diode' "
     "holds 2, not a length"),
    (replaced("choices = [8, 12, 16]", "choices = [8, 12]"),
     "search.toml: [[variable]] 4 (gain_instances): target 'ccccta_in:npn.instances.follower' "
     "holds 16, not one of [8, 12]"),
    (replaced('name    = "q4_factor"', 'name    = "r2"'),
     "search.toml: [[variable]] 3 (r2): a second variable of this name"),
    (replaced('"ccccta_in:damper.feedforward_length"', '"ccccta_in:damper.feedforward_width"'),
     "search.toml: [[variable]] 2 (feedforward_side): target "
     "'ccccta_in:damper.feedforward_width' is a target of feedforward_side too"),
    (lambda text: text + '\n[[variable]]\nname = "r2_again"\nkind = "real"\nlow = 2.0\n'
                         'high = 8.0\ntargets = ["biquad:codes.r2"]\n',
     "search.toml: [[variable]] 6 (r2_again): target 'biquad:codes.r2' is a target of r2 too"),
    (replaced('figure = "q_q1"\nmin    = 0.8\nmax    = 1.2\n', 'figure = "q_q1"\n'),
     "search.toml: [[constraint]] 1 (q_1): neither min nor max"),
    (replaced("min    = 0.8", "min    = 1.5"),
     "search.toml: [[constraint]] 1 (q_1): min 1.5 is not under max 1.2"),
    (replaced('name   = "supply"', 'name   = "q_1"'),
     "search.toml: [[constraint]] 2 (q_1): a second constraint of this name"),
    (replaced('block       = "biquad"', 'block       = "nothing"'),
     "search.toml: [search] block 'nothing': "),
    (replaced("batch       = 8 ", "batch       = 0 "),
     "search.toml: [search] batch 0 is not a whole number of at least 1"),
]


@pytest.mark.parametrize("change, message", FAULTS)
def test_fault_names_its_key(folder, change, message):
    with pytest.raises(search.SearchError) as caught:
        space_of(folder, change)
    assert message in str(caught.value)
    assert str(folder / "search.toml") in str(caught.value)


@pytest.mark.parametrize("low, high", [("5.0", "8.0"), ("2.0", "3.5")])
def test_current_value_out_of_bounds_fails(folder, low, high):
    # r2 of sizes/biquad.toml lies in [2, 8] but not in either range here
    current = sizes_of(folder, "biquad")["codes"]["r2"]
    assert 2.0 <= current <= 8.0 and not float(low) <= current <= float(high)
    change = replaced("low     = 2.0\nhigh    = 8.0", f"low     = {low}\nhigh    = {high}")
    with pytest.raises(search.SearchError) as caught:
        space_of(folder, change)
    assert (f"search.toml: [[variable]] 1 (r2): target 'biquad:codes.r2' holds {current!r}, "
            f"out of the bounds [{low}, {high}]") in str(caught.value)


@pytest.mark.parametrize("cell, message", [
    ("nocell", "nocell.toml: No such file"),
    ("biquad", "has no key r3"),
])
def test_target_fault_names_the_sizes_file(folder, cell, message):
    with pytest.raises(search.SearchError, match=message):
        space_of(folder, replaced('"biquad:codes.r2"', f'"{cell}:codes.r3"'))


# ============================================================================
# Coordinates of the backends
# ============================================================================

def test_bounds_map_a_choice_to_its_index_range(folder):
    assert space_of(folder).bounds() == [(2.0, 8.0), (15.0, 28.0), (0.75, 0.9), (0.0, 2.0),
                                         (1.0, 4.0)]


@pytest.mark.parametrize("vector, values", [
    ([4.2500001, 22.349, 0.8234, 1.6, 2.6],
     {"r2": 4.25, "feedforward_side": 22.3, "q4_factor": 0.823, "gain_instances": 16,
      "sink_diode": 3}),
    ([100.0, -100.0, 0.5, -3.0, 9.0],
     {"r2": 8.0, "feedforward_side": 15.0, "q4_factor": 0.75, "gain_instances": 8,
      "sink_diode": 4}),
    ([2.004, 27.96, 0.8996, 0.4, 1.49],
     {"r2": 2.0, "feedforward_side": 28.0, "q4_factor": 0.9, "gain_instances": 8,
      "sink_diode": 1}),
])
def test_decode_rounds_and_clips(folder, vector, values):
    space = space_of(folder)
    decoded = space.decode(vector)
    assert decoded == values
    assert [type(value) for value in decoded.values()] == [float, float, float, int, int]
    # encode is its inverse on decoded values
    assert space.decode(space.encode(decoded)) == decoded
    assert space.encode(decoded)[3] == [8, 12, 16].index(values["gain_instances"])


def test_decode_of_a_wrong_length_fails(folder):
    with pytest.raises(search.SearchError, match="a vector of 2 values for 5 variables"):
        space_of(folder).decode([1.0, 2.0])


def test_decoded_steps_are_short(folder):
    space = space_of(folder)
    for number in numbers(200, 2.0, 8.0):
        value = space.variables[0].snap(number)
        assert float(f"{value:.2f}") == value
        assert len(repr(value).split(".")[1]) <= 2


def numbers(count, low, high):
    """Evenly spaced floats of a range, off any short grid."""
    return [low + (high - low) * (index + 0.37) / count for index in range(count)]


# ============================================================================
# Constraints
# ============================================================================

@pytest.mark.parametrize("index, value, violation", [
    (0, 0.7, (0.8 - 0.7) / 0.8),
    (0, 1.3, (1.3 - 1.2) / 1.2),
    (0, 1.0, 0.0),
    (0, 0.8, 0.0),
    (1, 0.77e-3, (0.77e-3 - 0.7e-3) / 0.7e-3),
    (1, -5.0, 0.0),
    (0, math.nan, math.inf),
])
def test_constraint_violation(folder, index, value, violation):
    assert space_of(folder).constraints[index].violation(value) == pytest.approx(violation)


# ============================================================================
# Current values
# ============================================================================

def test_current_values_from_the_sizes(folder):
    biquad, cell = sizes_of(folder, "biquad"), sizes_of(folder, "ccccta_in")
    side = cell["damper"]["feedforward_width"]
    assert side.endswith("u")
    assert search.current(space_of(folder), folder / "sizes") == {
        "r2":               biquad["codes"]["r2"],
        "feedforward_side": float(side[:-1]),
        "q4_factor":        biquad["codes"]["q_factors"][3],
        "gain_instances":   cell["npn"]["instances"]["follower"],
        "sink_diode":       cell["ratios"]["sink_diode"],
    }


def test_current_targets_that_disagree_fail(folder):
    path = folder / "sizes/ccccta_in.toml"
    path.write_text(in_table("damper", "feedforward_length",
                             'feedforward_length        = "20u"')(path.read_text()))
    space = space_of(folder)
    with pytest.raises(search.SearchError, match=r"\(feedforward_side\): target "
                       r"'ccccta_in:damper.feedforward_length' holds 20.0, not the"):
        search.current(space, folder / "sizes")


# ============================================================================
# Writing into the sizes copies
# ============================================================================

NEW = {"r2": 5.25, "feedforward_side": 22.3, "q4_factor": 0.823, "gain_instances": 12,
       "sink_diode": 3}


def texts(folder):
    return {cell: (folder / "sizes" / f"{cell}.toml").read_text() for cell in CELLS}


def test_write_changes_only_the_targeted_values(folder):
    space = space_of(folder)
    before = texts(folder)
    assert search.current(space, folder / "sizes") != NEW
    search.write(space, NEW, folder / "sizes")
    after = texts(folder)

    # the same lines, but for those of the targeted keys
    keys = {"biquad": {"r2", "q_factors"},
            "ccccta_in": {"feedforward_width", "feedforward_length", "follower", "gain",
                          "sink_diode"}}
    for cell in CELLS:
        old, new = before[cell].splitlines(), after[cell].splitlines()
        assert len(old) == len(new)
        changed = [(line, other) for line, other in zip(old, new) if line != other]
        removed, added = set(old) - set(new), set(new) - set(old)
        assert removed == {line for line, _ in changed}
        assert added == {other for _, other in changed}
        assert {line.split("=")[0].strip() for line, _ in changed} <= keys[cell]
        for line, other in changed:
            # key, its column and a trailing comment's column stay
            assert line.split("=")[0] == other.split("=")[0]
            if "#" in line:
                assert line[line.index("#"):] == other[other.index("#"):]
                assert line.index("#") == other.index("#")

    # the new values, read by tomllib
    biquad, cell = sizes_of(folder, "biquad"), sizes_of(folder, "ccccta_in")
    assert biquad["codes"]["r2"] == 5.25
    assert biquad["codes"]["q_factors"][3] == 0.823
    assert cell["damper"]["feedforward_width"] == "22.3u"
    assert cell["damper"]["feedforward_length"] == "22.3u"
    assert cell["npn"]["instances"] == {"follower": 12, "gain": 12}
    assert cell["ratios"]["sink_diode"] == 3
    assert search.current(space, folder / "sizes") == NEW
    assert re.search(r"(?m)^r2 +=  ?5\.25 +# IS2/IB2$", after["biquad"])
    assert re.search(r"(?m)^q_factors += \[[^\]]*, 0\.823\]$", after["biquad"])


def test_write_of_the_current_values_changes_nothing(folder):
    space = space_of(folder)
    before = texts(folder)
    search.write(space, search.current(space, folder / "sizes"), folder / "sizes")
    assert texts(folder) == before


def test_write_of_a_decoded_vector_is_short(folder):
    space = space_of(folder)
    values = space.decode([4.2500001, 22.349, 0.8234, 1.6, 2.6])
    search.write(space, values, folder / "sizes")
    text = texts(folder)["biquad"]
    assert re.search(r"(?m)^r2 += 4\.25 +#", text)
    assert "0.823]" in text


@pytest.mark.parametrize("name, value, message", [
    ("r2", 9.0, "variable r2: 9.0 is out of its bounds [2.0, 8.0]"),
    ("r2", 1.99, "variable r2: 1.99 is out of its bounds [2.0, 8.0]"),
    ("r2", 4.255, "variable r2: 4.255 is not on its step 0.01 from 2.0"),
    ("feedforward_side", 28.5, "variable feedforward_side: 28.5 is out of its bounds"),
    ("gain_instances", 10, "variable gain_instances: 10 is not one of [8, 12, 16]"),
    ("sink_diode", 5, "variable sink_diode: 5 is out of its bounds [1, 4]"),
    ("sink_diode", 2.5, "variable sink_diode: 2.5 is not a whole number"),
])
def test_write_refuses_a_value_out_of_bounds(folder, name, value, message):
    space = space_of(folder)
    before = texts(folder)
    with pytest.raises(search.SearchError) as caught:
        search.write(space, dict(NEW, **{name: value}), folder / "sizes")
    assert message in str(caught.value)
    assert texts(folder) == before


def test_write_needs_every_variable(folder):
    values = dict(NEW)
    del values["r2"]
    with pytest.raises(search.SearchError, match="values lack r2"):
        search.write(space_of(folder), values, folder / "sizes")


def test_write_of_a_multi_line_value_fails(folder):
    path = folder / "sizes/biquad.toml"
    path.write_text(path.read_text().replace("q_factors    = [1.0, 1.0, 1.0, ",
                                             "q_factors    = [1.0, 1.0,\n    1.0, "))
    space = space_of(folder)
    before = texts(folder)
    with pytest.raises(search.SearchError, match="biquad.toml: line .*: a list over several "
                       "lines"):
        search.write(space, NEW, folder / "sizes")
    assert texts(folder) == before
