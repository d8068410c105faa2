# -----------------------------------------------------------------------------
# test_model_column.py -- the column model in Icarus on known cases
# -----------------------------------------------------------------------------
import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "tools" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

KNOWN = ROOT / "tests" / "cases" / "model_parameters_known.txt"
SOURCES = model_bench.MODEL_SOURCES + [model_bench.MODEL_FOLDER / "mbaquad_model_run.sv"]
PATTERN = {(0, 0): 0.02, (0, 1): 0.20, (0, 2): 0.28, (0, 3): 0.36,
           (1, 0): 0.08, (1, 1): 0.14, (1, 2): 0.22, (1, 3): 0.34}
CODE = re.compile(r"^(quadrant|expected)_code strip=(\d+) side=(left|right) code=(\d+)")
STEP = 0.025


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(model_bench.MODEL_FOLDER),
                    "-o", str(target), "-s", "mbaquad_model_run"]
                   + [str(path) for path in SOURCES], check=True)
    return target


def parameters(tmp_path, **changes):
    """The known parameter file with some values replaced (None drops one)."""
    lines = []
    for line in KNOWN.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def group_changes(**values):
    """The same change for the four groups, e.g. transfer_pedestal = 0."""
    return {f"{name}_{group}": value for name, value in values.items() for group in range(4)}


def run(program, path, pattern=PATTERN, extra=()):
    arguments = ["vvp", "-n", str(program), f"+parameters={path}"]
    arguments += [f"+signal_{row}{column}={value}" for (row, column), value in pattern.items()]
    done = subprocess.run(arguments + list(extra), capture_output=True, text=True,
                          cwd=path.parent, timeout=120)
    codes = {}
    for line in done.stdout.splitlines():
        match = CODE.match(line)
        if match:
            codes[(match.group(1), int(match.group(2)), match.group(3))] = int(match.group(4))
    return done, codes


def quadrant(codes, strip=0):
    """Sequencer codes of one strip, checked against the model's own."""
    result = {}
    for side in ("left", "right"):
        assert codes[("quadrant", strip, side)] == codes[("expected", strip, side)]
        result[side] = codes[("quadrant", strip, side)]
    return result


def ideal_code(top):
    """Code of a top level with binary 25 mV weights, a threshold at 32 steps
    and a one-step ramp in eight strobes: the SAR keeps a bit while the top
    stays at or below the threshold."""
    eighths = 8 * top / STEP
    return max(0, min(255, math.ceil(eighths) - 1))


def expected(pedestal=-0.015, gain=1.9, share=0.0, droop=0.0, pattern=PATTERN):
    result = {}
    for side, columns, wait in (("left", (0, 1), 100.0), ("right", (2, 3), 1600.0)):
        mean = sum(pattern[(row, column)] for row in range(2) for column in columns) / 4
        result[side] = ideal_code((1 - share) * (pedestal + gain * mean - droop * wait))
    return result


# ------------------------------------------------------------ known answers
def test_known_case_gives_the_ideal_codes(program, tmp_path):
    done, codes = run(program, parameters(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert quadrant(codes) == expected() == {"left": 62, "right": 177}


def test_pedestal_left_out_moves_the_codes(program, tmp_path):
    # design review DR-4: without its pedestal the model misses the codes
    _, codes = run(program, parameters(tmp_path, **group_changes(transfer_pedestal=0)))
    without = quadrant(codes)
    assert without == expected(pedestal=0.0) == {"left": 66, "right": 182}
    with_pedestal = expected()
    assert all(without[side] - with_pedestal[side] >= 4 for side in ("left", "right"))


def test_doubled_gain_follows(program, tmp_path):
    _, codes = run(program, parameters(tmp_path, **group_changes(transfer_gain=3.8)))
    assert quadrant(codes) == expected(gain=3.8) == {"left": 128, "right": 255}


def test_bend_follows_the_softplus(program, tmp_path):
    # the bend at +10 mV: the 0.02 V pixel sits in it, the others above it
    bent = parameters(tmp_path, **group_changes(transfer_bend=0.01, transfer_tail=0.01))
    _, codes = run(program, bent)
    fit = {"pedestal": -0.015, "gain": 1.9, "bend": 0.01, "tail": 0.01}
    reference = {}
    for side, columns in (("left", (0, 1)), ("right", (2, 3))):
        top = sum(model_bench.transfer(PATTERN[(row, column)], fit)
                  for row in range(2) for column in columns) / 4
        assert abs(8 * top / STEP - round(8 * top / STEP)) > 0.1
        reference[side] = ideal_code(top)
    assert quadrant(codes) == reference
    assert all(reference[side] < expected()[side] for side in reference)


def test_sharing_and_droop_lower_the_right_quadrant_more(program, tmp_path):
    path = parameters(tmp_path, mux_share=0.02, top_droop_volts_per_ns=1e-5)
    _, codes = run(program, path)
    assert quadrant(codes) == expected(share=0.02, droop=1e-5)
    plain = expected()
    assert plain["right"] - quadrant(codes)["right"] > plain["left"] - quadrant(codes)["left"]


def test_creep_cancels_under_the_sequencer_timing(program, tmp_path):
    _, codes = run(program, parameters(tmp_path, creep_volts=0.05))
    assert quadrant(codes) == expected()


def test_top_curvature_shrinks_the_steps_above_zero(program, tmp_path):
    # a capacitance rising 10% a volt: the DAC's charge lifts the top less,
    # so the SAR keeps more bits and the codes fall
    _, codes = run(program, parameters(tmp_path, top_curvature=0.1))
    curved = quadrant(codes)
    assert all(curved[side] < expected()[side] for side in curved)
    assert all(expected()[side] - curved[side] < 40 for side in curved)


def test_comparator_threshold_sign(program, tmp_path):
    # a positive threshold lets the top rise further before a bit is cleared
    _, codes = run(program, parameters(tmp_path, comparator_threshold=0.006))
    assert quadrant(codes)["left"] == ideal_code(0.194 - 0.006)
    _, codes = run(program, parameters(tmp_path, comparator_threshold=-0.006))
    assert quadrant(codes)["left"] == ideal_code(0.194 + 0.006)


def test_only_the_first_conversion_takes_the_first_ramp(program, tmp_path):
    # a first ramp that starts three clocks late: the left top, 0.24 step
    # below the threshold after the SAR, flips at the fourth strobe
    # instead of the second, count 4 instead of 6
    path = parameters(tmp_path, ramp_drop_first_1=0.0, ramp_drop_first_2=0.0, ramp_drop_first_3=0.0)
    _, codes = run(program, path, extra=["+strips=2"])
    assert quadrant(codes, 0) == {"left": 60, "right": 177}
    assert quadrant(codes, 1) == expected()


def test_first_offset_moves_only_the_first_strip(program, tmp_path):
    # +50 mV on group 0 (row 0, first column of each core) lifts each
    # quadrant mean by 12.5 mV in the first strip alone
    _, codes = run(program, parameters(tmp_path, first_offset_0=0.05), extra=["+strips=2"])
    plain = expected()
    assert quadrant(codes, 0) == {"left": ideal_code(0.194 + 0.0125), "right": ideal_code(0.555 + 0.0125)}
    assert all(quadrant(codes, 0)[side] - plain[side] == 4 for side in plain)
    assert quadrant(codes, 1) == plain


# ------------------------------------------------------------ parameter file
@pytest.mark.parametrize("change", [
    {"transfer_gain_2": None},          # missing
    {"mux_share": "x"},                 # garbled
    {"mux_offset": "0 0"},              # two values
    {"transfer_tail_1": 0},             # no tail
])
def test_bad_parameter_file_is_fatal(program, tmp_path, change):
    done, codes = run(program, parameters(tmp_path, **change))
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
    assert not codes


def test_unknown_parameter_is_fatal(program, tmp_path):
    path = parameters(tmp_path)
    path.write_text(path.read_text() + "gain_extra = 1\n")
    done, codes = run(program, path)
    assert done.returncode != 0 and not codes


def test_missing_parameter_file_is_fatal(program, tmp_path):
    done, codes = run(program, tmp_path / "absent.txt")
    assert done.returncode != 0 and not codes
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
