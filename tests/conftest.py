import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
TOOL = os.path.join(BUILD, "tool", "budrift")
VENV_BIN = os.path.join(ROOT, ".venv", "bin")
Z3 = os.path.join(VENV_BIN, "z3")
PY = os.path.join(VENV_BIN, "python")


def library_cells():
    return sorted(d for d in os.listdir(os.path.join(ROOT, "cells"))
                  if os.path.exists(os.path.join(ROOT, "cells", d, d + ".cell")))


def run_tool(cell_file, out, *extra, env=None):
    return subprocess.run([TOOL, "--cell", cell_file, "--out", str(out), "--z3", Z3, *extra],
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def root():
    return ROOT
