#!/usr/bin/env python3
"""Compare Liberty tables.

    compare.py OURS.lib REFERENCE.lib [--cells a,b] [--map ours=ref ...]
               [--rtol 0.05 --atol 0.002] [--md out.md]

Tables are compared at the index points present in OURS (the reference is
interpolated bilinearly if its indices differ).  A point fails when
|ours - ref| > atol + rtol * |ref|.  Exit status 1 when any point fails and
--check is given (a miss), else 0.  The report always lists mean/max relative difference per
(cell, arc, table) and the input capacitance and leakage.  Exit 2, one line on stderr and no
--md, when it cannot compare: a Liberty it cannot read, a cell of --map that is not in it, an
internal error (verify/vcommon.py cli).
"""
import argparse
import bisect
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "verify"))
import liberty  # noqa: E402
import vcommon as vc  # noqa: E402  (the checkers' exit policy)

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def load_cells(path, names=None):
    """{name: cell group} of a Liberty (every cell, or `names`); VerifyError naming the file
    for a Liberty that does not parse or lacks one of `names`."""
    text = vc.check_text_file(path, "Liberty")
    out = {}
    try:
        if names is None:
            lib = liberty.parse(text).groups[0]
            for c in lib.find("cell"):
                out[c.args[0]] = c
        else:
            for n in names:
                out[n] = liberty.parse(liberty.cell_block(text, n)).one("cell")
    except (liberty.LibertyError, KeyError, IndexError) as e:
        raise vc.VerifyError(f"{path}: not a Liberty of these cells ({type(e).__name__}: {e})")
    return out


def _interp1(xs, x):
    if len(xs) == 1:
        return 0, 0, 0.0
    j = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return j, j + 1, (x - xs[j]) / (xs[j + 1] - xs[j])


def lookup(tab, x, y):
    i1, i2, v = tab
    a, b, fa = _interp1(i1, x)
    if i2 == [None]:
        return v[a][0] * (1 - fa) + v[b][0] * fa
    c, d, fc = _interp1(i2, y)
    top = v[a][c] * (1 - fc) + v[a][d] * fc
    bot = v[b][c] * (1 - fc) + v[b][d] * fc
    return top * (1 - fa) + bot * fa


def compare_cell(ours, ref, kinds=DELAY_KINDS, rtol=0.05, atol=0.002):
    """[(key, kind, mean_rel, max_rel, n_fail, worst)] for tables present in both."""
    to, tr = liberty.timing_tables(ours), liberty.timing_tables(ref)
    rows = []
    for key in sorted(to):
        if key[2] not in kinds or key not in tr:
            continue
        i1, i2, v = to[key]
        rels, fails, worst = [], 0, None
        for a, x in enumerate(i1):
            for b, y in enumerate(i2):
                r = lookup(tr[key], x, y)
                o = v[a][b]
                rel = (o - r) / abs(r) if r else 0.0
                rels.append(rel)
                if abs(o - r) > atol + rtol * abs(r):
                    fails += 1
                if worst is None or abs(rel) > abs(worst[0]):
                    worst = (rel, x, y, o, r)
        rows.append((key, sum(abs(r) for r in rels) / len(rels), worst, fails, len(rels)))
    return rows


def pin_caps(cell):
    return {p.args[0]: float(p.attrs["capacitance"]) for p in cell.find("pin")
            if p.attrs.get("direction", "").strip('"') == "input" and "capacitance" in p.attrs}


def report(ours_path, ref_path, pairs, rtol, atol):
    ours = load_cells(ours_path)
    ref = load_cells(ref_path, [r for _, r in pairs])
    missing = sorted({o for o, _ in pairs} - set(ours))
    if missing:
        raise vc.VerifyError(f"{ours_path}: no cell {', '.join(missing)}")
    lines = [f"Ours: `{ours_path}`  \nReference: `{ref_path}`  \n"
             f"Tolerance for 'fail': |d| > {atol} + {rtol:.0%}·|ref|\n",
             "| cell | arc | table | mean abs diff | worst diff (at slew, load: ours vs ref) | points beyond tol |",
             "|---|---|---|---|---|---|"]
    total_fail = 0
    for o, r in pairs:
        for key, mean, worst, fails, n in compare_cell(ours[o], ref[r], rtol=rtol, atol=atol):
            rel, x, y, ov, rv = worst
            total_fail += fails
            lines.append(f"| {o} | {key[1]}→{key[0]} | {key[2]} | {mean:.1%} | "
                         f"{rel:+.1%} ({x:g} ns, {y:g} pF: {ov:.4g} vs {rv:.4g}) | {fails}/{n} |")
    lines += ["", "| cell | pin | capacitance ours [fF] | ref [fF] | leakage ours [pW] | ref [pW] |",
              "|---|---|---|---|---|---|"]
    for o, r in pairs:
        co, cr = pin_caps(ours[o]), pin_caps(ref[r])
        for p in co:
            lines.append(f"| {o} | {p} | {co[p] * 1e3:.3f} | {cr.get(p, float('nan')) * 1e3:.3f} | "
                         f"{float(ours[o].attrs['cell_leakage_power']):.1f} | "
                         f"{float(ref[r].attrs['cell_leakage_power']):.1f} |")
    return "\n".join(lines) + "\n", total_fail


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("ours")
    ap.add_argument("ref")
    ap.add_argument("--map", action="append", default=[],
                    help="ours=ref cell name pair (default: same names, all our cells)")
    ap.add_argument("--rtol", type=float, default=0.05)
    ap.add_argument("--atol", type=float, default=0.002)
    ap.add_argument("--md")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    return vc.cli("compare", a.ours, compare, a)


def compare(a):
    if a.map:
        pairs = [tuple(m.split("=", 1)) for m in a.map]
    else:
        pairs = [(n, n) for n in load_cells(a.ours)]
    text, fails = report(a.ours, a.ref, pairs, a.rtol, a.atol)
    print(text)
    if a.md:
        with open(a.md + ".tmp", "w") as f:
            f.write(text)
        os.replace(a.md + ".tmp", a.md)
    return 1 if (a.check and fails) else 0


if __name__ == "__main__":
    sys.exit(main())
