# -----------------------------------------------------------------------------
# test_plot_datasheet.py -- the plot reader fails on missing figures
# -----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_datasheet as plots  # noqa: E402


def test_reads_figures_and_skips_other_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("transfer_mv_1 = 3.5e+01\nsome text = words\nrange = 1..2\n")
    assert plots.read_figures(log) == {"transfer_mv_1": 35.0}


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "run.log")


def test_missing_figure_fails():
    with pytest.raises(plots.PlotError):
        plots.series({"a": 1.0}, ["a", "b"])


def test_missing_run_exits_non_zero(tmp_path):
    assert plots.main(["--run", str(tmp_path), "--output", str(tmp_path)]) != 0
