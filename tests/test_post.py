# ============================================================================
# test_post.py
# Run protocol shared by the biquad post scripts
# ============================================================================

import pytest

import stand_in

# ============================================================================
# Exit codes through each script, under python3 as signoff runs it
# ============================================================================

SCRIPTS = ("thd", "noise", "biquad_swing")


@pytest.mark.parametrize("name", SCRIPTS)
def test_two_folders_are_refused(tmp_path, name):
    code, out, error = stand_in.run_post_arguments(name, [str(tmp_path), str(tmp_path)])
    assert code == 2
    assert out == ""
    assert f"usage: {name}.py [RUN_FOLDER]" in error


@pytest.mark.parametrize("name", SCRIPTS)
def test_no_folder_and_no_signoff_dir_fails(name):
    code, out, error = stand_in.run_post_arguments(name, [], environment={"SIGNOFF_DIR": ""})
    assert code == 1
    assert out == ""
    assert error.strip() == f"{name}.py: SIGNOFF_DIR is not set and no run folder is given"


@pytest.mark.parametrize("name", SCRIPTS)
def test_empty_folder_fails_on_one_line(tmp_path, name):
    code, out, error = stand_in.run_post(name, tmp_path)
    assert code == 1
    assert out == ""
    assert len(error.strip().splitlines()) == 1
    assert error.startswith(f"{name}.py: ")
    assert "no such file" in error


# ============================================================================
# Printing
# ============================================================================

def test_figure_lines_keep_order_and_six_digits():
    post = stand_in.load_post("post")
    assert post.figure_lines({"b": 1.23456789, "a": 2e-9}) == ["b = 1.23457", "a = 2e-09"]


# ============================================================================
# Shared readers: log, lines and numbers
# ============================================================================

class ReadError(RuntimeError):
    """Stands for a script's own error class."""


def test_read_log_takes_figure_lines(tmp_path):
    post = stand_in.load_post("post")
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nfo_hz = 5e6\n bp_peak = 0.97 at= 5e6\nQ_Q1 = 0.98\n")
    assert post.read_log(path, ReadError) == {"fo_hz": 5e6, "q_q1": 0.98}


@pytest.mark.parametrize("line", ["fo_hz = nan", "fo_hz = inf", "fo_hz = 5e6x", "fo_hz = -"],
                         ids=["nan", "inf", "suffix", "sign"])
def test_read_log_refuses_a_garbled_figure(tmp_path, line):
    post = stand_in.load_post("post")
    path = tmp_path / "run.log"
    path.write_text(f"trim_code = 8\n{line}\n")
    with pytest.raises(ReadError, match=r"run.log:2: garbled figure line"):
        post.read_log(path, ReadError)


def test_readers_refuse_a_missing_file(tmp_path):
    post = stand_in.load_post("post")
    with pytest.raises(ReadError, match="no such file"):
        post.read_log(tmp_path / "run.log", ReadError)
    with pytest.raises(ReadError, match="no such file"):
        post.read_lines(tmp_path / "thd_1.data", ReadError)


@pytest.mark.parametrize("text, value", [("1e-3", 1e-3), ("-2.5", -2.5), (".5", 0.5)])
def test_number_reads_finite_numbers(text, value):
    post = stand_in.load_post("post")
    assert post.number(text, "here", ReadError) == value


@pytest.mark.parametrize("text", ["1e400", "nan", "1,5", ""])
def test_number_refuses_others(text):
    post = stand_in.load_post("post")
    with pytest.raises(ReadError, match="here: not a finite number"):
        post.number(text, "here", ReadError)
