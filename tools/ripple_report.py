#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ripple_report.py -- code shift between clean and rippled strips
# -----------------------------------------------------------------------------
"""Reads a ripple run and prints the largest code move under ripple.

The dark strip's codes are printed too: it opens the run at the corner's
supply with no light, as the low end of the code range."""

import argparse
import os
import sys

from column_report import SIDES, RecordError, read_codes


def code_shift(codes, clean, rippled):
    """Code move of each rippled strip and side against the clean strip."""
    shifts = {}
    for strip in rippled:
        for side in SIDES:
            for key in ((clean, side), (strip, side)):
                if key not in codes:
                    raise RecordError(f"no code for strip {key[0]} {key[1]}")
            shifts[(strip, side)] = codes[(strip, side)] - codes[(clean, side)]
    return shifts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--dark", type=int, default=0)
    parser.add_argument("--clean", type=int, default=1)
    parser.add_argument("--rippled", default="3:aligned,4:quarter,5:strobe")
    arguments = parser.parse_args(argv)

    try:
        rippled = {}
        for item in arguments.rippled.split(","):
            strip, name = item.split(":")
            if int(strip) in (arguments.clean, arguments.dark) or int(strip) in rippled:
                raise ValueError(f"strip {strip} named twice")
            rippled[int(strip)] = name
        with open(os.path.join(arguments.directory, arguments.log)) as handle:
            codes = read_codes(handle.read().splitlines())
        shifts = code_shift(codes, arguments.clean, rippled)
        for side in SIDES:
            if (arguments.dark, side) not in codes:
                raise RecordError(f"no code for strip {arguments.dark} {side}")
    except (OSError, ValueError, RecordError) as error:
        print(f"ripple_report: {error}", file=sys.stderr)
        return 1
    for side in SIDES:
        print(f"dark_code_{side} = {codes[(arguments.dark, side)]}")
    for side in SIDES:
        print(f"clean_code_{side} = {codes[(arguments.clean, side)]}")
    for (strip, side), shift in sorted(shifts.items()):
        print(f"{rippled[strip]}_shift_lsb_{side} = {shift}")
    print(f"code_shift_lsb = {max(abs(shift) for shift in shifts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
