"""What `make` regenerates equals what git holds: the reports and the shipped views
(the specification (Budrift — what the library is and what it must prove), section
"The CI contract": "The committed LEF and Liberty equal the regenerated ones").

`make` overwrites lib/ (LEF, Liberty tt/ss/ff of the row cells and of the SI cells,
Verilog, CDL) and reports/ (every report and plot but reports/ci_time.md, which is written
from a CI run, not by make); this compares every such file byte for byte with git's
committed blob (`git show HEAD:path`), never with a file written in the same run, so a
report that carries anything of its run (a run time, a worker count) fails on a fresh
clone's build. A file that differs, that git holds but make did not write, or that make
wrote but git does not hold, gives one line: the file, the first differing line number and
both lines (shortened around the first differing character). And no committed report
names a figure of the machine or the run (run time, wall time, worker count, CPU time,
date, absolute path).

NEGATIVE: the same comparison on a copy of the committed views (reports) with one byte
(one run time) changed reports exactly that file and line, and nothing else; each
run-figure pattern is found in a report line that carries it.
"""
import os
import re
import subprocess

import pytest

from conftest import ROOT

VIEWS_DIR = "lib"
# what make writes there (the contract names each kind)
KINDS = (".lef", ".lib", ".v", ".cdl")
REPORTS_DIR = "reports"
# written from a CI run (`.ci/stage_times.py` on a fresh clone's recipe times), not by make
NOT_BY_MAKE = ("reports/ci_time.md",)
SHOW = 60       # characters of each line shown in a failure line
# what a committed report may not say: a figure of the machine or of the run
RUN_FIGURES = {
    "a check's run time": r"\(\d+(?:\.\d+)? s\)",
    "seconds of a run": r"\d s (?:wall|of ngspice|of CPU)\b",
    "wall time": r"\bwall[- ]?(?:time|clock)\b|\bs wall\b",
    "a worker count": r"\bon \d+ (?:workers|jobs|cores|CPUs?|threads)\b",
    "how long it took": r"\bin \d+(?:\.\d+)? ?(?:s|ms|min|seconds|minutes)\b",
    "CPU time": r"\bCPU[- ](?:s|sec|seconds|min|minutes|time)\b",
    "a date": r"\b(?:19|20)\d\d-\d\d-\d\d\b",
    "an absolute path": r"(?:/home|/tmp|/work|/root)/",
    # any other time: a number of seconds, minutes or hours standing alone ("~25 s", not "Metal2 min-area")
    "a time": r"(?<![\w.])\d+(?:\.\d+)? ?(?:s|sec|seconds|min|minutes|h|hours)\b(?!-)",
}


def git(*args):
    p = subprocess.run(["git", "-C", ROOT, *args], capture_output=True)
    assert p.returncode == 0, f"git {' '.join(args)}: {p.stderr.decode(errors='replace').strip()}"
    return p.stdout


def committed_files(folder, kinds=("",), skip=(), rev="HEAD"):
    """Paths (relative to the root) of the committed files under folder whose names end in
    one of kinds ("": any), but those in skip."""
    names = git("ls-tree", "-r", "--name-only", rev, "--", folder).decode().split("\n")
    return sorted(n for n in names if n and n.endswith(kinds) and n not in skip)


def disk_files(base, folder, kinds=("",), skip=()):
    out = []
    for d, _, files in os.walk(os.path.join(base, folder)):
        out += [os.path.relpath(os.path.join(d, f), base) for f in files if f.endswith(kinds)]
    return sorted(p for p in out if p not in skip)


def shorten(line, col):
    """The line around column col, at most SHOW characters, repr-quoted (shows \\r, tabs)."""
    a = max(0, col - SHOW // 2)
    s = line[a:a + SHOW]
    return ("..." if a else "") + repr(s) + ("..." if a + SHOW < len(line) else "")


def first_difference(committed, current):
    """None when equal, else (line number from 1, committed line, current line, column).
    A missing line (one file shorter) is given as '<end of file>'."""
    if committed == current:
        return None
    a = committed.decode("utf-8", "replace").split("\n")
    b = current.decode("utf-8", "replace").split("\n")
    for k in range(max(len(a), len(b))):
        la = a[k] if k < len(a) else None
        lb = b[k] if k < len(b) else None
        if la != lb:
            col = next((i for i, (x, y) in enumerate(zip(la or "", lb or "")) if x != y),
                       min(len(la or ""), len(lb or "")))
            return k + 1, la, lb, col
    # same text after decoding (an invalid byte replaced on both sides): the first byte
    off = next(i for i, (x, y) in enumerate(zip(committed + b"\0", current + b"\1")) if x != y)
    line = committed[:off].count(b"\n") + 1
    return line, "<bytes differ>", "<bytes differ>", 0


def compare(base, folder, kinds=("",), skip=(), rev="HEAD"):
    """One line per file under base/folder that differs from git's blob at rev (empty: all equal)."""
    want, have = committed_files(folder, kinds, skip, rev), disk_files(base, folder, kinds, skip)
    lines = [f"{p}: committed but not written by make" for p in want if p not in have]
    lines += [f"{p}: written by make but not committed" for p in have if p not in want]
    for p in want:
        if p not in have:
            continue
        with open(os.path.join(base, p), "rb") as f:
            diff = first_difference(git("show", f"{rev}:{p}"), f.read())
        if diff:
            n, la, lb, col = diff
            show = (lambda s: "<end of file>" if s is None else shorten(s, col))
            lines.append(f"{p}: line {n}: committed {show(la)} | regenerated {show(lb)}")
    return lines


def compare_views(base):
    return compare(base, VIEWS_DIR, KINDS)


def compare_reports(base):
    return compare(base, REPORTS_DIR, skip=NOT_BY_MAKE)


def test_regenerated_views_equal_committed():
    want = committed_files(VIEWS_DIR, KINDS)
    # the contract's views are all committed: LEF, CMOS and SI Liberty per corner, Verilog, CDL
    for p in ["lib/lef/budrift.lef", "lib/cdl/budrift.cdl", "lib/verilog/budrift.v", "lib/verilog/budrift_si.v"] + \
             [f"lib/lib/budrift{s}_{c}.lib" for s in ("", "_si") for c in ("tt", "ss", "ff")]:
        assert p in want, f"{p} is not committed"
    lines = compare_views(ROOT)
    assert not lines, "regenerated views differ from the committed ones:\n" + "\n".join(lines)


def test_damaged_copy_is_reported_at_its_line(tmp_path):
    """NEGATIVE: the committed views copied out of git, one byte changed in one Liberty
    value: exactly that file and line are reported."""
    for p in committed_files(VIEWS_DIR, KINDS):
        dst = tmp_path / p
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_bytes(git("show", f"HEAD:{p}"))
    assert compare_views(str(tmp_path)) == []           # the undamaged copy is equal
    victim = "lib/lib/budrift_si_tt.lib"
    data = bytearray((tmp_path / victim).read_bytes())
    lines = data.split(b"\n")
    k = next(i for i, ln in enumerate(lines) if b"cell_rise" in ln)   # first delay table
    off = sum(len(ln) + 1 for ln in lines[:k]) + lines[k].index(b"values") + len('values ("')
    data[off] = ord("9") if data[off] != ord("9") else ord("8")
    (tmp_path / victim).write_bytes(bytes(data))
    got = compare_views(str(tmp_path))
    assert len(got) == 1 and got[0].startswith(f"{victim}: line {k + 1}: committed "), got
    # and a file the build writes that git does not hold
    (tmp_path / "lib/lib/extra.lib").write_text("library (x) {}\n")
    assert "lib/lib/extra.lib: written by make but not committed" in compare_views(str(tmp_path))


def test_rebuilt_reports_equal_committed():
    """A fresh clone's make leaves reports/ as git holds it (the reports carry nothing of
    the run that wrote them)."""
    want = committed_files(REPORTS_DIR, skip=NOT_BY_MAKE)
    for p in ["reports/cells.md", "reports/dco.md", "reports/tdc.md", "reports/phase_detect.md", "reports/si_cells.md"]:
        assert p in want, f"{p} is not committed"
    lines = compare_reports(ROOT)
    assert not lines, "rebuilt reports differ from the committed ones:\n" + "\n".join(lines)


def copy_committed(folder, dst_root):
    for p in committed_files(folder):
        dst = dst_root / p
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_bytes(git("show", f"HEAD:{p}"))


def test_a_report_with_a_run_time_is_reported_at_its_line(tmp_path):
    """NEGATIVE: the committed reports copied out of git; a DRC verdict given its run time
    again (what the DCO report wrote before) is reported at exactly that file and line; a
    changed reports/ci_time.md is not (CI writes it), and a report make wrote that git does
    not hold is."""
    copy_committed(REPORTS_DIR, tmp_path)
    assert compare_reports(str(tmp_path)) == []         # the undamaged copy is equal
    victim = tmp_path / "reports/dco.md"
    lines = victim.read_text().split("\n")
    k = next(i for i, ln in enumerate(lines) if ln.startswith("| drc ring | `DRC CLEAN"))
    lines[k] = lines[k].replace("total=0`", "total=0 (51.33 s)`")
    victim.write_text("\n".join(lines))
    (tmp_path / "reports/ci_time.md").write_text("# CI time\n\nanother run\n")
    got = compare_reports(str(tmp_path))
    assert len(got) == 1 and got[0].startswith(f"reports/dco.md: line {k + 1}: committed "), got
    (tmp_path / "reports/extra.md").write_text("# a report git does not hold\n")
    assert "reports/extra.md: written by make but not committed" in compare_reports(str(tmp_path))
    (tmp_path / "reports/dco.md").unlink()
    assert "reports/dco.md: committed but not written by make" in compare_reports(str(tmp_path))


def run_figures(base):
    """Every line of a committed report under base (ci_time.md aside) that names a figure of
    the machine or the run: [(file, line number, what)]."""
    out = []
    for p in committed_files(REPORTS_DIR, (".md",), NOT_BY_MAKE):
        f = os.path.join(base, p)
        if not os.path.exists(f):
            continue
        with open(f, encoding="utf-8", errors="replace") as fh:
            for k, line in enumerate(fh, 1):
                out += [(p, k, what) for what, pat in RUN_FIGURES.items() if re.search(pat, line, re.I)]
    return out


def test_no_report_names_a_figure_of_the_run():
    finds = run_figures(ROOT)
    assert not finds, "\n".join(f"{p}:{k}: {what}" for p, k, what in finds)


@pytest.mark.parametrize("what,line", [
    ("a check's run time", "| lvs ring | `LVS MATCH si_dco_ring: 61 devices (11.87 s)` |"),
    ("seconds of a run", "Simulation: cascoded ring 323 s wall, 646 s of ngspice on 2 jobs."),
    ("wall time", "Simulation wall time 291 s on 2 jobs."),
    ("a worker count", "Run: 36 ngspice decks on 2 workers (`make` target `reports/phase_detect.md`)."),
    ("how long it took", "Generated by `make` (`char/si/analog.py` → `char/si/report.py analog`) in 4 s."),
    ("CPU time", "| cell | solve (CPU s) |"),
    ("a date", "Measured on 2026-12-17."),
    ("an absolute path", "Every cell is its netlist (`/work/main/build/extract/NAME/NAME.spice`)."),
    ("a time", "A ramp refined by bisection was ~160 transients of ~25 s."),
    ("a worker count", "Wall time 388 s on 4 jobs."),
])
def test_a_run_figure_in_a_scratch_report_is_found(tmp_path, what, line):
    """NEGATIVE: one line added to a committed report copied out of git (each a line a report
    carried, or could) is found, at that line, as that figure; the same line added to
    reports/ci_time.md is not looked at (CI writes its measured run there)."""
    copy_committed(REPORTS_DIR, tmp_path)
    victim = tmp_path / "reports/si_analog.md"

    def finds():
        got = run_figures(str(tmp_path))
        assert not [f for f in got if f[0] == "reports/ci_time.md"], got
        return [f for f in got if f[0] == "reports/si_analog.md"]
    assert finds() == []
    ci = tmp_path / "reports/ci_time.md"
    ci.write_text(ci.read_text() + line + "\n")
    assert finds() == []
    n = len(victim.read_text().splitlines())
    victim.write_text(victim.read_text() + line + "\n")
    got = finds()
    assert got and {(p, k) for p, k, _ in got} == {("reports/si_analog.md", n + 1)}, got
    assert what in {w for _, _, w in got}, got
