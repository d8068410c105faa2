# -----------------------------------------------------------------------------
# test_ripple_report.py -- known answers for the ripple report
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "ripple_report.py")


def run(tmp_path, codes, extra=""):
    lines = [f"quadrant_code strip={strip} side={side} code={code} time_ns=0.0"
             for (strip, side), code in sorted(codes.items())]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n" + extra)
    result = subprocess.run([sys.executable, SCRIPT, "--directory", str(tmp_path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


def codes_with(left3, right3, left4, right4):
    codes = {}
    for strip in range(5):
        codes[(strip, "left")] = 100
        codes[(strip, "right")] = 150
    codes[(3, "left")] += left3
    codes[(3, "right")] += right3
    codes[(4, "left")] += left4
    codes[(4, "right")] += right4
    return codes


def test_no_ripple_effect_reads_zero(tmp_path):
    status, figures = run(tmp_path, codes_with(0, 0, 0, 0))
    assert status == 0
    assert figures["code_shift_lsb"] == "0"


def test_shift_of_two_reads_two_with_its_sign(tmp_path):
    status, figures = run(tmp_path, codes_with(0, -2, 0, 0))
    assert status == 0
    assert figures["code_shift_lsb"] == "2"
    assert figures["aligned_shift_lsb_right"] == "-2"


@pytest.mark.parametrize("shifts", [(1, 0, 0, -3), (-3, 0, 0, 1)])
def test_worst_in_both_orders(tmp_path, shifts):
    status, figures = run(tmp_path, codes_with(*shifts))
    assert status == 0
    assert figures["code_shift_lsb"] == "3"


def test_clean_strip_is_the_reference(tmp_path):
    codes = codes_with(0, 0, 0, 0)
    codes[(1, "left")] = 97          # clean strip itself differs
    status, figures = run(tmp_path, codes)
    assert figures["code_shift_lsb"] == "3"


def test_missing_strip_fails(tmp_path):
    codes = codes_with(0, 0, 0, 0)
    del codes[(4, "right")]
    status, figures = run(tmp_path, codes)
    assert status != 0
    assert "code_shift_lsb" not in figures


def test_garbled_line_fails(tmp_path):
    status, figures = run(tmp_path, codes_with(0, 0, 0, 0),
                          extra="quadrant_code strip=2 side=middle code=12 time_ns=0\n")
    assert status != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--directory", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
