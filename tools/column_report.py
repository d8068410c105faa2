#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# column_report.py -- quadrant codes, two-point fit and error
# -----------------------------------------------------------------------------
"""Reads a column run and prints its codes, fit and quadrant error.

The deck writes the photodiode nodes and the sampling controls with
wrdata (one time scale, vector names on the first line) and the logic
prints one line per quadrant code.  Every missing or garbled record is
an error: the script exits non-zero and prints no figure.
"""

import argparse
import math
import os
import re
import sys

# ----------------------------------------------------------------------------- constants

COLUMNS      = 4
ROWS         = 2
SIDES        = ("left", "right")
SIDE_COLUMNS = {"left": (0, 1), "right": (2, 3)}
THRESHOLD    = 0.5          # share of the logic swing that marks an edge

CODE_LINE = re.compile(
    r"quadrant_code strip=(\S+) side=(\S+) code=(\S+) time_ns=(\S+)\s*$")


class RecordError(Exception):
    """A run record that is missing, incomplete or garbled."""


# ----------------------------------------------------------------------------- codes

def read_codes(lines):
    """Return {(strip, side): code} from the logic's code lines."""
    codes = {}
    for line in lines:
        # the simulator's progress text may share the line
        if "quadrant_code" not in line:
            continue
        match = CODE_LINE.search(line.strip())
        if not match:
            raise RecordError(f"garbled code line: {line.strip()!r}")
        strip, side, code, _ = match.groups()
        if not strip.isdigit() or not code.isdigit() or side not in SIDES:
            raise RecordError(f"garbled code line: {line.strip()!r}")
        code = int(code)
        if code > 255:
            raise RecordError(f"code out of range: {line.strip()!r}")
        key = (int(strip), side)
        if key in codes:
            raise RecordError(f"code repeated: strip {key[0]} {side}")
        codes[key] = code
    return codes


# ----------------------------------------------------------------------------- waveforms

def read_waveforms(text):
    """Return {name: [values]} from wrdata output with one scale."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise RecordError("waveform file is empty")
    names = rows[0]
    if names[0] != "time":
        raise RecordError("waveform file has no time column")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise RecordError(f"waveform line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise RecordError(f"waveform line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"waveform line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def falling_edges(times, values, level):
    """Times where values cross level downwards, interpolated."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def value_at(times, values, instant):
    """Linear interpolation of a waveform at one instant."""
    if not times[0] <= instant <= times[-1]:
        raise RecordError(f"instant {instant:g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (instant - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def pixel_references(columns, swing, node="pd"):
    """Difference V2 - V1 of every pixel at node, per strip.

    V1 is taken where the auto-zero opens in the pixel's row, V2 where its
    group select opens: the instants at which the amplifier samples. The
    node is the photodiode (pd), or the column line (col) for a diagnosis
    of the follower.
    """
    def wave_name(row, column):
        return f"pd{row}{column}" if node == "pd" else f"col{column}"

    for name in ["auto_zero", "select_row0", "select_row1"] + [
            wave_name(row, column) for row in range(ROWS) for column in range(COLUMNS)]:
        if name not in columns:
            raise RecordError(f"waveform {name} is missing")
    times = columns["time"]
    level = THRESHOLD * swing
    auto_zero = falling_edges(times, columns["auto_zero"], level)
    selects = [falling_edges(times, columns[f"select_row{row}"], level)
               for row in range(ROWS)]

    strips = len(selects[ROWS - 1])
    if len(selects[0]) != strips:
        raise RecordError("group selects of the two rows do not pair up into strips")
    references = []
    for strip in range(strips):
        pixels = {}
        for row in range(ROWS):
            second = selects[row][strip]
            earlier = [edge for edge in auto_zero if edge < second]
            if not earlier:
                raise RecordError(f"strip {strip} row {row}: no auto-zero before the transfer")
            first = earlier[-1]
            for column in range(COLUMNS):
                wave = columns[wave_name(row, column)]
                pixels[(row, column)] = (value_at(times, wave, second)
                                         - value_at(times, wave, first))
        references.append(pixels)
    return references


def quadrant_means(pixels):
    """Mean reference of each quadrant, in volts."""
    return {side: sum(pixels[(row, column)] for row in range(ROWS)
                      for column in SIDE_COLUMNS[side]) / (ROWS * len(SIDE_COLUMNS[side]))
            for side in SIDES}


# ----------------------------------------------------------------------------- fit

def line_fit(points):
    """Least-squares line through (x, y) points: (slope, intercept)."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise RecordError("fit strips have equal references")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def quadrant_error(codes, means, fit_strips, main_strip):
    """One gain and offset for both quadrants, then the worst error."""
    points = []
    for strip in fit_strips:
        for side in SIDES:
            if (strip, side) not in codes:
                raise RecordError(f"no code for strip {strip} {side}")
            points.append((means[strip][side], codes[(strip, side)]))
    slope, intercept = line_fit(points)
    errors = {}
    for side in SIDES:
        if (main_strip, side) not in codes:
            raise RecordError(f"no code for strip {main_strip} {side}")
        predicted = slope * means[main_strip][side] + intercept
        errors[side] = codes[(main_strip, side)] - predicted
    return slope, intercept, errors


# ----------------------------------------------------------------------------- main

def report(log_text, wave_text, swing, names, fit_strips, main_strip):
    """Figures of one run as (name, value) pairs."""
    codes = read_codes(log_text.splitlines())
    waves = read_waveforms(wave_text)
    references = pixel_references(waves, swing)
    strips = len(names)
    if len(references) < strips:
        raise RecordError(f"{len(references)} strips sampled, {strips} expected")
    means = [quadrant_means(pixels) for pixels in references[:strips]]
    for strip in range(strips):
        for side in SIDES:
            if (strip, side) not in codes:
                raise RecordError(f"no code for strip {strip} {side}")

    figures = []
    for strip, name in enumerate(names):
        for side in SIDES:
            figures.append((f"{name}_code_{side}", codes[(strip, side)]))
            figures.append((f"{name}_reference_mv_{side}", 1e3 * means[strip][side]))
    if not fit_strips:
        return figures

    # uniform strips: both quadrants see the same light, so any difference
    # is an offset between the two conversions that no fit may hide
    figures.append(("left_right_offset_lsb",
                    max(abs(codes[(strip, "left")] - codes[(strip, "right")])
                        for strip in fit_strips)))
    slope, intercept, errors = quadrant_error(codes, means, fit_strips, main_strip)
    figures.append(("fit_gain_codes_per_volt", slope))
    figures.append(("fit_offset_codes", intercept))
    for side in SIDES:
        figures.append((f"main_error_lsb_{side}", errors[side]))
    figures.append(("quadrant_error_lsb", max(abs(value) for value in errors.values())))

    # same fit on the column-line differences: the follower's share
    if all(f"col{column}" in waves for column in range(COLUMNS)):
        column_means = [quadrant_means(pixels) for pixels in
                        pixel_references(waves, swing, node="col")[:strips]]
        _, _, column_errors = quadrant_error(codes, column_means, fit_strips, main_strip)
        figures.append(("column_referred_error_lsb",
                        max(abs(value) for value in column_errors.values())))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--waves", default="column.data")
    parser.add_argument("--swing", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--strips", default="fit_low,fit_high,main")
    parser.add_argument("--fit", default="fit_low,fit_high")
    parser.add_argument("--main", default="main")
    arguments = parser.parse_args(argv)

    names = arguments.strips.split(",")
    try:
        # no fit strips: codes and references only
        fit_strips = [names.index(name) for name in arguments.fit.split(",") if name]
        main_strip = names.index(arguments.main) if fit_strips else None
    except ValueError:
        print("column_report: fit or main strip not among the strips", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(arguments.directory, arguments.log)) as handle:
            log_text = handle.read()
        with open(os.path.join(arguments.directory, arguments.waves)) as handle:
            wave_text = handle.read()
        figures = report(log_text, wave_text, arguments.swing, names, fit_strips, main_strip)
    except (OSError, RecordError) as error:
        print(f"column_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
