#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py -- datasheet plots from a sign-off run
# -----------------------------------------------------------------------------
"""Draws the CTA transfer and the column codes from a sign-off run's logs."""

import argparse
import sys
from pathlib import Path

from column_report import SIDES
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
