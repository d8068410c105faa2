# -----------------------------------------------------------------------------
# test_trim_search.py -- known answers for the slope trim search
# -----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "trim_search.py"
KNOWN = ROOT / "tests" / "cases" / "trim_known.log"

spec = importlib.util.spec_from_file_location("trim_search", SCRIPT)
trim_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_search)


# ------------------------------------------------------------ search logic
def test_known_log_picks_code_three():
    figures = trim_search.parse_figures(KNOWN.read_text())
    step = trim_search.sar_step(figures)
    assert step == pytest.approx(0.025, abs=1e-9)
    code, ratio, _ = trim_search.pick_code(trim_search.spans(figures), step)
    assert code == 3
    assert ratio == pytest.approx(1.01, abs=1e-6)


def test_closest_wins_in_both_orders():
    assert trim_search.pick_code([0.97, 1.01], 1.0)[0] == 1
    assert trim_search.pick_code([1.01, 0.97], 1.0)[0] == 0
    assert trim_search.pick_code([0.98, 1.03], 1.0)[0] == 0
    assert trim_search.pick_code([1.03, 0.98], 1.0)[0] == 1


@pytest.mark.parametrize("spans", [[0.75, 1.25], [1.25, 0.75]])
def test_tie_takes_the_lower_code_in_both_orders(spans):
    code, ratio, _ = trim_search.pick_code(spans, 1.0)
    assert code == 0
    assert ratio == spans[0]


def test_double_span_moves_the_code():
    figures = trim_search.parse_figures(KNOWN.read_text())
    doubled = [2 * span for span in trim_search.spans(figures)]
    code, ratio, _ = trim_search.pick_code(doubled, trim_search.sar_step(figures))
    assert code != 3
    assert abs(ratio - 1.0) > 0.5


def test_swapped_top_levels_fail():
    figures = trim_search.parse_figures(KNOWN.read_text())
    figures["vtop_low"], figures["vtop_high"] = figures["vtop_high"], figures["vtop_low"]
    with pytest.raises(trim_search.TrimError):
        trim_search.sar_step(figures)


def test_swapped_span_ends_fail():
    figures = trim_search.parse_figures(KNOWN.read_text())
    figures["vth_start_5"], figures["vth_end_5"] = figures["vth_end_5"], figures["vth_start_5"]
    with pytest.raises(trim_search.TrimError):
        trim_search.spans(figures)


def test_missing_figure_fails():
    text = "\n".join(line for line in KNOWN.read_text().splitlines()
                     if not line.startswith("vth_end_6"))
    with pytest.raises(trim_search.TrimError):
        trim_search.spans(trim_search.parse_figures(text))


def test_garbled_figure_fails():
    text = KNOWN.read_text().replace("vtop_high           =  7.650000e-01",
                                     "vtop_high           =  7.65e-0x")
    with pytest.raises(trim_search.TrimError):
        trim_search.sar_step(trim_search.parse_figures(text))
    nan = KNOWN.read_text().replace("7.650000e-01", "nan")
    with pytest.raises(trim_search.TrimError):
        trim_search.sar_step(trim_search.parse_figures(nan))


# ------------------------------------------------------------ whole script
def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return folder


def run_script(tmp_path, body, with_env=True):
    env = dict(os.environ)
    env["PATH"] = f"{fake_ngspice(tmp_path, body)}{os.pathsep}{env['PATH']}"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        env.pop(name, None)
    if with_env:
        env["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
        env["SIGNOFF_NETLIST"] = str(tmp_path / "cells.spice")
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)


def test_script_prints_code_and_ratio(tmp_path):
    result = run_script(tmp_path, f"cat '{KNOWN}'\n")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["code"] == "3"
    assert float(figures["span_ratio"]) == pytest.approx(1.01, abs=1e-4)
    deck = (tmp_path / "trim.sp").read_text()
    assert str(tmp_path / "header.spice") in deck and "$SIGNOFF" not in deck


def test_script_fails_on_simulator_error(tmp_path):
    result = run_script(tmp_path, f"cat '{KNOWN}'\nexit 1\n")
    assert result.returncode != 0
    assert "code =" not in result.stdout


def test_script_fails_on_failed_measure(tmp_path):
    body = f"cat '{KNOWN}'\necho ' meas tran vth_end_2 find v(vth) at=4550n failed!'\n"
    assert run_script(tmp_path, body).returncode != 0


def test_script_fails_on_empty_log(tmp_path):
    assert run_script(tmp_path, "echo nothing\n").returncode != 0


def test_script_fails_outside_signoff(tmp_path):
    assert run_script(tmp_path, f"cat '{KNOWN}'\n", with_env=False).returncode != 0
