# -----------------------------------------------------------------------------
# test_model_bench.py -- the model bench script on known block logs
# -----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "model_bench.py"
CASES = ROOT / "tests" / "cases"


def fake_ngspice(tmp_path, column_log, extra=""):
    """A simulator that prints the known log of the deck it is given."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(f"""#!/bin/sh
case "$2" in
  cta.sp)        cat '{CASES / "model_cta_known.log"}' ;;
  conversion.sp) cat '{CASES / "model_conversion_known.log"}' ;;
  threshold.sp)  cat '{CASES / "model_threshold_known.log"}' ;;
  column.sp)     cat '{column_log}' ;;
esac
{extra}
""")
    program.chmod(0o755)
    return folder


def run_script(tmp_path, column_log=CASES / "model_column_known.log", extra="", with_env=True):
    env = dict(os.environ)
    env["PATH"] = f"{fake_ngspice(tmp_path, column_log, extra)}{os.pathsep}{env['PATH']}"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        env.pop(name, None)
    cosim = tmp_path / "cosim.vvp"
    cosim.write_text("stand-in\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    if with_env:
        env["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
        env["SIGNOFF_NETLIST"] = str(tmp_path / "cells.spice")
        env["SIGNOFF_DIR"] = str(tmp_path)
        env["SIGNOFF_VDD"] = "1.8"
    return subprocess.run([sys.executable, str(SCRIPT), "--cosim", str(cosim)],
                          capture_output=True, text=True, env=env, timeout=300)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines()
                if " = " in line and not line.startswith("Total"))


def test_known_logs_give_the_known_error(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    # first strip: both quadrant means rise by 1 mV, to 62.40 and 177.92 codes
    assert values["model_code_left"] == "62" and values["model_code_right"] == "177"
    assert values["transistor_code_left"] == "63" and values["transistor_code_right"] == "175"
    assert values["code_error_lsb"] == "2"
    assert float(values["column_difference_mv_03"]) == pytest.approx(360.0, abs=1e-3)
    deck = (tmp_path / "column" / "column.sp").read_text()
    assert "$ROOT" not in deck and "$SIGNOFF" not in deck
    assert "./mbaquad_cosim.vvp" in deck and ".include" in deck
    assert (tmp_path / "column" / "mbaquad_cosim.vvp").is_symlink()


@pytest.mark.parametrize("left, right, error", [(65, 178, 3), (62, 173, 4), (62, 177, 0)])
def test_worse_side_in_either_order(tmp_path, left, right, error):
    log = tmp_path / "column.log"
    log.write_text((CASES / "model_column_known.log").read_text()
                   .replace("code=63", f"code={left}").replace("code=175", f"code={right}"))
    result = run_script(tmp_path, column_log=log)
    assert result.returncode == 0, result.stderr
    assert figures(result)["code_error_lsb"] == str(error)


def test_simulator_error_fails(tmp_path):
    result = run_script(tmp_path, extra="exit 1")
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout


def test_failed_measure_fails(tmp_path):
    result = run_script(tmp_path, extra="echo ' meas tran top find v(vtop) at=2.5e-6 failed!'")
    assert result.returncode != 0


def test_missing_difference_fails(tmp_path):
    log = tmp_path / "column.log"
    log.write_text("\n".join(line for line in (CASES / "model_column_known.log").read_text().splitlines()
                             if not line.startswith("difference12")) + "\n")
    result = run_script(tmp_path, column_log=log)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout


def test_missing_code_fails(tmp_path):
    log = tmp_path / "column.log"
    log.write_text("\n".join(line for line in (CASES / "model_column_known.log").read_text().splitlines()
                             if "side=right" not in line) + "\n")
    result = run_script(tmp_path, column_log=log)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout


def test_outside_signoff_fails(tmp_path):
    assert run_script(tmp_path, with_env=False).returncode != 0
