# -----------------------------------------------------------------------------
# test_model_bench.py -- the model bench script on known block logs
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "model_bench.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tools"))

import fake_spice  # noqa: E402
import model_bench  # noqa: E402
from fake_spice import figures  # noqa: E402


def run_script(tmp_path, column_log=CASES / "model_column_known.log", extra="", with_env=True):
    cosim = tmp_path / "cosim.vvp"
    cosim.write_text("stand-in\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    logs = {"cta.sp":        CASES / "model_cta_known.log",
            "conversion.sp": CASES / "model_conversion_known.log",
            "threshold.sp":  CASES / "model_threshold_known.log",
            "column.sp":     column_log}
    return fake_spice.run_script(SCRIPT, tmp_path, logs, extra, with_env, ["--cosim", str(cosim)])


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


def test_only_the_column_gets_the_logic(tmp_path):
    assert run_script(tmp_path).returncode == 0
    for name in ("cta", "conversion", "threshold", "column"):
        assert "set num_threads=1" in (tmp_path / name / ".spiceinit").read_text()
        assert (tmp_path / name / "mbaquad_cosim.vvp").is_symlink() == (name == "column")


@pytest.mark.parametrize("netlist, probe", [("xarray_t0 a b c\n", "xdut.xarray_t0"),
                                            ("xarray a b qarray\n", "xdut.xarray.t0")])
def test_array_probes_follow_the_core(tmp_path, netlist, probe):
    # the extracted core is flat: its group tops are xarray_tN, not xarray.tN
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\nsave v(xdut.xarray.t0)\n.end\n")
    (tmp_path / "cells.spice").write_text(netlist)
    model_bench.prepare("probe", deck, tmp_path / "run", "header.spice",
                        str(tmp_path / "cells.spice"), None)
    assert f"save v({probe})" in (tmp_path / "run" / "probe.sp").read_text()
