#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl_measure.py -- DNL of a code ramp by code density
# ---------------------------------------------------------------------------
"""Read a ramp record of 'input code' lines (a uniform input ramp, one
conversion a line) and print the DNL of the inner codes and the
single-slope codes missing from any SAR step."""

import argparse
import math
import sys

SLOPE_CODES = 8
LAST_CODE   = 255


class RampError(Exception):
    pass


# ------------------------------------------------------------ record
def read_ramp(text):
    """[(input, code)] in ramp order; comment lines start with '#'."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RampError(f"line {number}: expected input and code")
        try:
            value = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise RampError(f"line {number}: not a number") from None
        if not math.isfinite(value) or not 0 <= code <= LAST_CODE:
            raise RampError(f"line {number}: input or code out of range")
        points.append((value, code))
    if len(points) < 2:
        raise RampError("ramp record holds fewer than two conversions")
    steps = [after[0] - before[0] for before, after in zip(points, points[1:])]
    if min(steps) <= 0:
        raise RampError("ramp inputs do not rise")
    if max(steps) - min(steps) > 1e-6 * max(steps):
        raise RampError("ramp inputs are not evenly spaced")
    return points


# ------------------------------------------------------------ density
def code_counts(points):
    """Hits of each code from the first code reached to the last."""
    codes = [code for _, code in points]
    first, last = min(codes), max(codes)
    counts = {code: 0 for code in range(first, last + 1)}
    for code in codes:
        counts[code] += 1
    return counts


def dnl(counts):
    """DNL of each inner code in LSB; the two end codes are open bins."""
    inner = sorted(counts)[1:-1]
    if len(inner) < 2:
        raise RampError("fewer than two inner codes")
    mean = sum(counts[code] for code in inner) / len(inner)
    return {code: counts[code] / mean - 1.0 for code in inner}


def missing_codes(counts):
    """Inner codes that never appear: a single-slope code skipped in its step."""
    return [code for code in sorted(counts)[1:-1] if counts[code] == 0]


# ------------------------------------------------------------ main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.record) as handle:
            points = read_ramp(handle.read())
        counts = code_counts(points)
        values = dnl(counts)
    except (OSError, RampError) as error:
        print(f"dnl_measure: {error}", file=sys.stderr)
        return 1
    missing = missing_codes(counts)
    worst_low = min(values, key=lambda code: (values[code], code))
    worst_high = max(values, key=lambda code: (values[code], -code))
    print(f"first_code = {min(counts)}")
    print(f"last_code = {max(counts)}")
    print(f"dnl_min_lsb = {values[worst_low]:.4f}")
    print(f"dnl_min_code = {worst_low}")
    print(f"dnl_max_lsb = {values[worst_high]:.4f}")
    print(f"dnl_max_code = {worst_high}")
    print(f"missing_codes = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
