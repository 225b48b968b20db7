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


def load_module(path, name):
    """Import a script by its path under a unique name: several folders hold a
    report.py, and `sys.path` + `import report` would hand every test the first one."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
