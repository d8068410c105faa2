# -----------------------------------------------------------------------------
# test_flow_report.py -- known answers for the flow report reader
# -----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "flow_report.py"
CASES  = ROOT / "tests" / "cases"
TAIL   = Path("sky130hd") / "mbaquad_sequencer" / "base"
FILES  = {"reports": ("flow_corners.rpt", "6_corners.rpt"),
          "results": ("flow_final.sdc", "6_1_fill.sdc"),
          "logs":    ("flow_route.json", "5_2_route.json")}


def work_tree(tmp_path, replace=None, drop=()):
    """A flow run folder from the cases; replace = {folder: text}."""
    replace = replace or {}
    for folder, (case, name) in FILES.items():
        target = tmp_path / folder / TAIL
        target.mkdir(parents=True)
        if folder in drop:
            continue
        if folder in replace:
            (target / name).write_text(replace[folder])
        else:
            shutil.copy(CASES / case, target / name)
    return tmp_path


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(work)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


def case_text(folder):
    return (CASES / FILES[folder][0]).read_text()


def path_blocks(text):
    """The report's path blocks, each starting at its Startpoint line."""
    return ["Startpoint:" + block for block in text.split("Startpoint:")[1:]]


SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


# ---------------------------------------------------------------- known answers

def test_known_report_reads_each_figure(tmp_path):
    status, figures = run(work_tree(tmp_path))
    assert status == 0
    assert figures == {
        "setup_slack_slow_ns": "37.4",
        "hold_slack_slow_ns":  "0.16",
        "setup_slack_fast_ns": "38.95",
        "hold_slack_fast_ns":  "-0.042",
        "derate_pct":          "6",
        "route_violations":    "2",
    }


def test_negative_slack_stays_negative(tmp_path):
    text = case_text("reports").replace("0.160   slack (MET)", "-1.250   slack (VIOLATED)")
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status == 0
    assert figures["hold_slack_slow_ns"] == "-1.25"


def test_slow_and_fast_are_not_swapped(tmp_path):
    text = case_text("reports").replace("Corner: slow", "Corner: other")
    text = text.replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast")
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status == 0
    assert figures["setup_slack_slow_ns"] == "38.95"
    assert figures["hold_slack_slow_ns"] == "-0.042"
    assert figures["setup_slack_fast_ns"] == "37.4"
    assert figures["hold_slack_fast_ns"] == "0.16"


def test_worst_path_is_picked_in_both_orders(tmp_path):
    # slow setup has its worst path last, fast setup its worst first
    blocks = path_blocks(case_text("reports"))
    forward = run(work_tree(tmp_path / "forward", {"reports": "".join(blocks)}))
    backward = run(work_tree(tmp_path / "backward", {"reports": "".join(reversed(blocks))}))
    for status, figures in (forward, backward):
        assert status == 0
        assert figures["setup_slack_slow_ns"] == "37.4"
        assert figures["setup_slack_fast_ns"] == "38.95"
        assert figures["hold_slack_slow_ns"] == "0.16"
        assert figures["hold_slack_fast_ns"] == "-0.042"


def test_setup_and_hold_are_not_swapped(tmp_path):
    text = case_text("reports").replace("Path Type: max", "Path Type: other")
    text = text.replace("Path Type: min", "Path Type: max").replace("Path Type: other", "Path Type: min")
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status == 0
    assert figures["setup_slack_slow_ns"] == "0.16"
    assert figures["hold_slack_slow_ns"] == "37.4"


def test_derate_is_the_smallest_side(tmp_path):
    sdc = case_text("results").replace("-late 1.0600", "-late 1.0450")
    status, figures = run(work_tree(tmp_path, {"results": sdc}))
    assert status == 0
    assert figures["derate_pct"] == "4.5"


def test_derate_by_delay_type(tmp_path):
    sdc = case_text("results").replace(
        "set_timing_derate -early 0.9300\nset_timing_derate -late 1.0600\n",
        "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
        "set_timing_derate -early -net_delay 0.92\nset_timing_derate -late -net_delay 1.08\n")
    status, figures = run(work_tree(tmp_path, {"results": sdc}))
    assert status == 0
    assert figures["derate_pct"] == "5"


# ---------------------------------------------------------------- failures

def test_missing_corner_report_fails(tmp_path):
    status, figures = run(work_tree(tmp_path, drop=("reports",)))
    assert status != 0
    assert not set(SLACKS) & set(figures)
    assert figures["derate_pct"] == "6"
    assert figures["route_violations"] == "2"


def test_missing_sdc_and_metrics_fail(tmp_path):
    status, figures = run(work_tree(tmp_path, drop=("results", "logs")))
    assert status != 0
    assert "derate_pct" not in figures
    assert "route_violations" not in figures
    assert figures["setup_slack_slow_ns"] == "37.4"


def test_garbled_slack_line_fails(tmp_path):
    text = case_text("reports").replace("37.400   slack (MET)", "37.4O0   slack (MET)")
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status != 0
    assert not set(SLACKS) & set(figures)


def test_slack_sign_against_its_mark_fails(tmp_path):
    text = case_text("reports").replace("0.160   slack (MET)", "0.160   slack (VIOLATED)")
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status != 0
    assert "hold_slack_slow_ns" not in figures


def test_path_without_corner_fails(tmp_path):
    text = case_text("reports").replace("Corner: fast\n", "", 1)
    status, figures = run(work_tree(tmp_path, {"reports": text}))
    assert status != 0
    assert not set(SLACKS) & set(figures)


def test_corner_without_paths_fails(tmp_path):
    blocks = [block for block in path_blocks(case_text("reports")) if "Corner: fast" not in block]
    status, figures = run(work_tree(tmp_path, {"reports": "".join(blocks)}))
    assert status != 0
    assert figures["setup_slack_slow_ns"] == "37.4"
    assert "setup_slack_fast_ns" not in figures
    assert "hold_slack_fast_ns" not in figures


def test_empty_report_fails(tmp_path):
    status, figures = run(work_tree(tmp_path, {"reports": "No paths found.\n"}))
    assert status != 0
    assert not set(SLACKS) & set(figures)


def test_missing_early_derate_fails(tmp_path):
    sdc = case_text("results").replace("set_timing_derate -early 0.9300\n", "")
    status, figures = run(work_tree(tmp_path, {"results": sdc}))
    assert status != 0
    assert "derate_pct" not in figures


def test_garbled_derate_fails(tmp_path):
    sdc = case_text("results").replace("-late 1.0600", "-late 1,0600")
    status, figures = run(work_tree(tmp_path, {"results": sdc}))
    assert status != 0
    assert "derate_pct" not in figures


def test_derate_on_some_cells_only_fails(tmp_path):
    sdc = case_text("results") + "set_timing_derate -late 1.0100 [get_cells {_350_}]\n"
    status, figures = run(work_tree(tmp_path, {"results": sdc}))
    assert status != 0
    assert "derate_pct" not in figures


def test_route_metric_missing_or_garbled_fails(tmp_path):
    text = case_text("logs")
    for number, broken in enumerate((text.replace('"detailedroute__route__drc_errors": 2,', ""),
                                     text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
                                     text[:40])):
        status, figures = run(work_tree(tmp_path / str(number), {"logs": broken}))
        assert status != 0
        assert "route_violations" not in figures
