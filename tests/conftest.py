import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
TOOL = os.path.join(BUILD, "tool", "budrift")
VENV_BIN = os.path.join(ROOT, ".venv", "bin")
Z3 = os.path.join(VENV_BIN, "z3")
PY = os.path.join(VENV_BIN, "python")


def library_cells(root=ROOT):
    """Every cell of the library: cells/NAME/NAME.cell under root."""
    return sorted(d for d in os.listdir(os.path.join(root, "cells"))
                  if os.path.exists(os.path.join(root, "cells", d, d + ".cell")))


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


def shift_lef_pin(text, macro, pin, dx_nm, dy_nm):
    """LEF text with every RECT of MACRO's PIN moved by (dx, dy) nm: a pin moved off
    its grid in the solver's output (the negative tests of use case 5 of
    the specification (Budrift — what the library is and what it must prove))."""
    import re
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n",
                  text, re.S | re.M)
    assert m, f"no PIN {pin} in MACRO {macro}"
    body = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                  lambda r: "RECT %.3f %.3f %.3f %.3f" % (
                      float(r.group(1)) + dx_nm / 1000, float(r.group(2)) + dy_nm / 1000,
                      float(r.group(3)) + dx_nm / 1000, float(r.group(4)) + dy_nm / 1000), m.group(1))
    return text[:m.start(1)] + body + text[m.end(1):]


def openroad_reads_lef(lef, macro, tmp_path, extra_tcl=""):
    """OpenROAD's output after reading the kit's tech LEF and `lef` (no warning, no error) and
    printing "M <type> <width> <height> <pins>" of MACRO `macro`, then running extra_tcl (the
    master is $m)."""
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    f = tmp_path / "r.tcl"
    f.write_text(f"read_lef {tech}\nread_lef {lef}\nset m [[lindex [[ord::get_db] getLibs] end] findMaster {macro}]\n"
                 "puts \"M [$m getType] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\"\n" + extra_tcl)
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True, text=True,
                       timeout=120, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not [ln for ln in out.splitlines() if "WARNING" in ln or "ERROR" in ln], out
    return out


def tech_pitch_nm(layer):
    """Routing pitch of `layer` from the kit's tech LEF (nm)."""
    import re
    lef = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    block = re.search(rf"LAYER {layer}\b(.*?)END {layer}", open(lef).read(), re.S).group(1)
    return round(float(re.search(r"^\s*PITCH\s+([\d.]+)", block, re.M).group(1)) * 1000)


PREFLIGHT = os.path.join(ROOT, "preflight.sh")


def preflight(env=None, cwd=None):
    """preflight.sh's verdict: every tool, kit file and setting the build and the suites call
    (the one list: make and .ci/run run the same script)."""
    return subprocess.run(["bash", PREFLIGHT], capture_output=True, text=True, env=env, cwd=cwd, timeout=120)


def path_without(command, bin_dir):
    """A PATH that holds every command of this PATH but `command`: bin_dir gets a link to the
    first of each name on PATH (so the rest resolves as before)."""
    os.makedirs(bin_dir, exist_ok=True)
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            f = os.path.join(d, name)
            link = os.path.join(bin_dir, name)
            if name != command and os.access(f, os.X_OK) and not os.path.isdir(f) and not os.path.lexists(link):
                os.symlink(f, link)
    assert not shutil.which(command, path=str(bin_dir)), command
    return str(bin_dir)


def stand_in(tmp_path, name, body, env=None):
    """env (default: this process's) whose PATH finds first a stand-in `name`, a /bin/sh
    script of `body` in tmp_path/bin: a tool that crashes, says nothing or writes junk."""
    env = dict(os.environ if env is None else env)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    (bin_dir / name).write_text("#!/bin/sh\n" + body + "\n")
    (bin_dir / name).chmod(0o755)
    env["PATH"] = f"{bin_dir}:{env['PATH']}"
    return env


OPEN_MD = os.path.join(ROOT, "OPEN.md")
OPEN_LIST = load_module(os.path.join(ROOT, "release", "open_list.py"), "open_list")
MISS = "listed miss"   # the user property a MISS carries (terminal summary, JUnit XML)
LISTED = {}            # OPEN.md's listed misses: {test id: (figure, reason)}
COLLECTED = set()      # the ids of the tests and of the modules and classes collected


def suite_id(node):
    """A test's (or a module's, a class's) pytest id from the repository root, as OPEN.md's
    listed misses name it (whatever folder pytest runs from)."""
    rel = os.path.relpath(str(node.path), ROOT)
    return rel + ("::" + node.nodeid.split("::", 1)[1] if "::" in node.nodeid else "")


def pytest_sessionstart(session):
    """A missing tool or kit file is an error of the run, never a skip (nothing is skipped:
    a figure not met goes on OPEN.md); checked once, before any test runs.  The suites run
    every tool with PDK=ihp-sg13g2, so the check does too.  So is an OPEN.md whose listed
    misses cannot be read: a MISS needs its row."""
    p = preflight(env=dict(os.environ, PDK="ihp-sg13g2"))
    if p.returncode != 0:
        lines = p.stderr.strip().splitlines() or [f"preflight.sh exited {p.returncode} and said nothing"]
        raise pytest.UsageError("budrift tests: " + "; ".join(lines))
    try:
        with open(OPEN_MD, encoding="utf-8") as f:
            LISTED.update(OPEN_LIST.listed_misses(f.read()))
    except OSError as e:
        raise pytest.UsageError(f"budrift tests: {OPEN_MD}: {e.strerror}")
    except (UnicodeDecodeError, OPEN_LIST.OpenListError) as e:
        raise pytest.UsageError(f"budrift tests: {OPEN_MD}: {e}")


@pytest.hookimpl(wrapper=True)
def pytest_make_collect_report(collector):
    """Every module and class collected, and every test in it (a test id on the command line
    prunes the others only after this)."""
    rep = yield
    if rep.passed and isinstance(collector, (pytest.Module, pytest.Class)):
        COLLECTED.add(suite_id(collector))
        COLLECTED.update(suite_id(x) for x in rep.result if isinstance(x, pytest.Item))
    return rep


def pytest_configure(config):
    """The marker `heavy`, and the order pytest-xdist hands out the files of `--dist loadfile`:
    the collection's (heavy modules first, pytest_collection_modifyitems), not xdist's default
    of the most tests first, which started the file with the longest fixture (8 tests, ~100
    CPU-s) last on 2 workers, so that one file made the run's tail."""
    config.addinivalue_line("markers", "heavy: a module whose tests run kit DRC/LVS or ngspice for tens of "
                                       "CPU-s; the run starts it before the others")
    if hasattr(config.option, "loadscopereorder"):       # pytest-xdist's option (its default: reorder)
        config.option.loadscopereorder = False


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    """A listed miss that no test has is an error of the run (a stale row must not stand for a
    failure nobody sees): its file is gone, or its module (or class) was collected without it.
    Judged on every test of the modules collected, before -k selects; a module this run does
    not collect is not judged.  Then the tests of the modules marked heavy go first, every
    module's tests together and in their order (a stable sort): on a few workers a long file
    started last is the run's tail, one started first is filled around by the short ones."""
    stale = [t for t in LISTED if not os.path.isfile(os.path.join(ROOT, t.split("::")[0]))
             or (t.rsplit("::", 1)[0] in COLLECTED and t not in COLLECTED)]
    if stale:
        raise pytest.UsageError(f"budrift tests: {OPEN_MD}: listed miss {stale[0]} is no test of the suite"
                                + (f" (and {len(stale) - 1} more)" if len(stale) > 1 else "") + ": remove its row")
    items[:] = sorted(items, key=lambda item: item.get_closest_marker("heavy") is None)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A skipped test fails the run: nothing may be skipped silently, an expected failure
    (xfail, which reports as skipped, or passes as XPASS) included: a figure not met goes on
    OPEN.md instead.  A test that OPEN.md lists as a miss: its failure is a MISS (passed, with
    the property MISS = "ID: figure: reason (fails: first line of the failure)", printed at the
    end of the run); its passing fails the run until its row leaves.  Only a failed assertion
    of the test's own call is a MISS: an error in its setup, or any other exception, fails the
    run (the check did not run to its verdict)."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped or hasattr(rep, "wasxfail"):
        what = "marked xfail" if hasattr(rep, "wasxfail") else "skipped"
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: {what}, which this suite does not allow ({rep.longrepr})"
        return
    tid = suite_id(item)
    if rep.when != "call" or tid not in LISTED:
        return
    if rep.passed:
        rep.outcome = "failed"
        rep.longrepr = f"{tid}: listed in OPEN.md's listed misses but passes: remove its row"
        return
    if not call.excinfo.errisinstance(AssertionError):
        rep.sections.append(("listed miss", f"{tid} is listed in OPEN.md, but a MISS is a check that ran and "
                             f"failed: this one raised {call.excinfo.typename}"))
        return
    figure, reason = LISTED[tid]
    crash = getattr(rep.longrepr, "reprcrash", None)
    fails = (crash.message if crash else str(rep.longrepr)).strip().splitlines()[0]
    miss = (MISS, f"{tid}: {figure}: {reason} (fails: {fails})")
    item.user_properties.append(miss)   # the test's last report carries it into the JUnit XML
    rep.user_properties.append(miss)
    rep.outcome, rep.longrepr = "passed", None


def miss_of(report):
    return next((v for k, v in getattr(report, "user_properties", []) if k == MISS), None)


def pytest_report_teststatus(report):
    """A MISS counts as "missed" (letter M), neither passed nor failed."""
    if report.when == "call" and miss_of(report):
        return "missed", "M", "MISS"


def pytest_terminal_summary(terminalreporter):
    """The listed misses that failed as listed, "MISS ID: figure: reason (fails: ...)" one
    line each, and the planted bugs' verdicts, one line each, at the end of the run: a test
    that applies a planted bug (tests/patches/) records what its check said with
    record_property("planted", "FILE: verdict, margin"); the reports leave them to the tests.
    Under pytest-xdist this runs on the controller, from the reports the workers sent."""
    misses = [miss_of(rep) for rep in terminalreporter.stats.get("missed", [])]
    if misses:
        terminalreporter.write_sep("=", f"listed misses (OPEN.md): {len(misses)} failed as listed")
        for m in sorted(misses):
            terminalreporter.write_line(f"MISS {m}")
    lines = sorted({v for key in ("passed", "failed", "missed") for rep in terminalreporter.stats.get(key, [])
                    for k, v in getattr(rep, "user_properties", []) if k == "planted"})
    if lines:
        terminalreporter.write_sep("=", f"planted bugs: {len(lines)} verdicts")
        for ln in lines:
            terminalreporter.write_line(ln)
