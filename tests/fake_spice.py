# -----------------------------------------------------------------------------
# fake_spice.py -- stand-in simulator for the bench script tests
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def fake_ngspice(tmp_path, logs, extra=""):
    """A simulator that prints the known log of the deck it is given;
    logs maps a deck's name (cta.sp) to its log."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    cases = "".join(f"  {deck}) cat '{log}' ;;\n" for deck, log in logs.items())
    program = folder / "ngspice"
    program.write_text(f'#!/bin/sh\ncase "$2" in\n{cases}esac\n{extra}\n')
    program.chmod(0o755)
    return folder


def run_script(script, tmp_path, logs, extra="", with_env=True, arguments=()):
    """The bench script under the stand-in simulator, in signoff's
    environment unless with_env is false."""
    env = dict(os.environ)
    env["PATH"] = f"{fake_ngspice(tmp_path, logs, extra)}{os.pathsep}{env['PATH']}"
    for name in SIGNOFF:
        env.pop(name, None)
    if with_env:
        env["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
        env["SIGNOFF_NETLIST"] = str(tmp_path / "cells.spice")
        env["SIGNOFF_DIR"] = str(tmp_path)
        env["SIGNOFF_VDD"] = "1.8"
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True,
                          text=True, env=env, timeout=300)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines()
                if " = " in line and not line.startswith("Total"))
