from turnip import run_cost


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_sums_posts_commands_and_faults(tmp_path):
    write(tmp_path / "turnip/spec/sweep/tt", "post.log", "code_errors = 0\ncpu_s = 600.5\n")
    write(tmp_path / "turnip/spec/sweep/fast_hot", "post.log", "cpu_s = 12\ncpu_s = 650\n")
    write(tmp_path / "turnip/spec/trim/tt_sample_1", "command.log", "cpu_s = 400\n")
    write(tmp_path / "turnip/faults/dac/run/spec/trim/tt", "command.log", "cpu_s = 175\n")
    benches, total, missing = run_cost.summary(tmp_path)
    assert benches == {"turnip/spec/sweep": 1250.5, "turnip/spec/trim": 400.0,
                       "turnip/faults/dac/run/spec/trim": 175.0}
    assert total == 1825.5
    assert missing == []


def test_lists_a_run_without_cpu(tmp_path):
    write(tmp_path / "turnip/spec/trim/tt", "command.log", "trim: flip-flop 1 failed\n")
    write(tmp_path / "turnip/spec/trim/slow_cold", "command.log", "cpu_s = 380\n")
    benches, total, missing = run_cost.summary(tmp_path)
    assert total == 380.0
    assert missing == ["turnip/spec/trim/tt"]


def test_an_empty_folder_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_cost", str(tmp_path)])
    assert run_cost.main() == 1
    assert "no runs" in capsys.readouterr().err


def test_a_garbled_cpu_is_listed_not_counted(tmp_path):
    write(tmp_path / "turnip/spec/cell/tt", "post.log", "cpu_s = 1.2.3\n")
    write(tmp_path / "turnip/spec/cell/fast_hot", "post.log", "cpu_s = nan\n")
    benches, total, missing = run_cost.summary(tmp_path)
    assert total == 0.0
    assert missing == ["turnip/spec/cell/fast_hot", "turnip/spec/cell/tt"]


def test_a_run_with_both_logs_counts_once(tmp_path):
    write(tmp_path / "turnip/spec/sweep/tt", "post.log", "cpu_s = 600\n")
    write(tmp_path / "turnip/spec/sweep/tt", "command.log", "cpu_s = 600\n")
    benches, total, missing = run_cost.summary(tmp_path)
    assert total == 600.0
