#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py -- column model fitted from block runs, against transistors
# ---------------------------------------------------------------------------
"""Fit the column model at the corner that signoff sets and compare its
codes with the transistor column's on the main pattern.

Three block runs give the parameters: the CTA transfer of each group and
the joined top (benches/model_cta.sp), the array's bit weights, the
selector's charge sharing and the threshold with both ramps
(benches/model_conversion.sp), and the comparator threshold
(benches/model_threshold.sp). The transistor column converts the main
pattern in one strip (benches/model_column.sp); the model, driven by the
sequencer in Icarus, converts the column differences measured on that
strip's column lines at the sampling instants. Both the cta run and the
column strip read the differences 1 ns ahead of the sampling edges. Any failed simulation, fit
or missing figure ends the script with a non-zero status.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

from column_report import RecordError, read_codes  # noqa: E402
from trim_search import parse_figures  # noqa: E402

# ----------------------------------------------------------------------------- constants

DECKS = {
    "cta":        ROOT / "benches" / "model_cta.sp",
    "conversion": ROOT / "benches" / "model_conversion.sp",
    "threshold":  ROOT / "benches" / "model_threshold.sp",
    "column":     ROOT / "benches" / "model_column.sp",
}
MODEL_FOLDER    = ROOT / "model"
MODEL_SOURCES   = [ROOT / "rtl" / "mbaquad_sequencer.sv", MODEL_FOLDER / "mbaquad_column.sv"]
MODEL_TOP       = "mbaquad_model_run"
COSIM           = ROOT / "build" / "rtl" / "mbaquad_cosim.vvp"
COSIM_LINK      = "mbaquad_cosim.vvp"
TIMEOUT_S       = 1800
MODEL_TIMEOUT_S = 600

CLOCK_NS        = 100.0
REFERENCE_HIGH  = 1.2
REFERENCE_LOW   = 0.4
GROUPS          = 4
FIRST_STRIP     = 0             # the cta run's first strip after power-up
TRANSFER_STRIPS = range(1, 7)   # its six transfer levels
SLOPE_STROBES   = 8
RAMP_CLOCK      = 4             # conversion clock whose strobe starts the ramp
CREEP_EARLY_NS  = 250.0         # column samples after the clamp release
CREEP_LATE_NS   = 450.0
DROOP_NS        = 1500.0        # wait between the droop samples
DROP_SLACK      = 0.5e-3        # a ramp drop may fall back this far (solver)
SIDES           = ("left", "right")

INCLUDE  = re.compile(r"^[ \t]*\.include[ \t]+\$ROOT/(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TIME     = re.compile(r"^\s*Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
EXPECTED = re.compile(r"^expected_code strip=(\d+) side=(left|right) code=(\d+)\s*$")


class ModelError(Exception):
    """A block run, fit or model run that failed or gave no figure."""


# ----------------------------------------------------------------------------- figures

def required(figures, name):
    if name not in figures:
        raise ModelError(f"figure {name} missing from the simulation log")
    value = figures[name]
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is not a number: {value}")
    return value


# ----------------------------------------------------------------------------- fits

def softplus(x):
    if x > 30.0:
        return x
    if x < -30.0:
        return math.exp(x)
    return math.log1p(math.exp(x))


def transfer_shape(difference, bend, tail):
    """Transfer above the pedestal for unit gain: zero at zero difference,
    slope one well above the bend, flat well below it."""
    return tail * (softplus((difference - bend) / tail) - softplus(-bend / tail))


def transfer(difference, fit):
    return fit["pedestal"] + fit["gain"] * transfer_shape(difference, fit["bend"], fit["tail"])


def line_fit(xs, ys):
    """Least-squares line: slope, intercept and the sum of squared errors."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0.0:
        raise ModelError("fit points have equal abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    error = sum((y - slope * x - intercept) ** 2 for x, y in zip(xs, ys))
    return slope, intercept, error


def check_points(points, least):
    if len(points) < least:
        raise ModelError(f"{len(points)} fit points, at least {least} needed")
    for x, y in points:
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ModelError(f"fit point ({x}, {y}) is not a number")


def fit_transfer(points):
    """Pedestal, gain, bend and tail of one group's transfer.

    The subthreshold tail ends the transfer as a softplus of the column
    difference: the gain and pedestal are linear for a given bend and tail,
    which a grid and a finer grid around its best point search.
    """
    check_points(points, 4)
    differences = [u for u, _ in points]
    if max(differences) - min(differences) < 0.05:
        raise ModelError("transfer points span less than 50 mV")
    tops = [v for _, v in points]

    def trial(bend, tail):
        slope, intercept, error = line_fit([transfer_shape(u, bend, tail) for u in differences], tops)
        return error, slope, intercept, bend, tail

    tails = [0.002 * 100.0 ** (k / 39.0) for k in range(40)]          # 2 mV to 200 mV
    bends = [-0.40 + 0.005 * k for k in range(101)]                    # -0.40 V to +0.10 V
    best = min((trial(bend, tail) for tail in tails for bend in bends), key=lambda item: item[0])
    _, _, _, bend0, tail0 = best
    fine = [trial(bend0 + 0.0005 * j, tail0 * 1.125 ** (k / 10.0))
            for j in range(-10, 11) for k in range(-10, 11)]
    error, gain, pedestal, bend, tail = min(fine + [best], key=lambda item: item[0])
    if gain <= 0.0:
        raise ModelError(f"transfer gain {gain:.4g} is not positive")
    return {"pedestal": pedestal, "gain": gain, "bend": bend, "tail": tail,
            "residual": math.sqrt(error / len(points))}


def fit_average(group_means, tops):
    """Joined top against the mean of the four group tops."""
    check_points(list(zip(group_means, tops)), 3)
    gain, offset, _ = line_fit(group_means, tops)
    if not 0.5 < gain <= 1.05:
        raise ModelError(f"averaging gain {gain:.4g} outside 0.5 to 1.05")
    return gain, offset


def fit_sharing(open_levels, shut_levels):
    """Selector sharing: shut = (1 - share) open + offset, from two levels."""
    (open_1, open_2), (shut_1, shut_2) = open_levels, shut_levels
    if abs(open_2 - open_1) < 0.05:
        raise ModelError("selector sharing levels lie within 50 mV")
    slope = (shut_2 - shut_1) / (open_2 - open_1)
    share = 1.0 - slope
    if not 0.0 <= share < 0.5:
        raise ModelError(f"selector share {share:.4g} outside 0 to 0.5")
    return share, shut_1 - slope * open_1


def charge(level, curvature):
    """Charge coordinate of a top level, in volts on the top's capacitance at
    0 V, when the capacitance rises by curvature a volt."""
    return level + 0.5 * curvature * level * level


def top_curvature(figures):
    """Relative rise of the top's capacitance a volt, from B4's step at two
    levels: the same charge moves the top less where it is larger."""
    high_low, high_high = required(figures, "bit4_off"), required(figures, "bit0_on")
    low_low, low_high = required(figures, "low4_from"), required(figures, "low4_to")
    spread = (high_high ** 2 - high_low ** 2) - (low_high ** 2 - low_low ** 2)
    if high_high <= high_low or low_high <= low_low:
        raise ModelError("B4 does not raise the top at both levels")
    if spread <= 0.05:
        raise ModelError("B4's two steps lie too close in level")
    curvature = 2.0 * ((low_high - low_low) - (high_high - high_low)) / spread
    if abs(curvature) > 0.2:
        raise ModelError(f"top capacitance changes by {curvature:.3g} a volt")
    return curvature


def bit_weights(figures, curvature=0.0):
    """Charge of each bit on the top with the selector closed, B0 to B4, in
    volts on the top's capacitance at 0 V."""
    def step(low, high):
        return charge(required(figures, high), curvature) - charge(required(figures, low), curvature)

    steps = [step("bit1_on", "bit0_on"), step("bit2_on", "bit1_on"), step("bit3_on", "bit2_on"),
             step("bit_start", "bit3_on"), step("bit4_off", "bit0_on")]
    for index, value in enumerate(steps):
        if value <= 0.0:
            raise ModelError(f"bit {index} weight {value:.4g} V is not positive")
    for index in range(4):
        if steps[index] >= steps[index + 1]:
            raise ModelError(f"bit {index} weight is not below bit {index + 1}'s")
    return steps


def threshold_path(figures, name):
    """Start level and drop at each slope strobe of one conversion."""
    levels = [required(figures, f"vth_{name}_{clock}") for clock in range(RAMP_CLOCK + SLOPE_STROBES + 1)]
    start = levels[RAMP_CLOCK]
    if start <= 0.0:
        raise ModelError(f"threshold start {start:.4g} V of the {name} conversion is not positive")
    drops = [start - levels[RAMP_CLOCK + k] for k in range(1, SLOPE_STROBES + 1)]
    if drops[-1] <= 0.0:
        raise ModelError(f"the {name} ramp does not lower the threshold ({drops[-1]:.4g} V)")
    for k in range(1, SLOPE_STROBES):
        if drops[k] < drops[k - 1] - DROP_SLACK:
            raise ModelError(f"the {name} ramp's drop falls back at strobe {k + 1}")
    return start, drops, levels[0] - start


def creep_volts(figures):
    """Column creep per e-fold of time after a clamp release."""
    return ((required(figures, "creep_late") - required(figures, "creep_early"))
            / math.log(CREEP_LATE_NS / CREEP_EARLY_NS))


def fit_parameters(cta, conversion, threshold, supply):
    """Every model parameter, in volts and nanoseconds, and the fits' residues."""
    parameters = {
        "clock_ns": CLOCK_NS,
        "supply_volts": supply,
        "reference_high_volts": REFERENCE_HIGH,
        "reference_low_volts": REFERENCE_LOW,
        "column_reset_volts": required(cta, "reset_level"),
        "creep_volts": creep_volts(cta),
        "creep_reference_ns": CREEP_LATE_NS,
    }

    residual = 0.0
    for group in range(GROUPS):
        points = [(required(cta, f"difference{group}_{strip}"), required(cta, f"group{group}_{strip}"))
                  for strip in TRANSFER_STRIPS]
        fit = fit_transfer(points)
        residual = max(residual, fit["residual"])
        for key in ("pedestal", "gain", "bend", "tail"):
            parameters[f"transfer_{key}_{group}"] = fit[key]
    # the first strip after power-up against the later strips' transfer
    for group in range(GROUPS):
        fit = {key: parameters[f"transfer_{key}_{group}"] for key in ("pedestal", "gain", "bend", "tail")}
        parameters[f"first_offset_{group}"] = (
            required(cta, f"group{group}_{FIRST_STRIP}")
            - transfer(required(cta, f"difference{group}_{FIRST_STRIP}"), fit))

    means = [sum(required(cta, f"group{group}_{strip}") for group in range(GROUPS)) / GROUPS
             for strip in TRANSFER_STRIPS]
    tops = [required(cta, f"top_{strip}") for strip in TRANSFER_STRIPS]
    parameters["average_gain"], parameters["average_offset"] = fit_average(means, tops)

    parameters["top_droop_volts_per_ns"] = \
        (required(conversion, "droop_from") - required(conversion, "droop_to")) / DROOP_NS
    parameters["mux_share"], parameters["mux_offset"] = fit_sharing(
        (required(conversion, "share_open_1"), required(conversion, "share_open_2")),
        (required(conversion, "share_shut_1"), required(conversion, "share_shut_2")))
    parameters["top_curvature"] = top_curvature(conversion)
    for index, weight in enumerate(bit_weights(conversion, parameters["top_curvature"])):
        parameters[f"bit_weight_{index}"] = weight

    drifts = {}
    for name in ("first", "later"):
        start, drops, drifts[name] = threshold_path(conversion, name)
        parameters[f"vth_start_{name}"] = start
        for k, drop in enumerate(drops, start=1):
            parameters[f"ramp_drop_{name}_{k}"] = drop

    parameters["comparator_threshold"] = 1e-3 * required(threshold, "threshold_mv")
    return parameters, residual, drifts


def parameter_text(parameters):
    lines = ["# column model parameters, written by tools/model_bench.py"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def cta_points(cta):
    """Mean column difference and joined top of each strip, as the cta bench."""
    points = []
    for strip in TRANSFER_STRIPS:
        difference = sum(required(cta, f"difference{group}_{strip}") for group in range(GROUPS)) / GROUPS
        points.append((difference, required(cta, f"top_{strip}")))
    return points


# ----------------------------------------------------------------------------- codes

def model_codes(text):
    """Codes from the sequencer and the model's own expectation, strip 0."""
    codes = read_codes(text.splitlines())
    expected = {}
    for line in text.splitlines():
        match = EXPECTED.match(line.strip())
        if match:
            expected[(int(match.group(1)), match.group(2))] = int(match.group(3))
    for side in SIDES:
        if (0, side) not in codes:
            raise ModelError(f"the model run gave no {side} code")
        if (0, side) not in expected:
            raise ModelError(f"the model run gave no expected {side} code")
        if codes[(0, side)] != expected[(0, side)]:
            raise ModelError(f"{side}: the sequencer's code {codes[(0, side)]} differs from "
                             f"the model's own {expected[(0, side)]}")
    return {side: codes[(0, side)] for side in SIDES}


def transistor_codes(text):
    codes = read_codes(text.splitlines())
    for side in SIDES:
        if (0, side) not in codes:
            raise ModelError(f"the transistor column gave no {side} code")
    return {side: codes[(0, side)] for side in SIDES}


def code_error(model, transistors):
    """Largest code difference over both quadrants."""
    return max(abs(model[side] - transistors[side]) for side in SIDES)


# ----------------------------------------------------------------------------- simulation

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run this through signoff")
    return value


def expand(text, depth=0):
    """Inline the project's own includes, so that $ROOT names no file the
    simulator opens by itself."""
    if depth > 4:
        raise ModelError("includes nest too deep")

    def inline(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise ModelError(f"included file {path} is missing")
        return expand(path.read_text(), depth + 1)

    text = INCLUDE.sub(inline, text)
    text = text.replace("$ROOT/build/rtl/mbaquad_cosim.vvp", "./" + COSIM_LINK)
    return text.replace("$ROOT", str(ROOT))


def extracted(netlist_text):
    """True when the core in the netlist is the extracted layout (flat names)."""
    return re.search(r"\bxarray_t0\b", netlist_text) is not None


def prepare(name, deck_path, folder, header, netlist, cosim):
    deck = expand(deck_path.read_text())
    deck = deck.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    if "xdut.xarray." in deck and extracted(Path(netlist).read_text()):
        deck = re.sub(r"xdut\.xarray\.t(\d)", r"xdut.xarray_t\1", deck)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # own .spiceinit: the kit's models want HSPICE-compatible parsing
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    if cosim is not None:
        if not cosim.is_file():
            raise ModelError(f"{cosim} is missing: run make rtl first")
        link = folder / COSIM_LINK
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(cosim.resolve())


def check_log(text, log):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith("error") or "failed!" in lowered or "singular matrix" in lowered
                or "timestep too small" in lowered):
            raise ModelError(f"ngspice: {line.strip()} (see {log})")


def simulate(name, deck, base, header, netlist, cosim=None, timeout=TIMEOUT_S):
    """Run one deck in its own folder base/name; the log's text and the
    summed analysis time. cosim, when given, is linked beside the deck."""
    folder = base / name
    prepare(name, deck, folder, header, netlist, cosim)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice ran past {timeout} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise ModelError(f"{name}: ngspice exit {done.returncode}, see {log}")
    check_log(text, log)
    seconds = [float(value) for value in TIME.findall(text)]
    if not seconds:
        raise ModelError(f"{name}: no analysis time in {log}")
    return text, sum(seconds)


def run_model(folder, parameters, supply, plusargs, top=MODEL_TOP, timeout=MODEL_TIMEOUT_S):
    """Compile the model with the sequencer under one run top and run it
    with the given plusargs; the run's text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text(parameter_text(parameters))
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(MODEL_FOLDER),
                               "-o", str(program), "-s", top]
                              + [str(path) for path in MODEL_SOURCES]
                              + [str(MODEL_FOLDER / f"{top}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stdout}{compiled.stderr}".strip())
    arguments = ["vvp", "-n", str(program), "+parameters=parameters.txt", f"+supply={supply:.6f}"]
    try:
        done = subprocess.run(arguments + list(plusargs), cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"vvp ran past {timeout} s") from error
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise ModelError(f"model run failed (exit {done.returncode}), see {folder / 'model.log'}")
    return text


def signal_plusargs(differences):
    """The strip's eight column differences as the model run's plusargs."""
    return [f"+signal_{row}{column}={differences[(row, column)]:.9g}"
            for row in range(2) for column in range(4)]


def column_differences(figures):
    """Column difference of each pixel at the sampling instants, by (row, column)."""
    return {(row, column): required(figures, f"difference{row}{column}")
            for row in range(2) for column in range(4)}


# ----------------------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cosim", type=Path, default=COSIM, help="compiled co-simulation wrapper")
    arguments = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        base = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))

        seconds = {}
        logs = {}
        for name in ("cta", "conversion", "threshold"):
            logs[name], seconds[name] = simulate(name, DECKS[name], base, header, netlist)
        figures = {name: parse_figures(text) for name, text in logs.items()}
        parameters, residual, drifts = fit_parameters(figures["cta"], figures["conversion"],
                                                      figures["threshold"], supply)

        column_log, seconds["column"] = simulate("column", DECKS["column"], base, header, netlist,
                                                 arguments.cosim)
        transistors = transistor_codes(column_log)
        differences = column_differences(parse_figures(column_log))

        model = model_codes(run_model(base / "model", parameters, supply,
                                      signal_plusargs(differences)))
        error = code_error(model, transistors)
    except (ModelError, RecordError, OSError, ValueError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    for name, value in seconds.items():
        print(f"Total analysis time (seconds) = {value:.3f}")
    for strip, (difference, top) in enumerate(cta_points(figures["cta"]), start=1):
        print(f"column_mv_{strip} = {1e3 * difference:.4f}")
        print(f"transfer_mv_{strip} = {1e3 * top:.4f}")
    print(f"transfer_residual_mv = {1e3 * residual:.4f}")
    for group in range(GROUPS):
        print(f"pedestal_mv_{group} = {1e3 * parameters[f'transfer_pedestal_{group}']:.4f}")
        print(f"gain_{group} = {parameters[f'transfer_gain_{group}']:.5f}")
        print(f"first_offset_mv_{group} = {1e3 * parameters[f'first_offset_{group}']:.4f}")
    print(f"sar_step_mv = {1e3 * parameters['bit_weight_0']:.4f}")
    print(f"mux_share = {parameters['mux_share']:.5f}")
    print(f"top_curvature = {parameters['top_curvature']:.5f}")
    print(f"vth_start_mv = {1e3 * parameters['vth_start_first']:.4f}")
    print(f"vth_sar_drift_mv = {1e3 * drifts['first']:.4f}")
    print(f"span_first_steps = {parameters['ramp_drop_first_8'] / parameters['bit_weight_0']:.4f}")
    print(f"span_later_steps = {parameters['ramp_drop_later_8'] / parameters['bit_weight_0']:.4f}")
    print(f"threshold_mv = {1e3 * parameters['comparator_threshold']:.4f}")
    for row in range(2):
        for column in range(4):
            print(f"column_difference_mv_{row}{column} = {1e3 * differences[(row, column)]:.4f}")
    for side in SIDES:
        print(f"model_code_{side} = {model[side]}")
        print(f"transistor_code_{side} = {transistors[side]}")
    print(f"code_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
