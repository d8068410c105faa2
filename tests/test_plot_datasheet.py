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


def ramp_text(widths):
    lines, index = [], 0
    for offset, width in enumerate(widths):
        for _ in range(width):
            lines.append(f"{0.001 * index:.6f} {20 + offset}")
            index += 1
    return "\n".join(lines) + "\n"


def test_dnl_of_each_sample(tmp_path):
    for sample, widths in (("tt_sample_1", [1, 4, 8, 4, 4, 1]), ("tt_sample_2", [1, 5, 5, 5, 5, 1])):
        folder = tmp_path / "dnl" / sample / "model"
        folder.mkdir(parents=True)
        (folder / "ramp.txt").write_text(ramp_text(widths))
    curves = plots.sample_dnl(tmp_path)
    codes, values = curves["tt_sample_1"]
    assert codes == [21, 22, 23, 24]
    assert values[1] == pytest.approx(8 / 5 - 1)
    assert curves["tt_sample_2"][1] == pytest.approx([0.0] * 4)


def test_dnl_without_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.sample_dnl(tmp_path)


def test_dnl_with_garbled_record_fails(tmp_path):
    folder = tmp_path / "dnl" / "tt_sample_1" / "model"
    folder.mkdir(parents=True)
    (folder / "ramp.txt").write_text("0.0 20\n0.1 twenty\n")
    with pytest.raises(plots.PlotError):
        plots.sample_dnl(tmp_path)
