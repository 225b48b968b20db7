#!/usr/bin/env python3
"""Cross-check of one cell's Magic extraction (build/extract) against
klayout-pex 2.5D (CC mode): total capacitance per net and per net pair.
Substrate (kpex VSUBS, Magic's substrate node) is counted as VSS, as in Magic's
netlist.  `make kpex-check` (not part of `make` or `make test`)."""
import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def caps(path, alias):
    pair = defaultdict(float)
    txt = Path(path).read_text().replace("\n+", " ")
    for ln in txt.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "cC" and not f[0].lower().startswith(".c"):
            m = re.fullmatch(r"([0-9.eE+-]+)([fap]?)F?", f[3])
            if not m:
                continue
            v = float(m.group(1)) * UNIT.get(m.group(2), 1.0)
            a, b = (alias.get(n.upper(), n.upper()) for n in f[1:3])
            if a != b:
                pair[tuple(sorted((a, b)))] += v
    return pair


def per_net(pair):
    tot = defaultdict(float)
    for (a, b), v in pair.items():
        tot[a] += v
        tot[b] += v
    return tot


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--kpex", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl")
    ap.add_argument("--magic", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", required=True)
    a = ap.parse_args()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    cdl = a.cdl or f"cells/{a.cell}/{a.cell}.cdl"
    net = out / f"{a.cell}_kpex.spice"
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [os.path.abspath(a.kpex), "extract", "--pdk", "ihp-sg13g2", "--threads", "1", "--2.5D", "--mode", "CC",
           "--gds", os.path.abspath(a.gds), "--schematic", os.path.abspath(cdl), "--cell", a.cell,
           "--out-dir", "run", "--out-netlist", net.name]
    print("[kpex] " + " ".join(cmd), flush=True)
    with open(out / "kpex.log", "w") as log:
        r = subprocess.run(cmd, cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    if r.returncode or not net.exists():    # no extraction to compare: exit 2, as every checker (never 1)
        print(f"kpex_check.py: error: {out / 'kpex.log'}: kpex failed (exit {r.returncode})", file=sys.stderr)
        return 2
    alias = {"VSUBS": "VSS", "0": "VSS", "GND": "VSS"}
    mg, kp = caps(a.magic, alias), caps(net, alias)
    tm, tk = per_net(mg), per_net(kp)
    L = [f"# Extraction cross-check: {a.cell}, Magic (C only, cthresh 0) vs klayout-pex 2.5D (CC)", "",
         "Total capacitance per net (sum of every capacitor on the net; substrate counted as VSS).", "",
         "| net | Magic (fF) | kpex 2.5D (fF) | kpex/Magic − 1 |", "|---|---|---|---|"]
    # (a net or a pair without a capacitor in one netlist has none there: the extraction's own
    # result, 0, not a missing one)
    for n in sorted(set(tm) | set(tk)):
        m, k = tm.get(n, 0) * 1e15, tk.get(n, 0) * 1e15
        L.append(f"| {n} | {m:.3f} | {k:.3f} | {((k/m-1)*100 if m else float('nan')):+.1f} % |")
    L += ["", "| net pair | Magic (fF) | kpex 2.5D (fF) |", "|---|---|---|"]
    for p in sorted(set(mg) | set(kp)):
        L.append(f"| {p[0]}–{p[1]} | {mg.get(p,0)*1e15:.3f} | {kp.get(p,0)*1e15:.3f} |")
    Path(a.report).write_text("\n".join(L) + "\n")
    print("\n".join(L))
    return 0


if __name__ == "__main__":
    sys.exit(main())
