# -----------------------------------------------------------------------------
# test_model_fit.py -- known answers for the column model's fits
# -----------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "tools" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

from trim_search import parse_figures  # noqa: E402

KNOWN = {"pedestal": -0.024, "gain": 1.78, "bend": 0.004, "tail": 0.012}
LEVELS = [-0.0155, 0.0029, 0.073, 0.194, 0.306, 0.395]


def figures(name):
    return parse_figures((CASES / f"model_{name}_known.log").read_text())


def points(fit, levels=LEVELS):
    return [(u, model_bench.transfer(u, fit)) for u in levels]


# ------------------------------------------------------------ transfer
def test_transfer_shape_is_zero_at_zero_and_linear_above_the_bend():
    assert model_bench.transfer_shape(0.0, 0.004, 0.012) == 0.0
    slope = (model_bench.transfer_shape(0.40, 0.004, 0.012)
             - model_bench.transfer_shape(0.30, 0.004, 0.012)) / 0.10
    assert slope == pytest.approx(1.0, abs=1e-6)
    low = (model_bench.transfer_shape(-0.10, 0.004, 0.012)
           - model_bench.transfer_shape(-0.12, 0.004, 0.012)) / 0.02
    assert low < 0.01


def test_bent_transfer_is_recovered():
    fit = model_bench.fit_transfer(points(KNOWN))
    assert fit["pedestal"] == pytest.approx(KNOWN["pedestal"], abs=0.2e-3)
    assert fit["gain"] == pytest.approx(KNOWN["gain"], rel=2e-3)
    assert fit["residual"] < 0.2e-3
    # between the points the fitted transfer stays within 0.5 mV
    for u in (0.01, 0.02, 0.05, 0.14, 0.25, 0.36):
        assert model_bench.transfer(u, fit) == pytest.approx(model_bench.transfer(u, KNOWN), abs=0.5e-3)


def test_doubled_gain_doubles_the_fit():
    doubled = dict(KNOWN, gain=2 * KNOWN["gain"], pedestal=2 * KNOWN["pedestal"])
    fit = model_bench.fit_transfer(points(doubled))
    assert fit["gain"] == pytest.approx(2 * KNOWN["gain"], rel=2e-3)
    assert fit["pedestal"] == pytest.approx(2 * KNOWN["pedestal"], abs=0.4e-3)


def test_pedestal_sign_is_kept():
    fit = model_bench.fit_transfer(points(dict(KNOWN, pedestal=+0.024)))
    assert fit["pedestal"] == pytest.approx(+0.024, abs=0.2e-3)


def test_falling_transfer_fails():
    falling = [(u, -v) for u, v in points(KNOWN)]
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_transfer(falling)


@pytest.mark.parametrize("bad", [
    [(0.0, 0.0), (0.1, 0.2), (0.2, 0.4)],                      # too few
    [(0.0, 0.0), (0.01, 0.02), (0.02, 0.04), (0.03, 0.06)],    # too narrow
    [(0.0, 0.0), (0.1, 0.2), (0.2, float("nan")), (0.3, 0.6)],  # not a number
])
def test_bad_transfer_points_fail(bad):
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_transfer(bad)


# ------------------------------------------------------------ averaging and selector
def test_average_and_sharing_known_answers():
    means = [0.0, 0.1, 0.3, 0.5]
    gain, offset = model_bench.fit_average(means, [0.96 * m - 0.004 for m in means])
    assert gain == pytest.approx(0.96) and offset == pytest.approx(-0.004)
    share, offset = model_bench.fit_sharing((0.4, 0.8), (0.98 * 0.4 + 0.001, 0.98 * 0.8 + 0.001))
    assert share == pytest.approx(0.02) and offset == pytest.approx(0.001)


def test_selector_levels_in_either_order_give_one_share():
    first = model_bench.fit_sharing((0.4, 0.8), (0.392, 0.784))
    second = model_bench.fit_sharing((0.8, 0.4), (0.784, 0.392))
    assert first == pytest.approx(second)


def test_swapped_sharing_fails():
    # shut levels swapped: the top would gain from a discharged input
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_sharing((0.4, 0.8), (0.784, 0.392))


# ------------------------------------------------------------ known block logs
def test_known_logs_give_the_known_parameters():
    parameters, residual, drifts = model_bench.fit_parameters(
        figures("cta"), figures("conversion"), figures("threshold"), 1.8)
    for group in range(4):
        assert parameters[f"transfer_pedestal_{group}"] == pytest.approx(-0.015, abs=1e-6)
        assert parameters[f"transfer_gain_{group}"] == pytest.approx(1.9, rel=1e-6)
    assert parameters["average_gain"] == pytest.approx(1.0)
    assert parameters["mux_share"] == pytest.approx(0.0, abs=1e-9)
    assert [parameters[f"bit_weight_{b}"] for b in range(5)] == pytest.approx(
        [0.025, 0.05, 0.1, 0.2, 0.4])
    assert parameters["vth_start_first"] == pytest.approx(0.8)
    assert parameters["ramp_drop_later_8"] == pytest.approx(0.025)
    assert parameters["ramp_drop_first_4"] == pytest.approx(0.0125)
    assert parameters["comparator_threshold"] == 0.0
    assert parameters["creep_volts"] == 0.0
    assert [parameters[f"first_offset_{group}"] for group in range(4)] == pytest.approx(
        [0.003, 0.002, 0.0, -0.001], abs=1e-6)
    assert parameters["top_curvature"] == pytest.approx(0.0, abs=1e-9)
    assert residual < 1e-9 and drifts == {"first": 0.0, "later": 0.0}


def level_of(charge, curvature):
    return 2 * charge / (1 + math.sqrt(1 + 2 * curvature * charge))


@pytest.mark.parametrize("curvature", [0.015, -0.015])
def test_top_curvature_known_answer(curvature):
    # the same B4 charge (0.4 V at 0 V) from 0.775 V down and from 0.075 V up
    conversion = figures("conversion")
    high = 0.775
    low = level_of(model_bench.charge(high, curvature) - 0.4, curvature)
    conversion["bit0_on"], conversion["bit4_off"] = high, low
    conversion["low4_from"] = 0.075
    conversion["low4_to"] = level_of(model_bench.charge(0.075, curvature) + 0.4, curvature)
    assert model_bench.top_curvature(conversion) == pytest.approx(curvature, rel=1e-6)
    assert model_bench.bit_weights(conversion, curvature)[4] == pytest.approx(0.4, rel=1e-9)


def test_top_curvature_needs_two_levels():
    conversion = figures("conversion")
    conversion["low4_from"], conversion["low4_to"] = conversion["bit4_off"], conversion["bit0_on"]
    with pytest.raises(model_bench.ModelError):
        model_bench.top_curvature(conversion)
    conversion = figures("conversion")
    conversion["low4_from"], conversion["low4_to"] = conversion["low4_to"], conversion["low4_from"]
    with pytest.raises(model_bench.ModelError):
        model_bench.top_curvature(conversion)


def test_swapped_bits_fail():
    conversion = figures("conversion")
    conversion["bit3_on"], conversion["bit_start"] = conversion["bit_start"], conversion["bit3_on"]
    with pytest.raises(model_bench.ModelError):
        model_bench.bit_weights(conversion)


def test_rising_ramp_fails():
    conversion = figures("conversion")
    for clock in range(13):
        conversion[f"vth_first_{clock}"] = 0.8 + 0.001 * clock
    with pytest.raises(model_bench.ModelError):
        model_bench.threshold_path(conversion, "first")


def test_missing_figure_fails():
    text = "\n".join(line for line in (CASES / "model_cta_known.log").read_text().splitlines()
                     if not line.startswith("group2_3"))
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_parameters(parse_figures(text), figures("conversion"), figures("threshold"), 1.8)


def test_garbled_figure_fails():
    text = (CASES / "model_conversion_known.log").read_text().replace(
        "vth_later_7 = 7.906250e-01", "vth_later_7 = 7.90x")
    assert "7.90x" in text
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_parameters(figures("cta"), parse_figures(text), figures("threshold"), 1.8)
    nan = (CASES / "model_threshold_known.log").read_text().replace("0.000000e+00", "nan")
    assert "nan" in nan
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_parameters(figures("cta"), figures("conversion"), parse_figures(nan), 1.8)


# ------------------------------------------------------------ codes
def test_code_error_picks_the_worse_side_in_both_orders():
    assert model_bench.code_error({"left": 62, "right": 177}, {"left": 63, "right": 175}) == 2
    assert model_bench.code_error({"left": 62, "right": 177}, {"left": 65, "right": 178}) == 3
    assert model_bench.code_error({"left": 60, "right": 177}, {"left": 62, "right": 177}) == 2


def test_model_code_must_match_its_own_expectation():
    good = ("quadrant_code strip=0 side=left code=62 time_ns=1.0\nexpected_code strip=0 side=left code=62\n"
            "quadrant_code strip=0 side=right code=177 time_ns=2.0\nexpected_code strip=0 side=right code=177\n")
    assert model_bench.model_codes(good) == {"left": 62, "right": 177}
    with pytest.raises(model_bench.ModelError):
        model_bench.model_codes(good.replace("side=right code=177\n", "side=right code=176\n"))
    with pytest.raises(model_bench.ModelError):
        model_bench.model_codes(good.splitlines()[0])


def test_creep_volts_known_answer():
    creep = model_bench.creep_volts({"creep_early": 0.50, "creep_late": 0.51})
    assert creep == pytest.approx(0.01 / math.log(450 / 250))
