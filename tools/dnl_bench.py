#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl_bench.py -- column model DNL over a full input ramp
# ---------------------------------------------------------------------------
"""Fit the column model's DNL parameters for one mismatch sample and
measure the model's DNL over a full input ramp.

Two short block runs carry the sample's mismatch: the quadrant array's
bit weights with the selector closed (benches/dnl_array.sp) and the
threshold's start and drop at each single-slope strobe
(benches/dnl_ramp.sp). The front end is ideal and nominal, set here and
not fitted, because it moves every code alike and adds no DNL. The
model, driven by the sequencer in Icarus, converts an evenly spaced
ramp from zero signal to above full scale, and tools/dnl_measure.py
reads the ramp record. Any failed simulation, fit, model run or missing
figure ends the script with a non-zero status.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

from column_report import RecordError, read_codes  # noqa: E402
from model_bench import (EXPECTED, ModelError, bit_weights, environment, required,  # noqa: E402
                         run_model, simulate, threshold_path, top_curvature)
from trim_search import parse_figures  # noqa: E402

# ----------------------------------------------------------------------------- constants

DECKS = {
    "array": ROOT / "benches" / "dnl_array.sp",
    "ramp":  ROOT / "benches" / "dnl_ramp.sp",
}
MODEL_TOP     = "mbaquad_ramp_run"
MEASURE       = ROOT / "tools" / "dnl_measure.py"
SPICE_TIMEOUT = 600
MODEL_TIMEOUT = 600

CLOCK_NS       = 100.0
REFERENCE_HIGH = 1.2
REFERENCE_LOW  = 0.4
GROUPS         = 4
SLOPE_STROBES  = 8
GAIN           = 2.0        # C_S / C_L
PER_CODE       = 8          # ramp conversions a code
OVER_RANGE     = 8          # codes of ramp above full scale
LAST_CODE      = 255
SIDES          = ("left", "right")

FIGURES  = ("first_code", "last_code", "dnl_min_lsb", "dnl_min_code",
            "dnl_max_lsb", "dnl_max_code", "missing_codes")


class DnlError(Exception):
    """A block run, fit, model run or measurement that failed."""


# ----------------------------------------------------------------------------- parameters

def front_end(supply):
    """Ideal, nominal front end: the CTA transfer is exactly GAIN times the
    column difference with no pedestal (a bend far below zero keeps the
    softplus on its straight part), the groups average without loss, and
    the selector, droop, creep and comparator add nothing. The column level
    is any value, because the double sampling cancels it."""
    parameters = {
        "clock_ns": CLOCK_NS,
        "supply_volts": supply,
        "reference_high_volts": REFERENCE_HIGH,
        "reference_low_volts": REFERENCE_LOW,
        "column_reset_volts": 1.0,
        "creep_volts": 0.0,
        "creep_reference_ns": CLOCK_NS,
    }
    for group in range(GROUPS):
        parameters[f"transfer_pedestal_{group}"] = 0.0
        parameters[f"transfer_gain_{group}"] = GAIN
        parameters[f"transfer_bend_{group}"] = -1.0
        parameters[f"transfer_tail_{group}"] = 0.01
        parameters[f"first_offset_{group}"] = 0.0
    parameters.update({
        "average_gain": 1.0,
        "average_offset": 0.0,
        "top_droop_volts_per_ns": 0.0,
        "mux_share": 0.0,
        "mux_offset": 0.0,
        "comparator_threshold": 0.0,
    })
    return parameters


def fit_parameters(array, ramp, supply):
    """Model parameters: the sample's bit weights, top curvature and
    threshold path on the ideal front end. Only the right (later) conversion
    is simulated; the first conversion after power-up falls in the warm-up
    strip, whose codes are dropped, so it repeats the later one."""
    parameters = front_end(supply)
    try:
        parameters["top_curvature"] = top_curvature(array)
        for index, weight in enumerate(bit_weights(array, parameters["top_curvature"])):
            parameters[f"bit_weight_{index}"] = weight
        start, drops, _ = threshold_path(ramp, "later")
    except ModelError as error:
        raise DnlError(str(error)) from None
    for name in ("first", "later"):
        parameters[f"vth_start_{name}"] = start
        for k, drop in enumerate(drops, start=1):
            parameters[f"ramp_drop_{name}_{k}"] = drop
    return parameters


# ----------------------------------------------------------------------------- ramp

def ramp_plan(parameters):
    """Start, step and strip count of a ramp from zero signal to OVER_RANGE
    codes above the code 255 edge, PER_CODE conversions a code. Strip s of
    1 to strips converts levels 2 (s - 1) (left) and 2 (s - 1) + 1 (right)."""
    weight = parameters["bit_weight_0"]
    full_scale = (parameters["vth_start_later"] - parameters["ramp_drop_later_1"]) / GAIN
    code = weight / (SLOPE_STROBES * GAIN)
    if weight <= 0.0 or full_scale <= 0.0:
        raise DnlError(f"no ramp: SAR step {weight:.4g} V, full scale {full_scale:.4g} V")
    # the model is given the step to 9 digits; the record uses the same value
    step = float(f"{code / PER_CODE:.9g}")
    levels = math.ceil((full_scale + OVER_RANGE * code) / step) + 1
    return 0.0, step, (levels + 1) // 2


def ramp_level(start, step, strip, side):
    return start + (2 * (strip - 1) + SIDES.index(side)) * step


def ramp_record(text, start, step, strips):
    """Record lines 'input code' in ramp order from the model run, and the
    count of codes that differ from the model's own expectation. Strip 0
    warms the model up and is dropped."""
    lines = text.splitlines()
    try:
        codes = read_codes(lines)
    except RecordError as error:
        raise DnlError(str(error)) from None
    wanted = {(strip, side) for strip in range(strips + 1) for side in SIDES}
    if set(codes) != wanted:
        absent = sorted(wanted - set(codes))
        extra = sorted(set(codes) - wanted)
        raise DnlError(f"model codes do not match the ramp plan (absent {absent[:4]}, extra {extra[:4]})")

    expected = {}
    for line in lines:
        match = EXPECTED.match(line.strip())
        if match:
            expected[(int(match.group(1)), match.group(2))] = int(match.group(3))
    if set(expected) != wanted:
        raise DnlError("the model run's expected codes do not match the ramp plan")
    differing = sum(1 for key in wanted if key[0] > 0 and codes[key] != expected[key])

    points = sorted((ramp_level(start, step, strip, side), codes[(strip, side)])
                    for strip in range(1, strips + 1) for side in SIDES)
    record = ["# input_volts code"] + [f"{level:.15g} {code}" for level, code in points]
    return "\n".join(record) + "\n", differing


def measure(record):
    """Figures of tools/dnl_measure.py on the record file."""
    try:
        done = subprocess.run([sys.executable, str(MEASURE), str(record)],
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise DnlError("dnl_measure ran past 120 s") from None
    if done.returncode != 0:
        raise DnlError(f"dnl_measure: {(done.stderr or done.stdout).strip()}")
    figures = parse_figures(done.stdout)
    for name in FIGURES:
        required_figure(figures, name)
    if int(figures["last_code"]) != LAST_CODE:
        raise DnlError(f"the ramp ends at code {int(figures['last_code'])}, below full scale")
    return figures


def required_figure(figures, name):
    try:
        return required(figures, name)
    except ModelError as error:
        raise DnlError(str(error)) from None


# ----------------------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        base = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))

        logs, seconds = {}, {}
        for name in ("array", "ramp"):
            logs[name], seconds[name] = simulate(name, DECKS[name], base, header, netlist,
                                                 timeout=SPICE_TIMEOUT)
        parameters = fit_parameters(parse_figures(logs["array"]), parse_figures(logs["ramp"]), supply)

        plan = ramp_plan(parameters)
        start, step, strips = plan
        text = run_model(base / "model", parameters, supply,
                         [f"+ramp_start={start:.9g}", f"+ramp_step={step:.9g}", f"+strips={strips}"],
                         top=MODEL_TOP, timeout=MODEL_TIMEOUT)
        record_text, differing = ramp_record(text, *plan)
        record = base / "model" / "ramp.txt"
        record.write_text(record_text)
        figures = measure(record)
    except (DnlError, ModelError, RecordError, OSError, ValueError) as failure:
        print(f"dnl_bench: {failure}", file=sys.stderr)
        return 1

    weight = parameters["bit_weight_0"]
    for value in seconds.values():
        print(f"Total analysis time (seconds) = {value:.3f}")
    print(f"sar_step_mv = {1e3 * weight:.4f}")
    print(f"top_curvature = {parameters['top_curvature']:.5f}")
    for k in range(1, SLOPE_STROBES + 1):
        print(f"drop_steps_{k} = {parameters[f'ramp_drop_later_{k}'] / weight:.4f}")
    print(f"vth_start_mv = {1e3 * parameters['vth_start_later']:.4f}")
    print(f"ramp_step_uv = {1e6 * step:.4f}")
    print(f"ramp_top_mv = {1e3 * ramp_level(start, step, strips, 'right'):.4f}")
    print(f"conversions = {2 * strips}")
    print(f"model_disagreements = {differing}")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {int(value)}" if name.endswith("code") or name.endswith("codes")
              else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
