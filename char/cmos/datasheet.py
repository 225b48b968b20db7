#!/usr/bin/env python3
"""One-page datasheets (PDF) for the row cells, and a Markdown index.

    datasheet.py --desc build/char_cmos/desc --libdir lib/lib --build build \
                 --out build/datasheets --md reports/datasheets.md [--jobs N]

Per cell: the layout rendered by KLayout (klayout.lay LayoutView with the
kit's sg13g2.lyp), the CDL written as source (the schematic), the measured numbers
at tt/ss/ff from the shipped Liberty files, and delay vs load at three
corners (input slew 0.0966 ns).  The Markdown index repeats the numbers.
The PFD (its own --lib-name budrift_pfd, 3x3 tables): delays of UP, rise from
A's edge and fall from B's (the reset); DN is the mirror image.
A number the Liberty should hold and does not (a cell's leakage, a logic cell's input
capacitance) ends the run with one line and exit 2 (verify/vcommon.py cli), never a 0.
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the layout picture)
import liberty   # noqa: E402
import verilog   # noqa: E402  (the mid point of a table, as in the Verilog)

CORNERS = [("tt", "1.20 V, 25 °C"), ("ss", "1.08 V, 125 °C"), ("ff", "1.32 V, −40 °C")]
PLOT_SLEW = 1          # 0.0966 ns of the kit's 7x7 (0.3294 ns of a 3x3)


def lib_cells(libdir, lib_name="budrift"):
    out = {}
    for c, _ in CORNERS:
        with open(os.path.join(libdir, f"{lib_name}_{c}.lib")) as f:
            lib = liberty.parse(f.read()).one("library")
        out[c] = {g.args[0]: g for g in lib.find("cell")}
    return out


def numbers(cell, seq=None):
    """Measured numbers of one Liberty cell group; of a flip-flop or latch the
    clock (enable) to Q arc, and its timing checks at the mid point."""
    if "cell_leakage_power" not in cell.attrs:      # characterize.py writes it for every cell
        raise vc.VerifyError(f"cell {cell.args[0]}: no cell_leakage_power in the Liberty")
    r = {"leak_pw": float(cell.attrs["cell_leakage_power"])}
    tabs = liberty.timing_tables(cell)
    if seq and seq["kind"] == "pfd":      # UP: rise from up_on's edge, fall from dn_on's (the reset)
        tabs = {key: t for key, t in tabs.items() if key[0] == seq["up"]}
    elif seq:
        clk = seq.get("clocked_on") or seq["enable"]
        tabs = {key: t for key, t in tabs.items() if key[:2] == (seq["q"], clk)}
        r["checks"] = {(pin, tt, kind): verilog.mid_point(t, verilog.MID_SLEW)[2]
                       for (pin, rel, tt, kind), t in liberty.constraint_tables(cell).items()}
    for (o, i, k), (i1, i2, v) in tabs.items():
        # the kit's 7x7 mid point 0.3294 ns, 0.0648 pF (as in the Verilog): in every grid we use
        a, b = verilog.nearest(i1, verilog.MID_SLEW), verilog.nearest(i2, verilog.MID_LOAD)
        r["slew"], r["load"] = i1[a], i2[b]
        r[k] = v[a][b]
        r["tab_" + k] = (i1, i2, v)
    for p in cell.find("pin"):
        if p.attrs.get("direction", "").strip('"') == "input" and "capacitance" in p.attrs:
            r["cin_ff"] = float(p.attrs["capacitance"]) * 1e3
    if "cell_rise" in r and "cin_ff" not in r:     # a logic cell: characterize.py measures its inputs
        raise vc.VerifyError(f"cell {cell.args[0]}: no input capacitance in the Liberty")
    return r


def page(name, desc, nums, build, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.image as mpimg
    png = os.path.join(out_dir, name + ".png")
    vc.render_png(os.path.join(build, "cells", name, name + ".gds"), png, 600, 900)
    fig = plt.figure(figsize=(8.27, 11.69))          # A4
    fn = ", ".join(f"{o} = {f}" for o, f in desc["functions"].items()) or "— (physical cell)"
    fig.text(0.06, 0.965, f"Budrift  {name}", fontsize=18, weight="bold")
    fig.text(0.06, 0.945,
             f"IHP SG13G2 {'CMOS block (assembled from row cells)' if desc.get('cdl') else 'row cell'} · function {fn} · {desc['width_um']:g} × "
             f"{desc['height_um']:g} µm = {desc['area']:.3f} µm² · kit counterpart "
             f"{desc.get('kit') or '—'}", fontsize=9)
    pins = ", ".join(f"{p} ({k})" for p, k in desc["pins"].items())
    fig.text(0.06, 0.93, f"pins: {pins}", fontsize=9)
    ax = fig.add_axes([0.04, 0.50, 0.40, 0.41])
    ax.imshow(mpimg.imread(png))
    ax.set_axis_off()
    ax.set_title("layout (KLayout, kit sg13g2.lyp)", fontsize=9)
    cdl = open(os.path.join(ROOT, desc.get("cdl", f"cells/{name}/{name}.cdl"))).read().strip()
    fig.text(0.48, 0.905, "schematic (CDL written as source)", fontsize=9, weight="bold")
    fig.text(0.48, 0.895, cdl, fontsize=6.5, family="monospace", va="top")
    # table
    rows, cols = [], ["corner"]
    tt = nums["tt"]
    logic = "cell_rise" in tt
    if logic:
        cols += ["delay rise ps", "delay fall ps", "tran rise ps", "tran fall ps",
                 "E int rise fJ", "E int fall fJ", "C in fF"]
    cols += ["leakage pW"]
    for c, cond in CORNERS:
        n = nums[c]
        row = [f"{c} ({cond})"]
        if logic:
            row += [f"{n['cell_rise'] * 1e3:.1f}", f"{n['cell_fall'] * 1e3:.1f}",
                    f"{n['rise_transition'] * 1e3:.1f}", f"{n['fall_transition'] * 1e3:.1f}",
                    f"{n['rise_power'] * 1e3:.2f}", f"{n['fall_power'] * 1e3:.2f}",
                    f"{n['cin_ff']:.2f}"]
        row.append(f"{n['leak_pw']:.1f}")
        rows.append(row)
    axt = fig.add_axes([0.05, 0.36, 0.90, 0.11])
    axt.set_axis_off()
    t = axt.table(cellText=rows, colLabels=cols, loc="center", cellLoc="center")
    t.auto_set_font_size(False)
    t.set_fontsize(7.5)
    t.scale(1, 1.5)
    t.auto_set_column_width(list(range(len(cols))))
    note = ("Measured with ngspice on the Magic-extracted layout (char/cmos/characterize.py);\n"
            "delay 50–50 %, transition 20–80 %, E int = Liberty internal energy per transition")
    if logic:
        note += f", at input slew {tt['slew']:g} ns and load {tt['load'] * 1e3:g} fF"
    if desc.get("sequential", {}).get("kind") == "pfd":
        s = desc["sequential"]
        note += (f";\ndelay rise = {s['up_on']} to {s['up']}, fall = {s['dn_on']} to {s['up']} (the reset; "
                 f"{s['dn']} is the mirror image); the reset pulse shows on the other output as a glitch")
    if "checks" in tt:
        clk = desc["sequential"].get("clocked_on") or desc["sequential"]["enable"]
        note += (f"; delays are {clk} to {desc['sequential']['q']}.\nTiming checks at tt (ps, mid point): "
                 + ", ".join(f"{pin} {tt_.replace('_', ' ')} {kind.split('_')[0]} {v * 1e3:.0f}"
                             for (pin, tt_, kind), v in sorted(tt["checks"].items())))
    fig.text(0.06, 0.465, note + ".", fontsize=7.5)
    if logic:
        axp = fig.add_axes([0.12, 0.06, 0.80, 0.26])
        for (c, _), col in zip(CORNERS, ("k", "tab:blue", "tab:red")):
            for k, ls in (("cell_rise", "-"), ("cell_fall", "--")):
                i1, i2, v = nums[c]["tab_" + k]
                axp.plot([x * 1e3 for x in i2], [y * 1e3 for y in v[PLOT_SLEW]], ls,
                         color=col, marker="o", ms=3, label=f"{c} {k.replace('cell_', '')}")
        axp.set_xlabel("load [fF]")
        axp.set_ylabel("delay [ps]")
        axp.set_title(f"delay vs load, input slew {i1[PLOT_SLEW]:g} ns", fontsize=9)
        axp.grid(True, alpha=0.3)
        axp.legend(fontsize=7, ncol=3)
    pdf = os.path.join(out_dir, name + ".pdf")
    fig.savefig(pdf)
    plt.close(fig)
    return pdf


def one(name, desc_dir, libdir, build, out_dir, lib_name="budrift"):
    with open(os.path.join(desc_dir, name + ".json")) as f:
        desc = json.load(f)
    cells = lib_cells(libdir, lib_name)
    nums = {c: numbers(cells[c][name], desc.get("sequential")) for c, _ in CORNERS}
    return page(name, desc, nums, build, out_dir), desc, nums


def markdown(results, lib_name="budrift"):
    pfd = [n for n, (_, d, _) in results.items() if d.get("sequential", {}).get("kind") == "pfd"]
    L = ["# Datasheets of the row cells" if lib_name == "budrift" else f"# Datasheet: {', '.join(sorted(results))}", "",
         "Generated by `char/cmos/datasheet.py` (`make datasheets`); the one-page PDFs "
         "are built in `build/datasheets/NAME.pdf` (not committed). Numbers from the "
         f"shipped `lib/lib/{lib_name}_{{tt,ss,ff}}.lib` (ngspice on the Magic-extracted "
         "layout). Delay/transition at input slew 0.3294 ns, load 64.8 fF "
         "(the kit's 7×7 mid point); tt = 1.20 V 25 °C, ss = 1.08 V 125 °C, "
         "ff = 1.32 V −40 °C." + (" PFD: delay rise = A to UP, fall = B to UP (the reset; DN is the "
                                 "mirror image); the reset pulse shows on the other output as a glitch that "
                                 "the Liberty statetable does not model." if pfd else ""), "",
         "| cell | function | size µm | area µm² | corner | delay rise ps | delay fall ps "
         "| tran rise ps | tran fall ps | C in fF | leakage pW |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (pdf, d, nums) in sorted(results.items()):
        fn = ", ".join(f"{o}={f}" for o, f in d["functions"].items()) or "—"
        for c, _ in CORNERS:
            n = nums[c]
            if "cell_rise" in n:
                t = (f"{n['cell_rise'] * 1e3:.1f} | {n['cell_fall'] * 1e3:.1f} | "
                     f"{n['rise_transition'] * 1e3:.1f} | {n['fall_transition'] * 1e3:.1f} | "
                     f"{n['cin_ff']:.2f}")
            else:           # a cell with no logic (tap, fill, decap, tie): no arcs, by design
                t = "– | – | – | – | –"
            head = (f"{name} | {fn} | {d['width_um']:g}×{d['height_um']:g} | {d['area']:.3f}"
                    if c == "tt" else " | | |")
            L.append(f"| {head} | {c} | {t} | {n['leak_pw']:.1f} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--desc", required=True)
    ap.add_argument("--libdir", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--lib-name", default="budrift", help="Liberty files LIBDIR/NAME_<corner>.lib")
    a = ap.parse_args(argv)
    return vc.cli("datasheet.py", a.md, run, a)


def run(a):
    os.makedirs(a.out, exist_ok=True)
    names = sorted(f[:-5] for f in os.listdir(a.desc) if f.endswith(".json"))
    with cf.ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {n: ex.submit(one, n, a.desc, a.libdir, a.build, a.out, a.lib_name) for n in names}
        results = {n: f.result() for n, f in futs.items()}
    with open(a.md + ".tmp", "w") as f:
        f.write(markdown(results, a.lib_name))
    os.replace(a.md + ".tmp", a.md)
    print(f"wrote {len(results)} datasheets in {a.out} and {a.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
