import os
import pathlib
import stat
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/logic/run_cases.sh"


def fake_bench(tmp_path, failing_seed=None):
    """A bench that records its arguments and passes unless given +verilator+seed+failing_seed."""
    record = tmp_path / "arguments.txt"
    bench = tmp_path / "bench"
    fail = f'case "$*" in *"+verilator+seed+{failing_seed} "*) verdict=0 ;; esac' if failing_seed else ""
    bench.write_text(f"#!/bin/sh\necho \"$*\" >> {record}\nverdict=1\n{fail}\n"
                     "echo \"case_pass = $verdict\"\n"
                     "[ $verdict = 1 ] || echo \"miss: expected done, ended in cal_error\"\n")
    bench.chmod(bench.stat().st_mode | stat.S_IEXEC)
    return bench, record


def run(tmp_path, bench, lines):
    cases = tmp_path / "cases"
    cases.mkdir(exist_ok=True)
    (cases / "one.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["bash", str(SCRIPT), str(bench), str(cases)], capture_output=True,
                          text=True, cwd=ROOT, env=environment)


def test_a_case_without_states_runs_once_from_the_all_zero_start(tmp_path):
    bench, record = fake_bench(tmp_path)
    finished = run(tmp_path, bench, ["params p.txt", "seed 107", "expect done"])
    assert finished.returncode == 0
    assert record.read_text().split("\n")[0] == "+params=p.txt +seed=107 +expect=done"
    assert "cases = 1\n" in finished.stdout and "failures = 0\n" in finished.stdout


def test_power_up_states_run_the_case_once_from_each_state(tmp_path):
    bench, record = fake_bench(tmp_path)
    finished = run(tmp_path, bench, ["params p.txt", "power_up_states 2-4", "expect done"])
    runs = record.read_text().splitlines()
    assert [line.split()[:2] for line in runs] == [
        ["+verilator+rand+reset+2", f"+verilator+seed+{state}"] for state in (2, 3, 4)]
    assert all("power_up" not in line for line in runs)
    assert "cases = 3\n" in finished.stdout


def test_a_miss_names_its_state(tmp_path):
    bench, _ = fake_bench(tmp_path, failing_seed=3)
    finished = run(tmp_path, bench, ["params p.txt", "power_up_states 1-4", "expect done"])
    assert "miss one state 3: expected done, ended in cal_error" in finished.stdout
    assert "failures = 1\n" in finished.stdout


def test_a_garbled_state_range_fails_the_command(tmp_path):
    for value in ("4-2", "0-3", "two", "3"):
        bench, record = fake_bench(tmp_path)
        finished = run(tmp_path, bench, ["params p.txt", f"power_up_states {value}"])
        assert finished.returncode == 1, value
        assert f"case line 'power_up_states {value}' is not a key and a value" in finished.stdout
        assert not record.exists()
