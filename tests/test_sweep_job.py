import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, parse_figures


def run_job(*arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sweep_job.py"), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    result.figures = parse_figures(result.stdout)
    return result


# MAIN JOB ON A COMMITTED RECORD

def test_job_prints_edges_and_writes_the_plot(cases, tmp_path):
    plot = tmp_path / "codes.png"
    result = run_job("--from-run", str(cases / "sweep"), "--plot", str(plot), "--warmup", "0")
    assert result.returncode == 0, result.stdout + result.stderr
    expected = {"edge1_ps": 102.5, "edge2_ps": 152.5, "edge3_ps": 212.5,
                "edge4_ps": 257.5, "edge5_ps": 312.5, "bin2_ps": 60}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-3), name
    assert plot.stat().st_size > 1000
    assert f"plot: {plot}" in result.stdout


def test_job_without_a_record_fails(cases, tmp_path):
    folder = tmp_path / "sweep"
    shutil.copytree(cases / "sweep", folder)
    (folder / "sweep.txt").unlink()
    result = run_job("--from-run", str(folder), "--plot", str(tmp_path / "codes.png"))
    assert result.returncode != 0
    assert "no sweep record" in result.stdout
    assert not (tmp_path / "codes.png").exists()


def test_job_with_a_garbled_record_fails_after_printing_what_it_could(cases, tmp_path):
    folder = tmp_path / "sweep"
    shutil.copytree(cases / "sweep", folder)
    (folder / "run.log").unlink()
    result = run_job("--from-run", str(folder), "--plot", str(tmp_path / "codes.png"), "--warmup", "0")
    assert result.returncode != 0
    assert result.figures["edge5_ps"] == pytest.approx(312.5, abs=1e-3)
    assert "cpu_s" not in result.figures
