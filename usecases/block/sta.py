#!/usr/bin/env python3
"""OpenSTA on the routed block at every Liberty corner of the library.

The corners are the library's own: every lib/lib/budrift_C.lib that has its SI
twin budrift_si_C.lib is corner C (tt, ss, ff). For each corner one `sta` run
reads both Liberty files, links the routed netlist, reads the OpenRCX
parasitics (SPEF) and the block's SDC, and reports the worst setup and hold
slack and the worst setup path (of every path group, sorted by slack: the first).

Usage: sta.py --netlist block_final.v --spef block.spef --sdc block.sdc --top T
              --lib-dir lib/lib --out sta.json
sta.json: {"corners": {C: {"libs": [...], "setup_slack_ns", "hold_slack_ns",
"path_slack_ns", "startpoint", "endpoint", "path": [instance (master)...],
"errors", "warnings", "report"}}, "logs": {C: sta log}}. Exit 0 when every corner reported a path with no
error and no warning, 1 otherwise. Exit 2, one line on stderr and no sta.json, when it cannot judge: an input
missing, an `sta` run that stops (exit not 0: a Liberty, netlist, SPEF or SDC it cannot read, or killed), which
read as a corner's fault before, an `sta` that cannot be started, an internal error (verify/vcommon.py cli).
"""
import argparse
import glob
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

PROG = "sta.py"


def fail(path, msg):
    raise vc.VerifyError(f"{path}: {msg}")


def corners(lib_dir):
    """{corner: [row-cell lib, SI lib, other libs of the corner (the PFD's budrift_pfd_C.lib)]}
    from the file names: budrift_C.lib is corner C, budrift_X_C.lib its twins."""
    out = {}
    for path in sorted(glob.glob(os.path.join(lib_dir, "budrift_*.lib"))):
        m = re.fullmatch(r"budrift_([a-z0-9]+)\.lib", os.path.basename(path))
        if m:
            si = os.path.join(lib_dir, f"budrift_si_{m.group(1)}.lib")
            if not os.path.exists(si):
                fail(si, f"corner {m.group(1)} has no SI Liberty")
            more = sorted(p for p in glob.glob(os.path.join(lib_dir, f"budrift_*_{m.group(1)}.lib")) if p != si)
            out[m.group(1)] = [path, si] + more
    if not out:
        fail(lib_dir, "no budrift_<corner>.lib")
    return out


def script(corner, libs, a):
    """One corner: its two Liberty files, the routed netlist, SPEF and SDC."""
    lines = [f"read_liberty {{{os.path.abspath(lib)}}}" for lib in libs]
    lines += [f"read_verilog {{{os.path.abspath(a.netlist)}}}", f"link_design {a.top}",
              f"read_spef {{{os.path.abspath(a.spef)}}}", f"read_sdc {{{os.path.abspath(a.sdc)}}}",
              "report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
              "report_checks -path_delay max -sort_by_slack -fields {input_pin} -digits 4"]
    return "\n".join(lines) + "\n"


def run_corner(corner, libs, a):
    """Log of one `sta` run (a corner per run: this OpenSTA's multi-corner
    commands are scenes, and one run per corner keeps each corner's libraries
    alone in the link)."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(script(corner, libs, a))
    try:
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f.name], capture_output=True, text=True)
    finally:
        os.unlink(f.name)
    log = p.stdout + p.stderr
    # sta -exit ends 0 after the script, also with warnings; not 0: it stopped on an input it
    # could not read (its first Error names it) or was killed, and timed nothing
    if p.returncode != 0:
        why = (f"killed by signal {-p.returncode}" if p.returncode < 0 else
               next((ln for ln in log.splitlines() if ln.startswith("Error")), f"exit {p.returncode}"))
        fail(a.netlist, f"sta at corner {corner} stopped: {why}")
    return log


def number(m):
    return float(m.group(1)) if m and re.fullmatch(r"-?[\d.]+", m.group(1)) else None


def parse_corner(text, libs):
    """The numbers of one corner's `sta` log."""
    path = text[text.find("Startpoint:"):] if "Startpoint:" in text else ""
    nxt = path.find("Startpoint:", 1)         # the worst path only (one per path group, by slack)
    path = path[:nxt] if nxt > 0 else path
    start = re.search(r"^Startpoint: (\S+)", path, re.M)
    end = re.search(r"^Endpoint: (\S+)", path, re.M)
    cells = re.findall(r"^\s*[-\d.]+\s+[-\d.]+\s+[\^v]\s+(\S+)/\S+ \((\w+)\)", path, re.M)
    return {
        "libs": [os.path.basename(p) for p in libs],
        "setup_slack_ns": number(re.search(r"^worst slack max (\S+)", text, re.M)),
        "hold_slack_ns": number(re.search(r"^worst slack min (\S+)", text, re.M)),
        "path_slack_ns": number(re.search(r"^\s*(-?[\d.]+)\s+slack", path, re.M)),
        "startpoint": start.group(1) if start else None,
        "endpoint": end.group(1) if end else None,
        "path": [f"{i} ({m})" for i, m in dict.fromkeys(cells)],
        "errors": re.findall(r"^Error[^\n]*", text, re.M),
        "warnings": re.findall(r"^Warning[^\n]*", text, re.M),
        "report": path.strip(),
    }


def run(a):
    for path in (a.netlist, a.spef, a.sdc):
        if not os.path.isfile(path):
            fail(path, "not found")
    libs = corners(a.lib_dir)
    logs = {c: run_corner(c, libs[c], a) for c in sorted(libs)}
    res = {"corners": {c: parse_corner(logs[c], libs[c]) for c in sorted(libs)}, "logs": logs}
    tmp = a.out + ".tmp"
    with open(tmp, "w") as fh:
        json.dump(res, fh, indent=1)
    os.replace(tmp, a.out)
    ok = all(not c["errors"] and not c["warnings"] and c["path_slack_ns"] is not None and c["setup_slack_ns"] is not None
             for c in res["corners"].values())
    for c, r in res["corners"].items():
        print(f"sta {c}: setup {r['setup_slack_ns']} ns, hold {r['hold_slack_ns']} ns, {r['startpoint']} -> {r['endpoint']}")
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(prog=PROG)
    for k in ("--netlist", "--spef", "--sdc", "--top", "--lib-dir", "--out"):
        ap.add_argument(k, required=True)
    a = ap.parse_args()
    return vc.cli(PROG, a.netlist, run, a)


if __name__ == "__main__":
    sys.exit(main())
