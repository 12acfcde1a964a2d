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
