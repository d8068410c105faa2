# -----------------------------------------------------------------------------
# test_column_report.py -- known answers for the column report
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import column_report as report  # noqa: E402

SWING   = 1.8
CLOCK   = 100e-9
STRIP   = 54 * CLOCK
NAMES   = ["fit_low", "fit_high", "main"]
PLAN    = [0.06, 0.34, None]    # uniform level of each strip, None: main
GAIN    = 640.0                  # codes per volt
OFFSET  = 12.0                   # codes
RESET   = 1.2                    # photodiode reset level, volts

# ----------------------------------------------------------------------------- synthetic run

def strip_pixels(strip, plan=PLAN):
    """Pixel differences of one strip, unequal within each quadrant."""
    base = plan[strip]
    if base is not None:
        return {(row, column): base for row in range(2) for column in range(4)}
    main = [[0.02, 0.20, 0.28, 0.36], [0.08, 0.14, 0.22, 0.34]]
    return {(row, column): main[row][column] for row in range(2) for column in range(4)}


def pulse(time, start, stop):
    return SWING if start <= time < stop else 0.0


def wave_text(plan=PLAN, drop_select=False, column_offset=None):
    """wrdata-like table: controls by the strip timing, photodiodes stepped."""
    names = ["time", "auto_zero", "select_row0", "select_row1"] + [
        f"pd{row}{column}" for row in range(2) for column in range(4)]
    if column_offset:
        names += [f"col{column}" for column in range(4)]
    strips = len(plan)
    lines = [" ".join(names)]
    step = CLOCK / 4
    for index in range(int(strips * STRIP / step) + 2):
        time = index * step
        strip, local = divmod(time, STRIP)
        strip = int(strip)
        clock = local / CLOCK
        values = [time]
        values.append(SWING if (0 <= clock < 5.5 or 12 <= clock < 17.5) else 0.0)
        values.append(SWING if 6 <= clock < 11.5 else 0.0)
        values.append(0.0 if drop_select else (SWING if 18 <= clock < 23.5 else 0.0))
        pixels = strip_pixels(min(strip, strips - 1), plan)
        for row in range(2):
            for column in range(4):
                reset_clock = 12 * row + 6
                level = RESET if clock >= reset_clock else RESET - pixels[(row, column)]
                values.append(level)
        if column_offset:
            # column lines follow the photodiode of the row being read, and
            # one column adds a known step to its reset level
            row = 1 if clock >= 12 else 0
            for column in range(4):
                level = values[4 + 4 * row + column]
                if (strip, column) == column_offset[:2] and clock >= 12 * row + 6:
                    level += column_offset[2]
                values.append(level)
        lines.append(" ".join(f"{value:.9g}" for value in values))
    return "\n".join(lines) + "\n"


def log_text(errors=None, plan=PLAN, garble=None):
    """Code lines on the exact law, with chosen errors in codes."""
    errors = errors or {}
    lines = ["ngspice banner", "energy_pj = 20"]
    for strip in range(len(plan)):
        pixels = strip_pixels(strip, plan)
        for side, columns in (("left", (0, 1)), ("right", (2, 3))):
            mean = sum(pixels[(row, column)] for row in range(2) for column in columns) / 4
            code = round(GAIN * mean + OFFSET + errors.get((strip, side), 0))
            code = max(0, min(255, code))
            lines.append(f"quadrant_code strip={strip} side={side} code={code} time_ns=0.0")
    if garble:
        lines.append(garble)
    return "\n".join(lines) + "\n"


def figures(log, waves):
    return dict(report.report(log, waves, SWING, NAMES, [0, 1], 2))


# ----------------------------------------------------------------------------- known answers

def test_references_follow_the_photodiode_steps():
    references = report.pixel_references(report.read_waveforms(wave_text()), SWING)
    assert len(references) == 3
    assert references[2][(0, 1)] == pytest.approx(0.20, abs=1e-9)
    assert references[2][(1, 3)] == pytest.approx(0.34, abs=1e-9)
    assert references[0][(1, 2)] == pytest.approx(0.06, abs=1e-9)


def test_exact_law_gives_small_error():
    result = figures(log_text(), wave_text())
    assert result["fit_gain_codes_per_volt"] == pytest.approx(GAIN, rel=0.01)
    assert result["fit_offset_codes"] == pytest.approx(OFFSET, abs=1.0)
    assert result["quadrant_error_lsb"] < 0.6          # rounding of the codes only


def test_error_of_three_codes_reads_three():
    result = figures(log_text({(2, "left"): 3}), wave_text())
    assert result["quadrant_error_lsb"] == pytest.approx(3.0, abs=0.6)
    assert result["main_error_lsb_left"] > 2.4          # sign kept: code above the fit
    assert abs(result["main_error_lsb_right"]) < 0.6


def test_negative_error_keeps_its_sign():
    result = figures(log_text({(2, "right"): -2}), wave_text())
    assert result["main_error_lsb_right"] == pytest.approx(-2.0, abs=0.6)
    assert result["quadrant_error_lsb"] == pytest.approx(2.0, abs=0.6)


@pytest.mark.parametrize("errors", [{(2, "left"): 1, (2, "right"): -4},
                                    {(2, "left"): -4, (2, "right"): 1}])
def test_worst_quadrant_in_both_orders(errors):
    result = figures(log_text(errors), wave_text())
    assert result["quadrant_error_lsb"] == pytest.approx(4.0, abs=0.6)


def test_shared_fit_sees_an_offset_between_quadrants():
    # right reads 2 codes high in every strip: separate fits would hide it
    errors = {(strip, "right"): 2 for strip in range(3)}
    result = figures(log_text(errors), wave_text())
    assert result["quadrant_error_lsb"] == pytest.approx(1.0, abs=0.6)
    assert result["main_error_lsb_right"] > 0 > result["main_error_lsb_left"]


# ----------------------------------------------------------------------------- bad records

def test_missing_code_fails():
    log = "\n".join(line for line in log_text().splitlines()
                    if "strip=2 side=right" not in line)
    with pytest.raises(report.RecordError):
        figures(log, wave_text())


def test_garbled_code_line_fails():
    with pytest.raises(report.RecordError):
        figures(log_text(garble="quadrant_code strip=2 side=left code=1x7 time_ns=0"), wave_text())


def test_missing_select_edges_fail():
    with pytest.raises(report.RecordError):
        figures(log_text(), wave_text(drop_select=True))


def test_garbled_waveform_fails():
    broken = wave_text().replace("1.2 ", "1.2e ", 1)
    with pytest.raises(report.RecordError):
        figures(log_text(), broken)


def test_command_fails_without_files(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "column_report.py")
    result = subprocess.run([sys.executable, script, "--directory", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "quadrant_error_lsb" not in result.stdout


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log_text({(2, "left"): 2}))
    (tmp_path / "column.data").write_text(wave_text())
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "column_report.py")
    result = subprocess.run([sys.executable, script, "--directory", str(tmp_path),
                             "--swing", str(SWING)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["quadrant_error_lsb"]) == pytest.approx(2.0, abs=0.6)
    assert "over_range_code_left" not in lines


def test_range_run_prints_codes_without_fit(tmp_path):
    plan = [0.0, 0.46]
    (tmp_path / "run.log").write_text(log_text(plan=plan))
    (tmp_path / "column.data").write_text(wave_text(plan=plan))
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "column_report.py")
    result = subprocess.run([sys.executable, script, "--directory", str(tmp_path),
                             "--swing", str(SWING), "--strips", "dark,over_range", "--fit", ""],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(lines["over_range_code_left"]) == 255
    assert int(lines["dark_code_right"]) == 12
    assert float(lines["over_range_reference_mv_left"]) == pytest.approx(460.0, abs=0.1)
    assert "quadrant_error_lsb" not in lines


def test_one_strip_run_prints_its_codes(tmp_path):
    plan = [0.46]
    (tmp_path / "run.log").write_text(log_text(plan=plan))
    (tmp_path / "column.data").write_text(wave_text(plan=plan))
    script = os.path.join(os.path.dirname(__file__), "..", "tools", "column_report.py")
    result = subprocess.run([sys.executable, script, "--directory", str(tmp_path),
                             "--swing", str(SWING), "--strips", "over_range", "--fit", ""],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(lines["over_range_code_right"]) == 255
    assert float(lines["over_range_reference_mv_right"]) == pytest.approx(460.0, abs=0.1)


def test_code_line_after_progress_text_is_read():
    log = log_text().replace("quadrant_code strip=2 side=left",
                             "Reference value : 2.03e-05\rquadrant_code strip=2 side=left")
    assert figures(log, wave_text())["main_code_left"] == report.read_codes(
        log_text().splitlines())[(2, "left")]


def test_column_referred_error_reads_the_column_lines():
    # codes follow the photodiodes exactly; column 2 adds 20 mV to both of
    # its main-strip steps, so only the column-referred figure sees 10 mV on
    # the right quadrant's mean, 6.4 codes
    waves = wave_text(column_offset=(2, 2, 0.020))
    result = figures(log_text(), waves)
    assert result["quadrant_error_lsb"] < 0.6
    assert result["column_referred_error_lsb"] == pytest.approx(GAIN * 0.010, abs=0.6)


@pytest.mark.parametrize("side", ["left", "right"])
def test_left_right_offset_on_the_uniform_strips(side):
    errors = {(0, side): 3, (1, side): 1}
    result = figures(log_text(errors), wave_text())
    assert result["left_right_offset_lsb"] == 3
    assert figures(log_text(), wave_text())["left_right_offset_lsb"] == 0


def test_code_above_255_fails():
    with pytest.raises(report.RecordError):
        figures(log_text(garble="quadrant_code strip=2 side=left code=300 time_ns=0"), wave_text())


def test_repeated_code_line_fails():
    repeated = "quadrant_code strip=1 side=right code=50 time_ns=0"
    with pytest.raises(report.RecordError):
        figures(log_text(garble=repeated), wave_text())
