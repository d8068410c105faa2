# -----------------------------------------------------------------------------
# test_cpu_table.py -- known answers for the CPU table
# -----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_table  # noqa: E402


def make_run(root, bench, run, text, name="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_times_sum_by_bench(tmp_path):
    make_run(tmp_path, "column", "tt", "x\nTotal analysis time (seconds) = 300.5\n")
    make_run(tmp_path, "column", "ss_cold", "Total analysis time (seconds) = 100\n")
    make_run(tmp_path, "trim", "tt", "Total analysis time (seconds) = 20\n"
             "Total analysis time (seconds) = 30\n", name="command.log")
    times = cpu_table.bench_times(tmp_path)
    assert sorted(times["column"]) == [100.0, 300.5]
    assert times["trim"] == [50.0]
    text = cpu_table.table(times, 200.0)
    assert "| column | 2 | 400 | 2.00 |" in text
    assert "| all | 3 | 450 | 2.25 |" in text


def test_log_without_time_fails(tmp_path):
    make_run(tmp_path, "cta", "tt", "Total analysis time (seconds) = 10\n")
    make_run(tmp_path, "cta", "ff_hot", "simulation interrupted\n")
    with pytest.raises(cpu_table.TimeError):
        cpu_table.bench_times(tmp_path)


def test_garbled_time_fails():
    with pytest.raises(cpu_table.TimeError):
        cpu_table.analysis_seconds("Total analysis time (seconds) = 1x0\n", "log")


def test_missing_folder_fails(tmp_path):
    assert cpu_table.main([str(tmp_path / "none"), "--reference", "155"]) == 1


def test_command_bench_sums_its_block_runs(tmp_path):
    make_run(tmp_path, "model", "tt", "Total analysis time (seconds) = 70\n"
             "Total analysis time (seconds) = 5\ncode_error_lsb = 1\n", name="command.log")
    block = tmp_path / "spec" / "model" / "tt" / "cta"
    block.mkdir()
    (block / "cta.log").write_text("Total analysis time (seconds) = 70\n")
    strip = tmp_path / "spec" / "model" / "tt" / "column"
    strip.mkdir()
    (strip / "column.log").write_text("Total analysis time (seconds) = 5\n")
    assert cpu_table.bench_times(tmp_path)["model"] == [75.0]


def test_bench_without_simulator_counts_zero_only_when_named(tmp_path):
    make_run(tmp_path, "flow", "tt", "setup_slack_slow_ns = 37.4\n", name="command.log")
    with pytest.raises(cpu_table.TimeError):
        cpu_table.bench_times(tmp_path)
    assert cpu_table.bench_times(tmp_path, no_simulator=["flow"])["flow"] == [0.0]
