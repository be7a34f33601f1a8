import importlib.util
import pathlib
import stat

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("hit_sweep", ROOT / "benches/logic/hit_sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

BENCH_OUTPUT = """code1 = 146
code2 = 112
code3 = 88
code4 = 68
done = {done}
cal_error = {error}
cal_cycles = 233677
model_bin1_ps = 49.886
model_bin2_ps = 47.834
model_bin3_ps = 49.726
model_bin4_ps = 52.381
model_bin_error_ps = {bin_error}
hits = 233637
largest_gap_ps = 0.080
flagged = 0
out_of_order_words = 603
case_pass = 1
"""


def fake_bench(tmp_path, text, status=0):
    script = tmp_path / "bench"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


# CLOCKS

def test_every_5_ppm_gives_1440_clocks_inside_250_to_625_mhz():
    clocks = sweep.clocks(5, 300)
    assert len(clocks) == 1440
    assert all(1600.0 <= period <= 4000.0 for _, period, _ in clocks)


def test_every_50_ppm_gives_144_clocks():
    assert len(sweep.clocks(50, 300)) == 144


def test_labels_name_the_fraction_and_offset():
    labels = {label for label, _, _ in sweep.clocks(5, 300)}
    assert "625.0 MHz less 70 ppm" in labels
    assert "312.5 MHz plus 65 ppm" in labels
    assert "625.0 MHz plus 5 ppm" not in labels
    assert "250.0 MHz less 5 ppm" not in labels


def test_the_issue_periods_are_in_the_sweep():
    periods = {round(period, 3) for _, period, _ in sweep.clocks(5, 300)}
    for period in (1600.112, 1600.216, 3199.792, 1600.272, 2400.108):
        assert period in periods


def test_locked_hits_sit_on_combs_at_two_phases():
    clocks = sweep.locked_clocks(200)
    assert len(clocks) == 2 * 192
    label, period, phase = clocks[62]
    assert label == "locked 40/41"
    assert abs(period - 1640.0) < 1e-9
    assert phase == 430.0
    assert clocks[63][2] == 450.0


def test_drawn_hits_repeat_with_the_seed():
    assert sweep.random_clocks(400, 2026) == sweep.random_clocks(400, 2026)
    assert all(1600.0 <= period <= 4000.0 for _, period, _ in sweep.random_clocks(400, 2026))


# OUTCOMES

def test_done_outcome_is_read(tmp_path):
    bench = fake_bench(tmp_path, BENCH_OUTPUT.format(done=1, error=0, bin_error="2.381"))
    result = sweep.run_one(bench, "params.txt", 107, 1600.272, 1230.0)
    assert result == {"ran": True, "done": True, "cal_error": False, "bin_error": 2.381,
                      "cycles": 233677, "codes": "146 112 88 68"}


def test_a_bench_that_fails_did_not_run(tmp_path):
    bench = fake_bench(tmp_path, BENCH_OUTPUT.format(done=1, error=0, bin_error="2.381"), status=1)
    assert sweep.run_one(bench, "params.txt", 107, 1600.272, 1230.0) == {"ran": False}


def test_a_log_without_verdict_did_not_run(tmp_path):
    bench = fake_bench(tmp_path, "code1 = 146\n")
    assert sweep.run_one(bench, "params.txt", 107, 1600.272, 1230.0) == {"ran": False}


def test_a_power_up_state_draws_the_registers_without_a_reset(tmp_path):
    arguments = tmp_path / "arguments.txt"
    script = tmp_path / "bench"
    script.write_text(f"#!/bin/sh\necho \"$@\" >> {arguments}\ncat <<'EOF'\n"
                      + BENCH_OUTPUT.format(done=1, error=0, bin_error="2.381") + "EOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    sweep.run_one(str(script), "params.txt", 107, 1600.272, 1230.0)
    sweep.run_one(str(script), "params.txt", 107, 1600.272, 1230.0, state=3)
    plain, drawn = arguments.read_text().splitlines()
    assert "verilator" not in plain
    assert drawn.split()[:2] == ["+verilator+rand+reset+2", "+verilator+seed+3"]
