# -----------------------------------------------------------------------------
# test_dnl_bench.py -- the dnl bench script on known block logs
# -----------------------------------------------------------------------------
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "dnl_bench.py"
CASES  = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

spec = importlib.util.spec_from_file_location("dnl_bench", SCRIPT)
dnl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl_bench)

import fake_spice  # noqa: E402
from fake_spice import figures  # noqa: E402
from model_bench import transfer  # noqa: E402
from trim_search import parse_figures  # noqa: E402

ARRAY = CASES / "dnl_array_known.log"
RAMP  = CASES / "dnl_ramp_known.log"
SHORT = CASES / "dnl_ramp_short.log"


def known_parameters(ramp=RAMP):
    return dnl_bench.fit_parameters(parse_figures(ARRAY.read_text()),
                                    parse_figures(ramp.read_text()), 1.8)


# ---------------------------------------------------------------- parameters
def test_front_end_is_gain_two_without_pedestal():
    parameters = dnl_bench.front_end(1.8)
    for group in range(4):
        fit = {key: parameters[f"transfer_{key}_{group}"] for key in ("pedestal", "gain", "bend", "tail")}
        assert transfer(0.0, fit) == pytest.approx(0.0, abs=1e-12)
        assert transfer(0.1, fit) == pytest.approx(0.2, abs=1e-12)
        assert transfer(0.4, fit) == pytest.approx(0.8, abs=1e-12)


def test_known_logs_give_binary_weights_and_the_ramp():
    parameters = known_parameters()
    weights = [parameters[f"bit_weight_{bit}"] for bit in range(5)]
    assert weights == pytest.approx([0.025, 0.05, 0.1, 0.2, 0.4], abs=1e-9)
    assert parameters["top_curvature"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["vth_start_later"] == pytest.approx(0.7101234)
    assert parameters["ramp_drop_later_1"] == pytest.approx(0.003125)
    assert parameters["ramp_drop_later_8"] == pytest.approx(0.025)
    # the warm-up strip's first conversion repeats the later one
    assert parameters["ramp_drop_first_5"] == parameters["ramp_drop_later_5"]
    assert parameters["vth_start_first"] == parameters["vth_start_later"]


@pytest.mark.parametrize("name", ["bit3_on", "low4_to"])
def test_array_figure_missing_fails(name):
    array = parse_figures(ARRAY.read_text())
    del array[name]
    with pytest.raises(dnl_bench.DnlError):
        dnl_bench.fit_parameters(array, parse_figures(RAMP.read_text()), 1.8)


@pytest.mark.parametrize("value", ["nan", "x7"])
def test_garbled_ramp_figure_fails(value):
    text = re.sub(r"^vth_later_7 = .*$", f"vth_later_7 = {value}", RAMP.read_text(), flags=re.MULTILINE)
    assert f"vth_later_7 = {value}" in text
    with pytest.raises(dnl_bench.DnlError):
        dnl_bench.fit_parameters(parse_figures(ARRAY.read_text()), parse_figures(text), 1.8)


def test_ramp_that_does_not_fall_fails():
    text = "\n".join(f"vth_later_{clock} = 0.71" for clock in range(13))
    with pytest.raises(dnl_bench.DnlError):
        dnl_bench.fit_parameters(parse_figures(ARRAY.read_text()), parse_figures(text), 1.8)


# ---------------------------------------------------------------- ramp plan
def test_ramp_plan_known_answer():
    # 25 mV SAR step at gain 2: a code is 1.5625 mV of input, 8 a code;
    # full scale (0.7101234 - 0.003125) / 2, 8 codes above it
    start, step, strips = dnl_bench.ramp_plan(known_parameters())
    assert start == 0.0
    assert step == pytest.approx(1.953125e-4, rel=1e-8)
    assert strips == 938


def model_text(codes, expected=None):
    """Model run output for {(strip, side): code}."""
    expected = expected or codes
    lines = []
    for (strip, side), code in sorted(codes.items()):
        lines.append(f"quadrant_code strip={strip} side={side} code={code} time_ns={1000 * strip:.1f}")
        lines.append(f"expected_code strip={strip} side={side} code={expected[(strip, side)]}")
    return "\n".join(lines) + "\n"


def record_points(record):
    return [tuple(line.split()) for line in record.splitlines() if not line.startswith("#")]


def test_record_interleaves_left_and_right_levels():
    codes = {(0, "left"): 9, (0, "right"): 9,
             (1, "left"): 10, (1, "right"): 20, (2, "left"): 30, (2, "right"): 40}
    record, differing = dnl_bench.ramp_record(model_text(codes), 0.0, 0.5, 2)
    assert differing == 0
    assert record_points(record) == [("0", "10"), ("0.5", "20"), ("1", "30"), ("1.5", "40")]


def test_record_keeps_each_side_in_its_place():
    codes = {(0, "left"): 9, (0, "right"): 9,
             (1, "left"): 20, (1, "right"): 10, (2, "left"): 40, (2, "right"): 30}
    record, _ = dnl_bench.ramp_record(model_text(codes), 0.1, 0.5, 2)
    assert record_points(record) == [("0.1", "20"), ("0.6", "10"), ("1.1", "40"), ("1.6", "30")]


def test_record_counts_codes_off_the_model_expectation():
    codes = {(0, "left"): 9, (0, "right"): 9, (1, "left"): 10, (1, "right"): 11}
    expected = {(0, "left"): 1, (0, "right"): 9, (1, "left"): 10, (1, "right"): 12}
    _, differing = dnl_bench.ramp_record(model_text(codes, expected), 0.0, 0.5, 1)
    assert differing == 1


@pytest.mark.parametrize("text", [
    "quadrant_code strip=1 side=left code=10 time_ns=1.0\n",
    model_text({(0, "left"): 9, (0, "right"): 9, (1, "left"): 10, (1, "right"): 11, (2, "left"): 12}),
    model_text({(0, "left"): 9, (0, "right"): 9, (1, "left"): 10, (1, "right"): 11}).replace("code=11 ", "code=x "),
    model_text({(0, "left"): 9, (0, "right"): 9, (1, "left"): 10, (1, "right"): 11})
    + "quadrant_code strip=1 side=left code=10 time_ns=1.0\n",
    "\n".join(line for line in model_text({(0, "left"): 9, (0, "right"): 9, (1, "left"): 10,
                                           (1, "right"): 11}).splitlines()
              if not line.startswith("expected_code strip=1 side=right")),
])
def test_missing_or_garbled_model_output_fails(text):
    with pytest.raises((dnl_bench.DnlError, dnl_bench.RecordError)):
        dnl_bench.ramp_record(text, 0.0, 0.5, 1)


# ---------------------------------------------------------------- measurement
def ramp_file(tmp_path, last):
    lines = [f"{0.001 * index:.6f} {10 + index // 8}" for index in range(8 * (last - 9))]
    record = tmp_path / "ramp.txt"
    record.write_text("\n".join(lines) + "\n")
    return record


def test_measure_reads_the_figures(tmp_path):
    figures = dnl_bench.measure(ramp_file(tmp_path, 255))
    assert figures["dnl_max_lsb"] == pytest.approx(0.0)
    assert figures["first_code"] == 10


def test_ramp_short_of_full_scale_fails(tmp_path):
    with pytest.raises(dnl_bench.DnlError):
        dnl_bench.measure(ramp_file(tmp_path, 250))


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "ramp.txt"
    record.write_text("0.0 10\n0.1 eleven\n")
    with pytest.raises(dnl_bench.DnlError):
        dnl_bench.measure(record)


# ---------------------------------------------------------------- whole script
def run_script(tmp_path, ramp_log=RAMP, extra="", with_env=True):
    logs = {"array.sp": ARRAY, "ramp.sp": ramp_log}
    return fake_spice.run_script(SCRIPT, tmp_path, logs, extra, with_env)


def test_ideal_converter_reads_flat(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # zero signal: 3 SAR steps short of 0.7101 V, 10.1 mV left, flip at
    # strobe 4 (12.5 mV), so ~word 3 and count 4
    assert values["first_code"] == "28"
    assert values["last_code"] == "255"
    assert values["missing_codes"] == "0"
    assert values["model_disagreements"] == "0"
    # one conversion of eight either way
    assert -0.15 <= float(values["dnl_min_lsb"]) <= 0.0
    assert 0.0 <= float(values["dnl_max_lsb"]) <= 0.15
    assert (tmp_path / "model" / "ramp.txt").is_file()


def test_block_runs_and_model_through_the_model_bench(tmp_path):
    assert run_script(tmp_path).returncode == 0
    for name in ("array", "ramp"):
        assert "set num_threads=1" in (tmp_path / name / ".spiceinit").read_text()
        assert not (tmp_path / name / "mbaquad_cosim.vvp").exists()
    assert (tmp_path / "model" / "mbaquad_ramp_run.vvp").is_file()


def test_short_ramp_widens_the_count_zero_code(tmp_path):
    # span 0.9: count 0 holds 1 - 7 x 0.9 / 8 of a step, DNL 7 x 0.1 = +0.7;
    # the other seven codes 0.9 of a code, DNL -0.1
    result = run_script(tmp_path, ramp_log=SHORT)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert 0.55 <= float(values["dnl_max_lsb"]) <= 0.85
    assert int(values["dnl_max_code"]) % 8 == 0
    assert -0.25 <= float(values["dnl_min_lsb"]) <= 0.0
    assert int(values["dnl_min_code"]) % 8 != 0


def test_no_environment_fails(tmp_path):
    result = run_script(tmp_path, with_env=False)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_failed_simulation_fails(tmp_path):
    result = run_script(tmp_path, extra="exit 1")
    assert result.returncode != 0
    assert "dnl_min_lsb" not in result.stdout


def test_simulator_error_line_fails(tmp_path):
    result = run_script(tmp_path, extra='echo "Error: no such vector"')
    assert result.returncode != 0
    assert "dnl_min_lsb" not in result.stdout


def test_missing_ramp_log_fails(tmp_path):
    result = run_script(tmp_path, ramp_log=tmp_path / "absent.log")
    assert result.returncode != 0
    assert "dnl_min_lsb" not in result.stdout
