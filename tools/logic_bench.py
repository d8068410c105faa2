#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_bench.py -- runs the Icarus column and reset benches
# -----------------------------------------------------------------------------
"""Compiles the sequencer and the column model into the column bench and the
reset bench, runs both, and prints failures and unknown_outputs.

Exits non-zero when a compile or a run fails, or when a bench's closing line
is missing or garbled."""

import argparse
import os
import re
import subprocess
import sys

SEQUENCER = "rtl/mbaquad_sequencer.sv"
MODEL     = "model/mbaquad_column.sv"

# top, source, figure
BENCHES = (
    ("column_bench", "tests/logic/column_bench.sv", "failures"),
    ("reset_bench",  "tests/logic/reset_bench.sv",  "unknown_outputs"),
)

RUN_SECONDS = 600


class BenchError(Exception):
    pass


def read_figure(lines, name):
    """Whole number N of the single line 'name = N' among lines."""
    about = [line for line in lines if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not about:
        raise BenchError(f"no line '{name} = N'")
    if len(about) > 1:
        raise BenchError(f"{len(about)} lines of {name}")
    match = re.fullmatch(rf"{re.escape(name)} = (0|[1-9][0-9]*)", about[0].rstrip("\n"))
    if not match:
        raise BenchError(f"garbled line: {about[0].strip()!r}")
    return int(match.group(1))


def run_bench(top, source, figure, arguments):
    """Compiles and runs one bench; returns its figure and its log lines."""
    image = os.path.join(arguments.directory, f"{top}.vvp")
    log   = os.path.join(arguments.directory, f"{top}.log")
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", image, "-s", top,
                       SEQUENCER, arguments.model, source]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{result.stdout}{result.stderr}")

    run_command = ["vvp", "-n", image, f"+parameters={arguments.parameters}"]
    try:
        result = subprocess.run(run_command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {RUN_SECONDS} s")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0:
        tail = "\n".join(lines[-20:])
        raise BenchError(f"{top} exited with status {result.returncode}:\n{tail}")
    return read_figure(lines, figure), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--parameters", required=True, help="model parameter file")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    arguments = parser.parse_args(argv)

    figures = []
    try:
        for path in (SEQUENCER, arguments.model, arguments.parameters):
            if not os.path.isfile(path):
                raise BenchError(f"missing {path}")
        os.makedirs(arguments.directory, exist_ok=True)
        for top, source, figure in BENCHES:
            value, lines = run_bench(top, source, figure, arguments)
            for line in lines:
                if not line.startswith(figure):
                    print(line)
            figures.append((figure, value))
    except (OSError, BenchError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
