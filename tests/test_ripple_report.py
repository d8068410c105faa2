# -----------------------------------------------------------------------------
# test_ripple_report.py -- known answers for the ripple report
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "ripple_report.py")
CASES  = {3: "aligned", 4: "quarter", 5: "strobe"}


def run(tmp_path, codes, extra=""):
    lines = [f"quadrant_code strip={strip} side={side} code={code} time_ns=0.0"
             for (strip, side), code in sorted(codes.items())]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n" + extra)
    result = subprocess.run([sys.executable, SCRIPT, "--directory", str(tmp_path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


def codes_with(shifts):
    """Strips 0 to 5 at 100 (left) and 150 (right), plus {(strip, side): shift}."""
    codes = {}
    for strip in range(6):
        codes[(strip, "left")] = 100
        codes[(strip, "right")] = 150
    for key, shift in shifts.items():
        codes[key] += shift
    return codes


# ---------------------------------------------------------------- known answers

def test_no_ripple_effect_reads_zero(tmp_path):
    status, figures = run(tmp_path, codes_with({}))
    assert status == 0
    assert figures["code_shift_lsb"] == "0"
    assert figures["clean_code_left"] == "100"
    assert figures["clean_code_right"] == "150"


def test_each_case_and_side_reads_its_move_with_sign(tmp_path):
    shifts = {(3, "left"): 1, (3, "right"): -1, (4, "left"): 2,
              (4, "right"): 0, (5, "left"): -2, (5, "right"): 1}
    status, figures = run(tmp_path, codes_with(shifts))
    assert status == 0
    for (strip, side), shift in shifts.items():
        assert figures[f"{CASES[strip]}_shift_lsb_{side}"] == str(shift)
    assert figures["code_shift_lsb"] == "2"


def test_clean_strip_is_the_reference(tmp_path):
    codes = codes_with({})
    codes[(1, "left")] = 97          # clean strip itself differs
    status, figures = run(tmp_path, codes)
    assert figures["code_shift_lsb"] == "3"


def test_dark_strip_codes_are_printed(tmp_path):
    codes = codes_with({})
    codes[(0, "left")] = 11
    codes[(0, "right")] = 9
    status, figures = run(tmp_path, codes)
    assert status == 0
    assert figures["dark_code_left"] == "11"
    assert figures["dark_code_right"] == "9"


def test_missing_dark_strip_fails(tmp_path):
    codes = codes_with({})
    del codes[(0, "right")]
    status, figures = run(tmp_path, codes)
    assert status != 0
    assert "code_shift_lsb" not in figures


def test_unread_strips_do_not_count(tmp_path):
    # the dark strip 0 and the transition strip 2 are not cases
    status, figures = run(tmp_path, codes_with({(0, "left"): 9, (2, "right"): -7}))
    assert status == 0
    assert figures["code_shift_lsb"] == "0"


# ---------------------------------------------------------------- worst of all

@pytest.mark.parametrize("first, last", [((3, "left"), (5, "right")),
                                         ((5, "right"), (3, "left"))])
def test_worst_in_both_orders(tmp_path, first, last):
    status, figures = run(tmp_path, codes_with({first: 1, last: -3}))
    assert status == 0
    assert figures["code_shift_lsb"] == "3"


@pytest.mark.parametrize("shifts", [{(4, "left"): 2, (4, "right"): -1},
                                    {(4, "left"): -1, (4, "right"): 2}])
def test_worst_side_in_both_orders(tmp_path, shifts):
    status, figures = run(tmp_path, codes_with(shifts))
    assert figures["code_shift_lsb"] == "2"


# ---------------------------------------------------------------- failures

def test_missing_case_strip_fails(tmp_path):
    codes = codes_with({})
    del codes[(5, "right")]
    status, figures = run(tmp_path, codes)
    assert status != 0
    assert "code_shift_lsb" not in figures


def test_missing_clean_strip_fails(tmp_path):
    codes = codes_with({})
    del codes[(1, "left")]
    status, figures = run(tmp_path, codes)
    assert status != 0
    assert "code_shift_lsb" not in figures


def test_garbled_line_fails(tmp_path):
    status, figures = run(tmp_path, codes_with({}),
                          extra="quadrant_code strip=2 side=middle code=12 time_ns=0\n")
    assert status != 0
    assert "code_shift_lsb" not in figures


def test_repeated_code_line_fails(tmp_path):
    status, figures = run(tmp_path, codes_with({}),
                          extra="quadrant_code strip=3 side=left code=100 time_ns=0\n")
    assert status != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--directory", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_shift_lsb" not in result.stdout
