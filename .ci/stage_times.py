#!/usr/bin/env python3
"""Where CI's time goes: sums the recipe times that .ci/timed-shell recorded and the
pytest times of the JUnit file, per stage, into a short Markdown table.

Usage: stage_times.py --times build/ci/times.txt --junit build/ci/pytest.xml
                      --total SECONDS --cores N --out build/ci/times.md
A stage's span is its first recipe's start to its last recipe's end (stages overlap:
make runs them in parallel); job-min is the sum of its recipes' wall times, CPU-min the
user + system time of the processes they ran (what the cores actually spent).
"""
import argparse
import collections
import os
import sys
import xml.etree.ElementTree as ET

# target prefix -> stage, first match wins (targets as make names them)
STAGES = [
    ("ci/", "Debian packages and preflight"),
    (".venv/", "install (venv, z3-solver)"),
    ("build/tool/", "tool (C++ build)"),
    ("build/cells/", "layouts (z3 solves)"),
    ("verify", "kit DRC/LVS, arrays, pin access"),
    ("reports/cells.md", "kit DRC/LVS, arrays, pin access"),
    ("build/extract", "Magic extraction"),
    ("build/char_cmos", "CMOS Liberty (ngspice)"),
    ("build/char_pfd", "CMOS Liberty (ngspice)"),
    ("lib/lib/budrift_tt", "CMOS Liberty (ngspice)"),
    ("lib/lib/budrift_ss", "CMOS Liberty (ngspice)"),
    ("lib/lib/budrift_ff", "CMOS Liberty (ngspice)"),
    ("lib/verilog/budrift.v", "CMOS Liberty (ngspice)"),
    ("reports/compare_kit.md", "CMOS Liberty (ngspice)"),
    ("reports/datasheets.md", "datasheets"),
    ("reports/si_datasheets.md", "datasheets"),
    ("build/char_si", "SI rings, DC, ripple (ngspice)"),
    ("reports/si_cells.md", "SI rings, DC, ripple (ngspice)"),
    ("build/si_logic/char", "SI truth tables (ngspice)"),
    ("build/si_logic/lib", "SI Liberty (ngspice)"),
    ("lib/", "SI Liberty (ngspice)"),
    ("reports/si_", "SI Liberty (ngspice)"),
    ("build/si_analog", "SI analog cells (ngspice)"),
    ("build/tdc", "TDC use case"),
    ("reports/tdc", "TDC use case"),
    ("build/dco", "DCO use case"),
    ("reports/dco", "DCO use case"),
    ("build/pd", "phase-detector use case"),
    ("reports/phase", "phase-detector use case"),
    ("build/block", "routed block"),
    ("reports/block", "routed block"),
    ("build/synth/kitlib", "kit cells on our benches (ngspice)"),
    ("build/synth", "synthesized blocks"),
    ("reports/synth", "synthesized blocks"),
    ("test", "tests (ctest + pytest)"),
]


def stage_of(target):
    for prefix, stage in STAGES:
        if target.startswith(prefix):
            return stage
    return "other"


def read_times(path):
    spans = collections.defaultdict(lambda: [float("inf"), 0.0, 0.0, 0.0])
    t0 = float("inf")
    for ln in open(path):
        w = ln.split()
        if len(w) < 4:
            continue
        target, a, b = w[0], float(w[1]), float(w[2])
        cpu = float(w[4]) if len(w) > 4 else 0.0
        t0 = min(t0, a)
        s = spans[stage_of(target)]
        s[0], s[1], s[2], s[3] = min(s[0], a), max(s[1], b), s[2] + (b - a), s[3] + cpu
    return t0, spans


def read_junit(path):
    per_file = collections.Counter()
    for case in ET.parse(path).iter("testcase"):
        per_file[case.get("classname", "?").split(".")[-1] if "." in case.get("classname", "")
                 else case.get("classname", "?")] += float(case.get("time", 0))
    return per_file


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--times", required=True)
    ap.add_argument("--junit")
    ap.add_argument("--total", type=float, required=True)
    ap.add_argument("--cores", type=int, required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if not os.path.exists(a.times):
        sys.exit(f"stage_times: error: {a.times}: no recipe times recorded")
    t0, spans = read_times(a.times)
    L = [f"CI run: {a.total / 60:.1f} min wall on {a.cores} cores (`.ci/run`, limit 60 min, goal < 50).", "",
         "| stage | starts at (min) | ends at (min) | span (min) | job-min | CPU-min |", "|---|---|---|---|---|---|"]
    for stage, (s, e, busy, cpu) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        L.append(f"| {stage} | {(s - t0) / 60:.1f} | {(e - t0) / 60:.1f} | {(e - s) / 60:.1f} | {busy / 60:.1f} "
                 f"| {cpu / 60:.1f} |")
    total_cpu = sum(v[3] for v in spans.values())
    L += ["", f"CPU in all recipes: {total_cpu / 60:.1f} min (user + system of every process make started)."]
    if a.junit and os.path.exists(a.junit):
        per_file = read_junit(a.junit)
        L += ["", "pytest, slowest files (s): " + ", ".join(
            f"{f} {t:.0f}" for f, t in per_file.most_common(8))]
    text = "\n".join(L) + "\n"
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)
    print(text, end="")


if __name__ == "__main__":
    main()
