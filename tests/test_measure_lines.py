# -----------------------------------------------------------------------------
# test_measure_lines.py -- known currents through the decks' measure lines
# -----------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "tests", "cases", "measure_known.sp")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def run_deck(tmp_path, text):
    deck = tmp_path / "known.sp"
    deck.write_text(text.replace("$ROOT", ROOT))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                          text=True, cwd=tmp_path, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done, figures


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    with open(DECK) as handle:
        return run_deck(tmp_path_factory.mktemp("known"), handle.read())


def test_energy_reads_the_known_charge(known):
    _, figures = known
    assert figures["energy_pj"] == pytest.approx(2.6, rel=0.01)
    assert figures["bias_energy_pj"] == pytest.approx(0.45, rel=0.01)


def test_current_reads_the_known_charge(known):
    _, figures = known
    assert figures["current_na"] == pytest.approx(4000, rel=0.01)
    assert figures["bias_current_na"] == pytest.approx(500, rel=0.01)


def test_missing_window_gives_no_figure(tmp_path):
    with open(DECK) as handle:
        text = handle.read()
    done, figures = run_deck(tmp_path, text.replace("let energy_to    = 2.0005u\n", ""))
    assert "energy_pj" not in figures
