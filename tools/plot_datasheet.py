#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py -- datasheet plots from a sign-off run
# -----------------------------------------------------------------------------
"""Draws the CTA transfer, the column codes and the model's DNL from a
sign-off run's logs."""

import argparse
import sys
from pathlib import Path

from column_report import SIDES
from dnl_measure import RampError, code_counts, dnl, read_ramp
from trim_search import parse_figures

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    pass


def read_figures(path):
    """name = number lines of one log."""
    if not path.is_file():
        raise PlotError(f"no log at {path}")
    return parse_figures(path.read_text())


def series(figures, names):
    try:
        return [figures[name] for name in names]
    except KeyError as error:
        raise PlotError(f"figure {error} missing") from error


def sample_dnl(run):
    """{sample: (codes, dnl)} from the dnl bench's ramp records."""
    curves = {}
    for folder in sorted((run / "dnl").glob("tt_sample_*")):
        record = folder / "model" / "ramp.txt"
        if not record.is_file():
            raise PlotError(f"no ramp record at {record}")
        try:
            values = dnl(code_counts(read_ramp(record.read_text())))
        except RampError as error:
            raise PlotError(f"{record}: {error}") from error
        codes = sorted(values)
        curves[folder.name] = (codes, [values[code] for code in codes])
    if not curves:
        raise PlotError(f"no dnl samples under {run / 'dnl'}")
    return curves


def draw(plot, curves, xlabel, ylabel, title, path, linestyle):
    """One small plot, a curve for each corner."""
    figure, axes = plot.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        axes.plot(*curves[corner], linestyle=linestyle, marker="o", label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/mbaquad/spec")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    try:
        transfers, codes = {}, {}
        for corner in CORNERS:
            cta = read_figures(run / "cta" / corner / "run.log")
            transfers[corner] = (series(cta, [f"column_mv_{k}" for k in range(1, 7)]),
                                 series(cta, [f"transfer_mv_{k}" for k in range(1, 7)]))
            column = read_figures(run / "column" / corner / "post.log")
            names = ["fit_low", "fit_high", "main"]
            codes[corner] = (
                series(column, [f"{name}_reference_mv_{side}" for name in names
                                for side in SIDES]),
                series(column, [f"{name}_code_{side}" for name in names
                                for side in SIDES]))
        samples = sample_dnl(run)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    output = Path(arguments.output)
    draw(plot, transfers, "column difference V2 - V1 (mV)", "VTOP after averaging (mV)",
         "CTA transfer on the extracted core", output / "cta_transfer.png", "-")
    draw(plot, codes, "quadrant mean of photodiode differences (mV)", "code",
         "Fit strips and main pattern, extracted core", output / "column_codes.png", "none")

    figure, axes = plot.subplots(figsize=(5, 3.4), dpi=100)
    for codes, values in samples.values():
        axes.plot(codes, values, linewidth=0.4, alpha=0.5)
    for limit in (-0.9, 1.0):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"Model DNL, {len(samples)} mismatch draws at tt")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "model_dnl.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
