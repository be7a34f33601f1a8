import shutil

import pytest

from conftest import run_post


def copy_case(cases, tmp_path):
    folder = tmp_path / "slice"
    shutil.copytree(cases / "slice", folder)
    return folder


def test_slice_post(cases):
    result = run_post("slice", cases / "slice")
    assert result.returncode == 0, result.stderr
    expected = {"delay0_ps": 760.25, "delay255_ps": 242.75, "span_ps": 517.5,
                "settle_ps": 0.19, "carry_step_ps": 7.5}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-6), name


def test_a_carry_that_goes_backwards_counts_by_its_size(cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "carry.txt").write_text("code delay_ps\n127 322.5\n128 331.0\n191 281.0\n192 280.0\n")
    result = run_post("slice", folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["carry_step_ps"] == pytest.approx(8.5)


@pytest.mark.parametrize("text, message", [
    ("code delay_ps\n127 330.0\n128 failed\n", "no delay"),
    ("code delay_ps\n127 330.0\n", "no carry"),
    ("code delay_ps\n127 330.0\n128 322.5\n200 300.0\n", "no neighbour"),
    ("code delay_ps\n127 330.0 1\n128 322.5\n", "unreadable"),
])
def test_garbled_carries_fail(cases, tmp_path, text, message):
    folder = copy_case(cases, tmp_path)
    (folder / "carry.txt").write_text(text)
    result = run_post("slice", folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert "carry_step_ps" not in result.figures
    assert result.figures["span_ps"] == pytest.approx(517.5)


def test_missing_code_255_fails(cases, tmp_path):
    folder = copy_case(cases, tmp_path)
    (folder / "slice.txt").write_text("code delay_ps previous_ps iin_v\n0 760.25 760.06 0.42\n")
    result = run_post("slice", folder)
    assert result.returncode != 0
    assert "255" in result.stderr
    assert "span_ps" not in result.figures
