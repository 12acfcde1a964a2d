# ============================================================================
# test_limits.py
# Reader of the locked specification limits
# ============================================================================

import tomllib

import pytest

import limits

BLOCKS = ("biquad", "ccccta")
PAST   = 0.01                   # step past a limit, relative


def row_names(block):
    """Names of the [[spec]] rows of a block's locked limits file."""
    return [spec["name"] for spec in tomllib.loads(limits.limits_path(block).read_text())["spec"]]


ROWS = [(block, name) for block in BLOCKS for name in row_names(block)]


def step(bound):
    """A relative step of one bound, absolute near zero."""
    return PAST * abs(bound) or PAST


# ============================================================================
# Each bound of each row, just past and just inside
# ============================================================================

@pytest.mark.parametrize("block, row", ROWS, ids=[f"{block}.{row}" for block, row in ROWS])
def test_just_past_and_just_inside_each_bound(block, row):
    low, high = limits.limit(block, row)
    if low is not None:
        assert not limits.meets(block, row, low - step(low))
        assert limits.meets(block, row, low + step(low))
        assert limits.meets(block, row, low)
    if high is not None:
        assert not limits.meets(block, row, high + step(high))
        assert limits.meets(block, row, high - step(high))
        assert limits.meets(block, row, high)


def test_absent_bound_is_none():
    assert limits.limit("biquad", "fo_low")[0] is None
    assert limits.limit("biquad", "fo_high")[1] is None


# ============================================================================
# A tightened limit moves the verdict
# ============================================================================

@pytest.mark.parametrize("bound", ["min", "max"])
def test_tightened_copy_moves_the_verdict(tmp_path, bound):
    # q_4 just inside the locked bound, just past the same bound tightened in a copy
    low, high = limits.limit("biquad", "q_4")
    if bound == "min":
        inside, tightened = low * (1 + PAST), low * (1 + 2 * PAST)
    else:
        inside, tightened = high * (1 - PAST), high * (1 - 2 * PAST)
    path = limits.copy_with(tmp_path, "biquad", "q_4", bound, tightened)
    assert limits.limit("biquad", "q_4", path) == ((tightened, high) if bound == "min" else (low, tightened))
    assert limits.meets("biquad", "q_4", inside)
    assert not limits.meets("biquad", "q_4", inside, path)
    # the row of the same figure beside it keeps its bounds
    assert limits.limit("biquad", "q_4_mismatch", path) == limits.limit("biquad", "q_4_mismatch")


# ============================================================================
# Missing or garbled input raises
# ============================================================================

def test_missing_file_raises(tmp_path):
    with pytest.raises(limits.LimitsError, match="absent.limits.toml"):
        limits.limit("biquad", "q_1", tmp_path / "absent.limits.toml")
    with pytest.raises(limits.LimitsError, match="absent.limits.toml"):
        limits.limit("absent", "q_1")


def test_missing_row_raises():
    with pytest.raises(limits.LimitsError, match="0 .* rows named nowhere"):
        limits.limit("biquad", "nowhere")
    with pytest.raises(limits.LimitsError, match="nowhere"):
        limits.meets("biquad", "nowhere", 1.0)


def garble(tmp_path, change):
    path = tmp_path / "biquad.limits.toml"
    path.write_text(change(limits.limits_path("biquad").read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[[spec]]", "[[spec]", 1),           "biquad.limits.toml"),
    (lambda text: text[:text.index('name   = "q_1"') + 10],         "biquad.limits.toml"),
    (lambda text: text.replace("[[spec]]", "[[row]]"),              "no \\[\\[spec\\]\\] tables"),
    (lambda text: text.replace('max    = 1.2\n', 'max    = "1.2"\n'), "is not a number"),
    (lambda text: text.replace('max    = 1.2\n', 'max    = nan\n'), "is not a number"),
    (lambda text: text.replace('max    = 1.2\n', 'max    = true\n'), "is not a number"),
    (lambda text: text.replace('max    = 1.2\n', 'max    = 0.7\n'), "min above max"),
    (lambda text: text.replace('min    = 0.8\nmax    = 1.2\n', ''), "neither min nor max"),
    (lambda text: text.replace('"q_4"', '"q_1"'),                   "2 .* rows named q_1"),
], ids=["broken_table", "truncated", "no_spec", "string_bound", "nan_bound", "bool_bound",
        "min_above_max", "no_bound", "row_twice"])
def test_garbled_file_raises(tmp_path, change, message):
    path = garble(tmp_path, change)
    assert path.read_text() != limits.limits_path("biquad").read_text()
    with pytest.raises(limits.LimitsError, match=message):
        limits.limit("biquad", "q_1", path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", None, True])
def test_value_not_a_number_raises(value):
    with pytest.raises(limits.LimitsError, match="not a finite number"):
        limits.meets("biquad", "q_1", value)


@pytest.mark.parametrize("row, bound", [("nowhere", "max"), ("fo_low", "min"), ("q_1", "typ")])
def test_copy_of_an_absent_bound_raises(tmp_path, row, bound):
    with pytest.raises(limits.LimitsError):
        limits.copy_with(tmp_path, "biquad", row, bound, 1.0)
