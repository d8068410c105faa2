#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_search.py -- slope trim code from the ramp span bench
# ---------------------------------------------------------------------------
"""Run benches/trim.sp at the corner that signoff sets, compare the VTH span
of each trim code with one SAR step and print the code closest to 1.0."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = range(8)
DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.sp"
TIMEOUT_S = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class TrimError(Exception):
    pass


# ------------------------------------------------------------ parsing
def parse_figures(text):
    """Figures printed as 'name = number' (ngspice meas lines included)."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    return figures


def required(figures, name):
    if name not in figures:
        raise TrimError(f"figure {name} missing from the simulation log")
    value = figures[name]
    if not math.isfinite(value):
        raise TrimError(f"figure {name} is not a number: {value}")
    return value


# ------------------------------------------------------------ search
def sar_step(figures):
    step = required(figures, "vtop_high") - required(figures, "vtop_low")
    if step <= 0:
        raise TrimError(f"SAR step {step:.4g} V is not positive")
    return step


def spans(figures):
    result = []
    for code in CODES:
        span = required(figures, f"vth_start_{code}") - required(figures, f"vth_end_{code}")
        if span <= 0:
            raise TrimError(f"code {code}: VTH span {span:.4g} V is not positive")
        result.append(span)
    return result


def drifts(figures):
    """Top and threshold drift over the run, in volts (leakage at ff_hot)."""
    top = required(figures, "vtop_last") - required(figures, "vtop_high")
    threshold = required(figures, "vth_start_7") - required(figures, "vth_start_0")
    return top, threshold


def pick_code(span_list, step):
    """Index and ratio of the span closest to one step (lower code on a tie)."""
    if not span_list:
        raise TrimError("no spans")
    ratios = [span / step for span in span_list]
    code = min(range(len(ratios)), key=lambda k: (abs(ratios[k] - 1.0), k))
    return code, ratios[code], ratios


# ------------------------------------------------------------ simulation
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set: run this through signoff")
    return value


def simulate():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    deck = DECK.read_text()
    deck = deck.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    (folder / "trim.sp").write_text(deck)
    # own .spiceinit: the kit's models want HSPICE-compatible parsing
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = folder / "trim.log"
    try:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise TrimError(f"ngspice ran past {TIMEOUT_S} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise TrimError(f"ngspice exit {done.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed!" in lowered or "singular matrix" in lowered:
            raise TrimError(f"ngspice: {line.strip()} (see {log})")
    return text


def main():
    try:
        figures = parse_figures(simulate())
        step = sar_step(figures)
        span_list = spans(figures)
        code, ratio, ratios = pick_code(span_list, step)
        top_drift, threshold_drift = drifts(figures)
    except (TrimError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"sar_step_mv = {step * 1e3:.4f}")
    for index, value in enumerate(ratios):
        print(f"span_ratio_{index} = {value:.4f}")
    print(f"vtop_drift_mv = {top_drift * 1e3:.4f}")
    print(f"vth_drift_mv = {threshold_drift * 1e3:.4f}")
    print(f"code = {code}")
    print(f"span_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
