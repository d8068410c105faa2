# -----------------------------------------------------------------------------
# test_logic_bench.py -- closing lines of the Icarus logic benches
# -----------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench as bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# ---------------------------------------------------------------- known answers

def test_figure_read_among_other_lines():
    lines = ["code strip 0 dark left 10 model 10",
             "column bench: 24 strips, 44 codes, 2655 checks",
             "failures = 12",
             "tests/logic/column_bench.sv:496: $finish called at 125475000 (1ps)"]
    assert bench.read_figure(lines, "failures") == 12


def test_zero_and_other_figure_kept_apart():
    lines = ["unknown_outputs = 0", "failures = 3"]
    assert bench.read_figure(lines, "unknown_outputs") == 0
    assert bench.read_figure(lines, "failures") == 3


def test_longer_name_is_not_the_figure():
    lines = ["failures_total = 9", "failures = 2"]
    assert bench.read_figure(lines, "failures") == 2


# ---------------------------------------------------------------- missing or garbled

def test_missing_line_fails():
    with pytest.raises(bench.BenchError):
        bench.read_figure(["column bench: time-out"], "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = 2.5",
                                  "failures = -1", "failures = 3 extra", "failures=3",
                                  "failures = 03"])
def test_garbled_line_fails(line):
    with pytest.raises(bench.BenchError):
        bench.read_figure([line], "failures")


def test_two_lines_fail():
    with pytest.raises(bench.BenchError):
        bench.read_figure(["failures = 0", "failures = 0"], "failures")


# ---------------------------------------------------------------- runs

def model_that_stops(tmp_path):
    """Stand-in column model with the model's ports that ends the run at once."""
    path = tmp_path / "stop_model.sv"
    path.write_text(
        "`timescale 1ns/1ps\n"
        "module mbaquad_column_model (\n"
        "    input logic clamp, auto_zero, select_row0, select_row1, top_reset, average,\n"
        "    input logic [1:0] offset4_row, offset3_row, input logic [4:0] bits_left, bits_right,\n"
        "    input logic [1:0] pixel_reset, row_select,\n"
        "    input logic mux_left, mux_right, vth_precharge, vth_step,\n"
        "    input logic ramp_enable, ramp_reset, cmp_clock,\n"
        "    input real signal_00, signal_01, signal_02, signal_03,\n"
        "    input real signal_10, signal_11, signal_12, signal_13,\n"
        "    input real supply, reference_high, reference_low,\n"
        "    output logic cmp, output logic [7:0] expected_left, expected_right);\n"
        "    initial #1 $finish;\n"
        "endmodule\n")
    return str(path)


def test_run_without_closing_line_fails(tmp_path, monkeypatch, capsys):
    assert shutil.which("iverilog") and shutil.which("vvp")
    monkeypatch.chdir(ROOT)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("gain = 2\n")
    status = bench.main(["--model", model_that_stops(tmp_path), "--parameters", str(parameters),
                         "--directory", str(tmp_path / "run")])
    assert status == 1
    assert "no line 'failures = N'" in capsys.readouterr().err


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("gain = 2\n")
    status = bench.main(["--model", str(tmp_path / "none.sv"), "--parameters", str(parameters),
                         "--directory", str(tmp_path / "run")])
    assert status == 1
