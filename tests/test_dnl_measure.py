# -----------------------------------------------------------------------------
# test_dnl_measure.py -- known answers for the code-density DNL
# -----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "dnl_measure.py"

spec = importlib.util.spec_from_file_location("dnl_measure", SCRIPT)
dnl_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dnl_measure)


def ramp(widths, start=10):
    """Record text of a ramp whose code k+start holds widths[k] points."""
    lines, index = [], 0
    for offset, width in enumerate(widths):
        for _ in range(width):
            lines.append(f"{0.001 * index:.6f} {start + offset}")
            index += 1
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    record = tmp_path / "ramp.txt"
    record.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(record)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


# ---------------------------------------------------------------- known answers
def test_even_ramp_reads_zero(tmp_path):
    status, figures = run(tmp_path, ramp([2] + [4] * 20 + [3]))
    assert status == 0
    assert float(figures["dnl_min_lsb"]) == pytest.approx(0.0)
    assert float(figures["dnl_max_lsb"]) == pytest.approx(0.0)
    assert figures["first_code"] == "10"
    assert figures["last_code"] == "31"
    assert figures["missing_codes"] == "0"


def test_double_wide_code_reads_plus_one(tmp_path):
    # ten inner codes of 4 points, one of 8: mean 48/11, so +0.833
    widths = [1] + [4] * 5 + [8] + [4] * 5 + [1]
    status, figures = run(tmp_path, ramp(widths))
    mean = 48 / 11
    assert float(figures["dnl_max_lsb"]) == pytest.approx(8 / mean - 1, abs=1e-4)
    assert figures["dnl_max_code"] == "16"
    assert float(figures["dnl_min_lsb"]) == pytest.approx(4 / mean - 1, abs=1e-4)


def test_missing_code_reads_minus_one(tmp_path):
    widths = [1] + [4] * 5 + [0] + [4] * 5 + [1]
    status, figures = run(tmp_path, ramp(widths))
    assert status == 0
    assert float(figures["dnl_min_lsb"]) == pytest.approx(-1.0)
    assert figures["dnl_min_code"] == "16"
    assert figures["missing_codes"] == "1"


@pytest.mark.parametrize("wide,wider", [(6, 7), (7, 6)])
def test_worst_in_both_orders(tmp_path, wide, wider):
    widths = [1, 4, wide, 4, wider, 4, 1]
    status, figures = run(tmp_path, ramp(widths))
    assert float(figures["dnl_max_lsb"]) == pytest.approx(7 / 5 - 1, abs=1e-4)
    assert figures["dnl_max_code"] == ("14" if wider == 7 else "12")


@pytest.mark.parametrize("narrow,narrower", [(2, 3), (3, 2)])
def test_lowest_in_both_orders(tmp_path, narrow, narrower):
    widths = [1, 5, narrow, 5, narrower, 5, 1]
    status, figures = run(tmp_path, ramp(widths))
    assert float(figures["dnl_min_lsb"]) == pytest.approx(2 / 4 - 1, abs=1e-4)


# ---------------------------------------------------------------- bad records
def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dnl_min_lsb" not in result.stdout


@pytest.mark.parametrize("text", ["0.0 10\n0.1 eleven\n0.2 12\n",
                                  "0.0 10\n0.1\n0.2 12\n",
                                  "0.0 10\n0.1 300\n0.2 12\n",
                                  "0.0 10\n0.2 11\n0.3 12\n0.4 13\n",
                                  "0.3 10\n0.2 11\n0.1 12\n",
                                  ""])
def test_garbled_record_fails(tmp_path, text):
    status, figures = run(tmp_path, text)
    assert status != 0
    assert "dnl_max_lsb" not in figures
