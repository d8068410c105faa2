# -----------------------------------------------------------------------------
# test_trim_table.py -- known answers for the trim table
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "trim_table.py"
spec = importlib.util.spec_from_file_location("trim_table", SCRIPT)
trim_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_table)

SEARCH = ("sar_step_mv = 24.6910\nspan_ratio_0 = 1.0225\nspan_ratio_1 = 0.9670\n"
          "vtop_drift_mv = -0.0105\ncode = 0\nspan_ratio = 1.0225\n")
ROWS = [("tt", 3, 1.0226), ("ss_cold", 1, 0.9866), ("ff_hot", 6, 0.9966)]


def test_search_known_answer():
    assert trim_table.parse_search(SEARCH, "ss_cold") == (0, pytest.approx(1.0225))


def test_indexed_ratios_are_not_the_chosen_one():
    code, ratio = trim_table.parse_search(SEARCH.replace("span_ratio = 1.0225", "span_ratio = 0.9670")
                                          .replace("code = 0", "code = 1"), "tt")
    assert (code, ratio) == (1, pytest.approx(0.967))


def test_missing_code_fails():
    with pytest.raises(trim_table.TableError):
        trim_table.parse_search(SEARCH.replace("code = 0\n", ""), "ss_cold")


def test_garbled_values_fail():
    for bad in ("code = x", "code = 9", "code = -1"):
        with pytest.raises(trim_table.TableError):
            trim_table.parse_search(SEARCH.replace("code = 0", bad), "ss_cold")
    with pytest.raises(trim_table.TableError):
        trim_table.parse_search(SEARCH.replace("span_ratio = 1.0225\n", "span_ratio = nan\n"), "tt")
    with pytest.raises(trim_table.TableError):
        trim_table.parse_search(SEARCH + "code = 2\n", "tt")


def test_table_text():
    text = trim_table.table_text(ROWS[:1], "signoff/mbaquad.toml")
    assert text.splitlines()[1:] == ["corner,code,span_ratio", "tt,3,1.0226"]


def test_spice_bits_follow_each_corner():
    # tt 3 = 011, ss_cold 1 = 001, ff_hot 6 = 110: every bit differs somewhere
    text = trim_table.spice_text(ROWS, "signoff/mbaquad.toml")
    bits = {line.split()[1]: line.split("=", 1)[1].strip() for line in text.splitlines()
            if line.startswith(".param trim_bit")}
    assert bits["trim_bit2"] == "{vdd < 1.71 ? 0 : (vdd > 1.89 ? 1 : 0)}"
    assert bits["trim_bit1"] == "{vdd < 1.71 ? 0 : (vdd > 1.89 ? 1 : 1)}"
    assert bits["trim_bit0"] == "{vdd < 1.71 ? 1 : (vdd > 1.89 ? 0 : 1)}"


def test_spice_needs_every_corner():
    with pytest.raises(trim_table.TableError):
        trim_table.spice_text(ROWS[:2], "signoff/mbaquad.toml")
