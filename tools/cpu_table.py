#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cpu_table.py -- ngspice analysis time of a sign-off run
# -----------------------------------------------------------------------------
"""Sum the ngspice analysis time of every run of a sign-off, by bench.

Reads OUT/spec/BENCH/RUN/run.log, or for a command bench every log of its
block runs under its run folder (its decks print the same line), under each
folder given,
and prints one row a bench: runs, seconds, and the same in units of R, the
reference analysis time given with --reference. A run without an analysis
time is an error, except for a bench named with --no-simulator, whose runs
simulate no analog circuit (logic in Icarus, the OpenROAD flow) and count
zero here.
"""

import argparse
import re
import sys
from pathlib import Path

TIME = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class TimeError(Exception):
    pass


def analysis_seconds(text, name):
    """Sum of every analysis time line in one log (a command may run several)."""
    values = [float(match.group(1)) for match in map(TIME.match, text.splitlines()) if match]
    if not values:
        raise TimeError(f"{name}: no analysis time")
    return sum(values)


def run_logs(run):
    """The deck's run.log, or the logs of a command bench's block runs.

    The sign-off keeps a command's printout in command.log, where the model
    and dnl benches repeat their block runs' analysis times: it counts only
    when the command left no log of its own.
    """
    if (run / "run.log").is_file():
        return [run / "run.log"]
    logs = sorted(path for path in run.rglob("*.log") if path.is_file())
    blocks = [path for path in logs if path != run / "command.log"]
    return blocks or logs


def bench_times(folder, no_simulator=()):
    """{bench: [seconds of each run]} under one sign-off output folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{folder}: no spec folder")
    times = {}
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = run_logs(run)
        if not logs:
            raise TimeError(f"{run}: no log")
        if run.parent.name in no_simulator:
            seconds = 0.0
        else:
            texts = [log.read_text(errors="replace") for log in logs]
            seconds = analysis_seconds("\n".join(texts), str(run))
        times.setdefault(run.parent.name, []).append(seconds)
    if not times:
        raise TimeError(f"{folder}: no runs")
    return times


def table(times, reference):
    lines = ["| Bench | Runs | Seconds | R |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(times):
        seconds = sum(times[bench])
        total += seconds
        lines.append(f"| {bench} | {len(times[bench])} | {seconds:.0f} | {seconds / reference:.2f} |")
    lines.append(f"| all | {sum(len(runs) for runs in times.values())} | {total:.0f} | "
                 f"{total / reference:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="sign-off output folders")
    parser.add_argument("--reference", type=float, required=True,
                        help="R: analysis seconds of the reference run")
    parser.add_argument("--no-simulator", default="",
                        help="comma-separated benches that run no ngspice")
    arguments = parser.parse_args(argv)
    if not arguments.reference > 0:
        print("cpu_table: the reference must be positive", file=sys.stderr)
        return 2
    try:
        times = {}
        for folder in arguments.folders:
            for bench, runs in bench_times(folder, arguments.no_simulator.split(",")).items():
                times.setdefault(f"{Path(folder).name}/{bench}", []).extend(runs)
    except (TimeError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print(table(times, arguments.reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
