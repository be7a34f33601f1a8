import shutil

import numpy as np
import pytest
from scipy.special import sici

from conftest import run_post, sweep_columns, write_table


def copy_case(cases, name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(cases / name, folder)
    return folder


# END TO END ON THE CASES

def test_sweep_post(cases, tmp_path):
    plot = tmp_path / "codes.png"
    result = run_post("sweep", cases / "sweep", "--edges", "--plot", str(plot))
    assert result.returncode == 0, result.stderr
    expected = {"cpu_s": 41.25, "devices": 8, "code_errors": 0,
                "bin1_ps": 50, "bin2_ps": 60, "bin3_ps": 45, "bin4_ps": 55,
                "edge1_ps": 102.5, "edge5_ps": 312.5, "therm_delay_ps": 265}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-3), name
    assert "power_mw" not in result.figures
    assert plot.stat().st_size > 0


def test_cell_post(cases):
    result = run_post("cell", cases / "cell", "--codes", str(cases / "cell" / "codes.inc"))
    assert result.returncode == 0, result.stderr
    assert result.figures == pytest.approx({
        "cpu_s": 95.75, "devices": 8, "span_ps": 403.8, "max_step_ps": 4.2,
        "max_step_window_ps": 8.0, "supply_ps_per_mv": 0.35, "code5_margin_ps": 85.2,
        "fall_shift_ps": 12.1, "settle_ps": 0.12, "creep_max_ps": 3.5}, abs=1e-3)


def test_jitter_post(cases):
    result = run_post("jitter", cases / "jitter")
    assert result.returncode == 0, result.stderr

    buffer = 5e-8 * np.sqrt(1e10 - 1e3) / 3e10
    a = np.pi * 275e-12

    def primitive(f):
        return (-np.sin(a * f) ** 2 / f + a * sici(2 * a * f)[0]) / np.pi ** 2

    ramp = np.sqrt(6.25e-24 * (primitive(1e10) - primitive(1e3))) / 80e-6
    output = np.sqrt(1.6e-13 * 1e6 * np.log(1e7)) / 2.4e10
    expected = {"jitter_buffer_ps": buffer, "jitter_cell_ps": ramp, "jitter_output_ps": output,
                "jitter_ps": np.sqrt(buffer ** 2 + ramp ** 2 + output ** 2)}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value * 1e12, rel=2e-3), name


def test_post_takes_vdd_from_the_deck(cases):
    result = run_post("sweep", cases / "sweep", vdd=None)
    assert result.returncode == 0, result.stderr
    assert result.figures["bin2_ps"] == pytest.approx(60, abs=1e-3)


# FAILURES

@pytest.mark.parametrize("name, missing", [
    ("sweep", "sweep.txt"),
    ("cell", "cell.txt"),
    ("jitter", "stages.txt"),
    ("jitter", "noise_cell.txt"),
    ("sweep", "run.log"),
    ("sweep", "cells.spice"),
])
def test_missing_input_fails(cases, tmp_path, name, missing):
    folder = copy_case(cases, name, tmp_path)
    (folder / missing).unlink(missing_ok=True)
    arguments = ["--codes", str(folder / "codes.inc")] if name == "cell" else []
    result = run_post(name, folder, *arguments)
    assert result.returncode != 0
    assert result.stderr.strip()


def test_garbled_sweep_fails(cases, tmp_path):
    folder = copy_case(cases, "sweep", tmp_path)
    lines = (folder / "sweep.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "failed")
    (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
    result = run_post("sweep", folder)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert "bin1_ps" not in result.figures


def test_non_uniform_hit_step_fails(cases, tmp_path):
    folder = copy_case(cases, "sweep", tmp_path)
    offsets = np.delete(np.arange(0, 401, 5), 30)
    write_table(folder / "sweep.txt",
                sweep_columns([102.5, 152.5, 212.5, 257.5, 312.5], offsets, [240] * 5))
    result = run_post("sweep", folder)
    assert result.returncode != 0
    assert "not uniform" in result.stderr
    assert not any(name.startswith("bin") for name in result.figures)
    assert result.figures["code_errors"] == 0


def test_missing_code_fails(cases, tmp_path):
    folder = copy_case(cases, "cell", tmp_path)
    rows = (folder / "cell.txt").read_text().splitlines()
    kept = [row for row in rows if not row.startswith("200 1.2 ")]
    (folder / "cell.txt").write_text("\n".join(kept) + "\n")
    result = run_post("cell", folder, "--codes", str(folder / "codes.inc"))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "span_ps" not in result.figures


def test_missing_code5_fails_its_figure_only(cases, tmp_path):
    folder = copy_case(cases, "cell", tmp_path)
    (folder / "codes.inc").write_text(".param code4 = 181\n")
    result = run_post("cell", folder, "--codes", str(folder / "codes.inc"))
    assert result.returncode != 0
    assert "code5" in result.stderr
    assert "code5_margin_ps" not in result.figures
    assert result.figures["span_ps"] == pytest.approx(403.8)


def test_unset_run_folder_fails():
    result = run_post("jitter", "")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
