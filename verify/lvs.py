#!/usr/bin/env python3
"""Budrift LVS runner: the IHP SG13G2 kit's KLayout LVS against a CDL written as source.

Run with the project venv python or $PYTHON_EXE (either has klayout.db):
    .venv/bin/python verify/lvs.py --gds G --cdl C --top T --out DIR
                                   [--implicit-nets VSS] [--timeout S]

It runs  $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
         --layout=G --netlist=C --topcell=T --run_dir=... --run_mode=deep
The kit runner exits 0 even on a mismatch, so the verdict is taken from BOTH
the kit log ("Congratulations! Netlists match." / "ERROR : Netlists don't
match", which also covers the deck's missing-top-port check) and the lvsdb
cross reference (klayout.db.LayoutVsSchematic); they must agree.

CDL style accepted (what the kit's CDL reader takes, cf. libs.ref/sg13g2_stdcell/cdl):
    .SUBCKT name pins...           (*.PININFO optional)
    MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1     (m=1 optional)

Outputs (moved into DIR only when there is a verdict):
    DIR/lvs.json {"cell","match","status","layout_devices","schematic_devices",
                  "mismatches":[...],...}
    DIR/lvs_run/ the kit's run directory (lvsdb, extracted netlist, logs)
Exit: 0 match, 1 mismatch, 2 input/tool error (one line on stderr).
"""
import argparse
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True  # keep verify/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcommon as vc  # noqa: E402

PROG = "lvs.py"
MATCH_LOG = "Congratulations! Netlists match."
MISMATCH_LOG = "ERROR : Netlists don't match"


def check_cdl(path, top):
    text = vc.check_text_file(path, "CDL netlist")
    subs = vc.parse_subckts(text)
    if not subs:
        raise vc.VerifyError(f"{path}: no .SUBCKT found in CDL")
    if vc.find_subckt(subs, top) is None:
        raise vc.VerifyError(f"{path}: no .SUBCKT {top} in CDL (has: {', '.join(list(subs)[:8])})")
    return subs


def flat_devices(circuit, depth=0):
    """Number of devices in the circuit, its subcircuits expanded."""
    if circuit is None or depth > 64:
        return 0
    n = len(list(circuit.each_device()))
    for sc in circuit.each_subcircuit():
        n += flat_devices(sc.circuit_ref(), depth + 1)
    return n


def _name(o):
    if o is None:
        return None
    return o.expanded_name() if hasattr(o, "expanded_name") else o.name()


def pair_mismatches(xref, cp, cname):
    """The net, device, pin and subcircuit pairs of circuit pair cp that do not match
    (a device that matches with a parameter warning counts as a mismatch)."""
    mismatches = []
    for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                     ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
        for p in it:
            s = str(p.status()).split(".")[-1]
            if s not in ("Match", "MatchWithWarning"):
                mismatches.append({"circuit": cname, "kind": kind,
                                   "layout": _name(p.first()), "schematic": _name(p.second()),
                                   "status": s})
            elif s == "MatchWithWarning" and kind == "device":
                mismatches.append({"circuit": cname, "kind": kind + "-parameters",
                                   "layout": _name(p.first()), "schematic": _name(p.second()),
                                   "status": s})
    return mismatches


def xref_report(lvsdb_path, top):
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb_path))
    except Exception as e:
        raise vc.VerifyError(f"{lvsdb_path}: cannot read lvsdb ({str(e).splitlines()[0]})")
    xref = lvs.xref()
    if xref is None:
        raise vc.VerifyError(f"{lvsdb_path}: lvsdb holds no cross reference (comparison did not run)")

    circuits, mismatches, top_status = [], [], None
    ldev = sdev = 0
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        st = str(cp.status()).split(".")[-1]
        cname = (a.name if a else None) or (b.name if b else None)
        circuits.append({"layout": a.name if a else None,
                         "schematic": b.name if b else None, "status": st})
        is_top = cname is not None and cname.lower() == top.lower()
        if is_top:
            top_status = st
            ldev = flat_devices(a)
            sdev = flat_devices(b)
        mismatches += pair_mismatches(xref, cp, cname)
    return top_status, circuits, mismatches, ldev, sdev


def kit_lvs(gds, cdl, top, tmp, timeout, implicit_nets="", subject=None):
    """Run the kit's LVS (deep mode) of gds/top against cdl inside the staging dir tmp (its
    run dir is tmp/lvs_run). Returns (lvsdb path, the kit log's verdict (True: match), the
    kit log text, seconds)."""
    subject = subject or gds
    kit = vc.pdk_root()
    pyexe = vc.kit_python()
    run_lvs = kit / "libs.tech/klayout/tech/lvs/run_lvs.py"
    if not run_lvs.is_file():
        raise vc.VerifyError(f"{run_lvs}: kit LVS runner not found")
    run_dir = tmp / "lvs_run"
    run_dir.mkdir()
    gds = vc.plain_path(gds, tmp, "layout.gds")
    cmd = [pyexe, str(run_lvs), f"--layout={gds}", f"--netlist={Path(cdl).resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    if implicit_nets:
        cmd.append(f"--implicit_nets={implicit_nets}")
    proc, elapsed = vc.run_tool(cmd, "kit LVS", subject, timeout, env=vc.kit_env())
    (run_dir / "run_lvs.out").write_text(proc.stdout)
    if gds.name == "layout.gds" and gds.parent == tmp:     # plain_path's copy
        gds.unlink()

    lvsdb = run_dir / f"{gds.stem}.lvsdb"
    log = run_dir / f"{gds.stem}.log"
    logtext = log.read_text(errors="replace") if log.is_file() else ""
    if proc.returncode != 0 or not lvsdb.is_file() or not logtext:
        errs = [l for l in proc.stdout.splitlines() if "ERROR" in l]
        why = (errs[0] if errs else (proc.stdout.strip().splitlines() or ["no output"])[-1]).strip()
        raise vc.VerifyError(f"{subject}: kit LVS gave no result (exit {proc.returncode}): {why[:300]}")
    if MATCH_LOG in logtext:
        log_match = True
    elif MISMATCH_LOG in logtext:
        log_match = False
    else:
        raise vc.VerifyError(f"{log}: kit LVS log holds no comparison verdict")
    return lvsdb, log_match, logtext, elapsed


def log_notes(logtext):
    """The kit log's ERROR/WARNING lines (the first 20)."""
    return [l.split(" : ", 1)[-1].strip() for l in logtext.splitlines()
            if re.search(r"\b(ERROR|WARNING)\b", l)][:20]


def run(args):
    vc.check_gds(args.gds, args.top)
    check_cdl(args.cdl, args.top)

    with vc.staged(args.out) as tmp:
        cdl = Path(args.cdl).resolve()
        lvsdb, log_match, logtext, elapsed = kit_lvs(args.gds, cdl, args.top, tmp, args.timeout,
                                                     args.implicit_nets)
        top_status, circuits, mismatches, ldev, sdev = xref_report(lvsdb, args.top)
        if top_status is None:
            raise vc.VerifyError(f"{lvsdb}: top circuit '{args.top}' not in the cross reference")
        xref_match = top_status in ("Match", "MatchWithWarning") and not any(
            c["status"] not in ("Match", "MatchWithWarning") for c in circuits)
        notes = log_notes(logtext)
        # the log verdict also includes the deck's missing-top-port check,
        # so a clean cross reference with a failing log is a mismatch too
        match = log_match and xref_match
        if not match and xref_match:
            mismatches.append({"circuit": args.top, "kind": "top-level ports",
                               "layout": None, "schematic": None,
                               "status": "netlists agree but the deck's port-name check "
                                         "failed (missing or differently named pin label)"})
        result = {
            "cell": args.top,
            "match": match,
            "status": top_status,
            "log_verdict": "match" if log_match else "mismatch",
            "layout_devices": ldev,
            "schematic_devices": sdev,
            "mismatches": mismatches,
            "circuits": circuits,
            "log_notes": notes,
            "gds": str(Path(args.gds).resolve()),
            "cdl": str(cdl),
            "lvsdb": str(Path(args.out).resolve() / "lvs_run" / lvsdb.name),
            "extracted": str(Path(args.out).resolve() / "lvs_run" / f"{lvsdb.stem}_extracted.cir"),
            "implicit_nets": args.implicit_nets,
            "seconds": round(elapsed, 2),
        }
        vc.write_json(tmp / "lvs.json", result)
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, help="layout file (.gds)")
    ap.add_argument("--cdl", required=True, help="schematic CDL/SPICE netlist")
    ap.add_argument("--top", required=True, help="top cell / subckt name")
    ap.add_argument("--out", required=True, help="output directory")
    ap.add_argument("--implicit-nets", default="",
                    help="passed to the kit's --implicit_nets (e.g. VSS for a 2-row array whose "
                         "two VSS rails are joined only on the chip); off by default")
    ap.add_argument("--timeout", type=float, default=3600, help="seconds (default 3600)")
    args = ap.parse_args(argv)
    r = vc.cli(PROG, args.gds, run, args)
    print(status_line(r))
    return vc.EXIT_OK if r["match"] else vc.EXIT_FAIL


def status_line(r):
    if r["match"]:
        return f"LVS MATCH {r['cell']}: {r['layout_devices']} devices ({r['seconds']} s)"
    what = ", ".join(f"{m['kind']} {m['layout']}/{m['schematic']}:{m['status']}"
                     for m in r["mismatches"][:6]) or "; ".join(r["log_notes"][:3])
    return (f"LVS MISMATCH {r['cell']}: layout {r['layout_devices']} vs schematic "
            f"{r['schematic_devices']} devices; {what} ({r['seconds']} s)")


if __name__ == "__main__":
    sys.exit(main())
