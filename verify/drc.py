#!/usr/bin/env python3
"""Budrift DRC runner: the IHP SG13G2 kit's KLayout DRC, main + extra rule sets.

Run with the project venv python or $PYTHON_EXE (either has klayout.db):
    .venv/bin/python verify/drc.py --gds G --top T --out DIR [--timeout S]

It runs  $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
         --path=G --topcell=T --run_dir=... --no_density
i.e. the main deck (ihp-sg13g2.drc, "main" table) AND the extra rule set
(rule_decks/sg13g2_maximal.drc, enabled because --disable_extra_rules is not
given).  Nothing else is switched off.  The kit merges the two reports into
<layout>_<top>_full.lyrdb and deletes the partial ones, so the split main/extra
is made by category name: a category that the extra deck outputs
(output("NAME", ...) in sg13g2_maximal.drc) counts as extra, every other one
as main (the two name sets are disjoint in the kit).

Outputs (moved into DIR only when the run produced a report):
    DIR/drc.json  {"cell","main","extra","total","categories":{name:count},...}
    DIR/drc_run/  the kit's run directory (full lyrdb + logs)
Exit: 0 clean, 1 violations, 2 input/tool error (one line on stderr).
"""
import argparse
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.dont_write_bytecode = True  # keep verify/ free of __pycache__
sys.path.insert(0, str(Path(__file__).resolve().parent))
import vcommon as vc  # noqa: E402

PROG = "drc.py"


def extra_rule_names(kit):
    deck = kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
    text = vc.check_text_file(deck, "kit extra DRC deck")
    names = set(re.findall(r"""output\(\s*["']([^"'#]+)["']""", text))
    if not names:
        raise vc.VerifyError(f"{deck}: found no output(...) rule names in the extra deck")
    return names


def count_lyrdb(path):
    """(root, {category: count}, [(category, cell, values text)]) of a KLayout report."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise vc.VerifyError(f"{path}: DRC report is not valid XML ({e})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise vc.VerifyError(f"{path}: not a KLayout report database")
    counts, listed = {}, []
    for item in items.findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'\"")
        counts[cat] = counts.get(cat, 0) + 1
        values = "\n".join((v.text or "") for v in item.iter("value"))   # e.g. "edge-pair: (x,y;x,y)/(...)"
        listed.append((cat, (item.findtext("cell") or "").strip(), values))
    return root, counts, listed


def kit_drc(gds, top, tmp, timeout, subject=None):
    """Run the kit's DRC (main + extra, density off) on gds/top inside the staging
    dir tmp (its run dir is tmp/drc_run).  Returns a dict with the merged report's
    root, counts, items, extra rule names, seconds and the main/extra split."""
    subject = subject or gds
    kit = vc.pdk_root()
    pyexe = vc.kit_python()
    run_drc = kit / "libs.tech/klayout/tech/drc/run_drc.py"
    if not run_drc.is_file():
        raise vc.VerifyError(f"{run_drc}: kit DRC runner not found")
    extra_names = extra_rule_names(kit)
    run_dir = tmp / "drc_run"
    run_dir.mkdir()
    gds_path = vc.plain_path(gds, tmp, "layout.gds")
    cmd = [pyexe, str(run_drc), f"--path={gds_path}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", "--run_mode=deep",
           # one KLayout thread per deck: multi-threaded runs of the kit's decks
           # segfault now and then (KLayout issue #1907, "iHP DRC causes segfaults
           # randomly"; CI lost array-drc si_inv_f1 to it twice in a row).  The
           # rules are the same; check_cells/make already run DRCs in parallel.
           "--density_thr=1"]
    proc, elapsed = vc.run_tool(cmd, "kit DRC", subject, timeout, env=vc.kit_env())
    (run_dir / "run_drc.out").write_text(proc.stdout)
    if gds_path.name == "layout.gds" and gds_path.parent == tmp:   # plain_path's copy
        gds_path.unlink()

    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if proc.returncode not in (0, 1) or len(reports) != 1:
        # KLayout's own reason (a crash prints "ERROR: Signal number: 11") is in
        # its per-deck log or the captured output, before run_drc's traceback
        text = proc.stdout + "".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
        lines = [l.strip() for l in text.splitlines() if l.strip()]
        bad = [l for l in lines if "Signal number" in l or l.startswith("ERROR")
               and "CalledProcessError" not in l and "generated an exception" not in l]
        why = (bad[0] if bad else (lines or ["no output"])[-1])
        raise vc.VerifyError(
            f"{subject}: kit DRC produced no merged main+extra report "
            f"(exit {proc.returncode}): {why[:300]}")
    root, counts, items = count_lyrdb(reports[0])
    top_in_db = (root.findtext("top-cell") or "").strip()
    if top_in_db and top_in_db != top:
        raise vc.VerifyError(f"{reports[0]}: report is for cell '{top_in_db}', not '{top}'")
    # sanity: both decks ran (the merged db holds categories of both)
    cats = {(c.findtext("name") or "").strip().strip("'\"") for c in root.iter("category")}
    if not (cats & extra_names) or not (cats - extra_names):
        raise vc.VerifyError(f"{reports[0]}: report does not hold both main and extra rule categories")
    total = sum(counts.values())
    if (proc.returncode == 0) != (total == 0):
        raise vc.VerifyError(
            f"{reports[0]}: kit DRC exit code {proc.returncode} disagrees with {total} counted violations")
    return {"root": root, "counts": counts, "items": items, "extra_names": extra_names,
            "seconds": round(elapsed, 2), "report": reports[0], "generator": (root.findtext("generator") or "").strip()}


def summary(cell, counts, extra_names, gds, report, seconds, generator, **more):
    """The drc.json of one cell."""
    main = sum(n for c, n in counts.items() if c not in extra_names)
    extra = sum(n for c, n in counts.items() if c in extra_names)
    return {"cell": cell, "main": main, "extra": extra, "total": main + extra,
            "categories": dict(sorted(counts.items())),
            "extra_categories": sorted(c for c in counts if c in extra_names),
            "gds": str(Path(gds).resolve()), "report": str(report),
            "options": "--no_density (main + extra rule sets)", "seconds": seconds,
            "generator": generator, **more}


def run(args):
    vc.check_gds(args.gds, args.top)
    with vc.staged(args.out) as tmp:
        k = kit_drc(args.gds, args.top, tmp, args.timeout)
        result = summary(args.top, k["counts"], k["extra_names"], args.gds,
                         Path(args.out).resolve() / "drc_run" / k["report"].name, k["seconds"], k["generator"])
        vc.write_json(tmp / "drc.json", result)
    return result


def status_line(r):
    worst = sorted(r["categories"].items(), key=lambda kv: -kv[1])[:5]
    detail = (" [" + ", ".join(f"{k}:{v}" for k, v in worst) + "]") if worst else ""
    status = "CLEAN" if r["total"] == 0 else "VIOLATIONS"
    return (f"DRC {status} {r['cell']}: main={r['main']} extra={r['extra']} total={r['total']}"
            f"{detail} ({r['seconds']} s)")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True, help="layout file (.gds)")
    ap.add_argument("--top", required=True, help="top cell name")
    ap.add_argument("--out", required=True, help="output directory")
    ap.add_argument("--timeout", type=float, default=3600, help="seconds (default 3600)")
    args = ap.parse_args(argv)
    r = vc.cli(PROG, args.gds, run, args)
    print(status_line(r))
    return vc.EXIT_OK if r["total"] == 0 else vc.EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
