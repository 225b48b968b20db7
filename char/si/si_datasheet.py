#!/usr/bin/env python3
"""One-page datasheets (PDF) of the SI cells and their Markdown index.

    si_datasheet.py --libdir lib/lib --results build/si_logic/lib/results.json \
                 --analog build/si_analog/results.json --build build \
                 --out build/datasheets_si --md reports/si_datasheets.md [--jobs N]

Per cell, as the CMOS ones (char/cmos/datasheet.py): the layout rendered by KLayout
(klayout.lay with the kit's sg13g2.lyp), the schematic (the CDL written as source), the measured
table at tt/ss/ff from the shipped lib/lib/budrift_si_{tt,ss,ff}.lib, and the key plot: the
DC transfer at the three corners (libchar.py's dc runs on the extracted netlist).
The analog cells (char/si/analog.py: bias, cascode bias, DCO bank halves) get their measured
table and the bias line vs reference current, or the bank current vs code, instead.
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "char", "cmos"))
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the layout picture)
import liberty   # noqa: E402  (the same reader the tests use)

CORNERS = [("tt", "1.20 V, 25 °C"), ("ss", "1.08 V, 125 °C"), ("ff", "1.32 V, −40 °C")]
PT = 1                     # slew index of the table column (libchar SLEWS[1] = 0.15 ns)
sys.path.insert(0, HERE)
import analog  # noqa: E402  (the bank's code bits)
import cells as ct  # noqa: E402  (the cell table: the measured cells and their one-line descriptions)
LOGIC = ct.LIB_CELLS
SETUP_HOLD = ct.with_measure("setup_hold")
ANALOG = ct.ANALOG_CELLS
CELLS = LOGIC + ANALOG
DESC = {n: ct.CELLS[n].desc for n in CELLS}


PINS = {}   # filled from cells/NAME/NAME.cell


PININFO_DIR = {"I": "input", "O": "output", "B": "inout"}


def cell_pins(name):
    """'PIN (direction)' from cells/NAME/NAME.cell, or, for a cell assembled from library cells,
    from the *.PININFO line of its CDL (written as source)."""
    import re
    cellf = os.path.join(ROOT, "cells", name, name + ".cell")
    if os.path.exists(cellf):
        text = open(cellf).read()
        return [f"{p} ({d})" for p, d in (x.split(":") for x in re.search(r"^pins\s+(.*)$", text, re.M).group(1).split())]
    text = open(os.path.join(ROOT, ct.cdl_path(name))).read()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M).group(1).split()
    supply = {"VDD": "power", "VSS": "ground"}
    return [f"{p} ({supply.get(p) or PININFO_DIR[d]})" for p, d in (x.split(":") for x in info)]


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def lib_cells(libdir):
    out = {}
    for c, _ in CORNERS:
        with open(os.path.join(libdir, f"budrift_si_{c}.lib")) as f:
            lib = liberty.parse(f.read()).one("library")
        out[c] = (lib, {g.args[0]: g for g in lib.find("cell")})
    return out


def numbers(lib, cell):
    """Numbers of one Liberty cell at the slew of si_slew's index PT (each table read at that
    slew of its own template): every arc, power, setup/hold, C."""
    vdd = float(lib.attrs["nom_voltage"])
    tmpl = {t.args[0]: floats(t.complex["index_1"][0][0]) for t in lib.find("lu_table_template")}
    slew = tmpl["si_slew"][PT]
    r = {"slew": slew, "p_nw": float(cell.attrs["cell_leakage_power"]), "vdd": vdd}
    r["idd_ua"] = r["p_nw"] / vdd * 1e-3

    def at(g):
        v = floats(g.complex["values"][0][0])
        return v[0] if g.args[0] == "scalar" else v[tmpl[g.args[0]].index(slew)]

    for pin in cell.find("pin"):
        if "capacitance" in pin.attrs:
            r["cin_ff"] = float(pin.attrs["capacitance"]) * 1e3
        for tg in pin.find("timing"):
            rel = tg.attrs["related_pin"].strip('"')
            tt = tg.attrs.get("timing_type", "combinational")
            if tt.startswith("non_seq") or tt in ("setup_falling", "hold_falling"):
                g = tg.one("fall_constraint" if tt.startswith("non_seq") else "rise_constraint")
                r["setup" if "setup" in tt else "hold"] = at(g)
                continue
            for g in tg.groups:
                if g.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    r.setdefault("arcs", {}).setdefault(f"{rel}->{pin.args[0]}", {})[g.kind] = at(g)
    return r


def ns(x):
    """"–": a table the arc does not have, by design (a preset or clear arc, the phase detector's
    other-clock arcs: one edge only; liberty.py writes every table an arc has or stops)."""
    return "–" if x is None else f"{x * 1e3:.0f}"


SLICE = {}     # timing slice name -> its measured slice table (slice_rows), filled by one()


def table_runs(name, nums, results):
    """libchar's arc runs of the cell at the table slew, per corner."""
    return {r["corner"]: r for r in results["arc"]
            if r["cell"] == name and abs(r["slew"] * 1e9 - nums["tt"]["slew"]) < 1e-6}


def stage_rows(name, nums, results):
    """The measured slice table of a DCO stage (an SI inverter slice) per corner: swing of OUT
    (settled levels of libchar's arc run at the table slew), supply current, the bias current
    of the bench, IN -> OUT delays and the stage's maximum rate."""
    runs = table_runs(name, nums, results)
    rows = []
    for c, cond in CORNERS:
        n, sw = nums[c], runs[c]["swing"]
        io = n["arcs"]["IN->OUT"]
        rows.append([f"{c} ({cond})", f"{sw['OUT'][0] * 1e6:.1f} / {sw['OUT'][1] * 1e6:.1f}", f"{n['idd_ua']:.0f}", "20",
                     f"{ns(io['cell_rise'])} / {ns(io['cell_fall'])}", f"{ns(io['rise_transition'])} / {ns(io['fall_transition'])}",
                     f"{1e3 / (io['cell_rise'] + io['cell_fall']):.0f}"])
    return ["corner", "OUT 0/1 µA", "I_DD µA", "bias µA", "IN→OUT ps", "OUT tran ps", "rate MHz"], rows


def stage_note(cols_rows):
    return ("Slice table: delays and transitions rise / fall (20–80 %); swing = settled levels in the arc bench; I_DD = mean "
            "supply current over the input states;\nbias = the bench's stage current (in the DCO ring the bank sets "
            "(2 + code) × 3 µA); rate = the maximum toggle rate of IN, 1 / (IN→OUT rise + fall delay):\n"
            "derived from the delays (the ring's own frequencies: reports/dco.md).")


def bbpd_rows(name, nums, results):
    """The measured slice table of a bang-bang PD slice per corner: swing of UP and DN (settled
    levels of libchar's arc run at the table slew), supply current (its bias diode's 20 uA
    included), the bias current, the clock -> output delays and the clock rate they allow."""
    runs = table_runs(name, nums, results)
    rows = []
    for c, cond in CORNERS:
        n, sw = nums[c], runs[c]["swing"]
        a = n["arcs"]
        au, bd = a["A->UP"], a["B->DN"]
        rows.append([f"{c} ({cond})", f"{sw['UP'][0]:.3f} / {sw['UP'][1]:.3f}", f"{sw['DN'][0]:.3f} / {sw['DN'][1]:.3f}",
                     f"{n['idd_ua']:.0f}", "20", f"{ns(au['cell_rise'])} / {ns(au['cell_fall'])}",
                     f"{ns(bd['cell_rise'])} / {ns(bd['cell_fall'])}", f"{ns(a['B->UP']['cell_rise'])}",
                     f"{1e3 / max(au['cell_rise'] + au['cell_fall'], bd['cell_rise'] + bd['cell_fall']):.0f}"])
    return ["corner", "UP 0/1 V", "DN 0/1 V", "I_DD µA", "bias µA", "A→UP ps", "B→DN ps", "B↓→UP↑ ps",
            "clock MHz"], rows


def bbpd_note(cols_rows):
    return ("Slice table: delays rise / fall; swing = settled levels in the arc bench; I_DD = mean supply current over the input "
            "states (its own bias diode's 20 µA\nincluded); bias = the current to draw out of VBP; B↓→UP↑: B falling after B "
            "won hands the decision to A; clock = the highest clock rate,\n1 / (rise + fall delay) of the slower clock path, "
            "derived from the delays. The smallest resolvable lead/lag: reports/phase_detect.md.")


def slice_rows(name, nums, results):
    """The measured slice table of a TDC slice per corner: swing of OUT and D (settled levels of
    libchar's arc run at the table slew), supply current (its bias diode's 20 uA included), the
    bias current it needs, delays, setup/hold from the Liberty, and the rates they allow."""
    runs = table_runs(name, nums, results)
    rows = []
    for c, cond in CORNERS:
        n, sw = nums[c], runs[c]["swing"]
        a = n["arcs"]
        io, idd = a["IN->OUT"], a["IN->D"]
        rows.append([f"{c} ({cond})", f"{sw['OUT'][0] * 1e6:.1f} / {sw['OUT'][1] * 1e6:.1f}",
                     f"{sw['D'][0]:.3f} / {sw['D'][1]:.3f}", f"{n['idd_ua']:.0f}", "20",
                     f"{ns(io['cell_rise'])} / {ns(io['cell_fall'])}", f"{ns(idd['cell_rise'])} / {ns(idd['cell_fall'])}",
                     f"{ns(a['STOPN->D']['cell_rise'])} / {ns(a['STOPN->D']['cell_fall'])}",
                     f"{ns(n['setup'])} / {ns(n['hold'])}",
                     f"{1e3 / (io['cell_rise'] + io['cell_fall']):.0f}",
                     f"{1e3 / (idd['cell_rise'] + idd['cell_fall']):.0f}"])
    cols = ["corner", "OUT 0/1 µA", "D 0/1 V", "I_DD µA", "bias µA", "IN→OUT ps", "IN→D ps", "STOPN↑→D ps",
            "setup/hold ps", "IN rate MHz", "conv. MHz"]
    return cols, rows


def slice_note(cols_rows):
    return ("Slice table: delays rise / fall; swing = settled levels in the arc bench; I_DD = mean supply current over the input states "
            "(its own bias diode's 20 µA\nincluded); bias = the current to draw out of VBP per slice (a line of N: "
            "N × 20 µA); setup/hold: IN rising vs STOPN falling (midpoints), STOPN slew 0.15 ns;\nIN rate = the "
            "maximum rate of IN, 1 / (IN→OUT rise + fall delay), conv. = the maximum conversion rate, 1 / (IN→D rise + "
            "fall delay):\nderived from the delays, not a toggling bench.")


# the kinds of the timing slices (cells assembled from library cells, cells.ASSEMBLED_CDL) -> their
# measured slice table and its note
SLICE_TABLES = {"tdc_slice": (slice_rows, slice_note), "inv": (stage_rows, stage_note), "bbpd": (bbpd_rows, bbpd_note)}


def table_note(name):
    return SLICE_TABLES[ct.CELLS[name].kind][1](SLICE[name])


def table_rows(name, nums):
    cols = ["corner", "arc", "delay rise ps", "delay fall ps", "tran rise ps", "tran fall ps", "I_DD µA"]
    extra = name in SETUP_HOLD
    if extra:
        cols += ["setup ps", "hold ps"]
    if name == "si_vi":
        cols += ["C in fF"]
    rows = []
    for c, cond in CORNERS:
        n = nums[c]
        for k, (arc, t) in enumerate(n["arcs"].items()):
            row = [f"{c} ({cond})" if k == 0 else "", arc, ns(t.get("cell_rise")), ns(t.get("cell_fall")),
                   ns(t.get("rise_transition")), ns(t.get("fall_transition")),
                   f"{n['idd_ua']:.1f}" if k == 0 else ""]
            if extra:
                row += [ns(n["setup"]), ns(n["hold"])] if k == 0 else ["", ""]
            if name == "si_vi":
                row += [f"{n['cin_ff']:.2f}" if k == 0 else ""]
            rows.append(row)
    return cols, rows


def page(name, stats, cols, rows, note, plot, build, out_dir, subtitle):
    """The one page: header, layout picture, CDL, the table, a note, and plot(ax)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    png = os.path.join(out_dir, name + ".png")
    vc.render_png(os.path.join(build, "cells", name, name + ".gds"), png, 900, 450)
    fig = plt.figure(figsize=(8.27, 11.69))          # A4
    w, h = stats["width_um"], stats["height_um"]
    fig.text(0.06, 0.965, f"Budrift  {name}", fontsize=18, weight="bold")
    fig.text(0.06, 0.948, f"IHP SG13G2 SI slice (LEF CLASS BLOCK) · {DESC[name]}", fontsize=8.5)
    fig.text(0.06, 0.934, f"{w:g} × {h:g} µm = {w * h:.3f} µm² · {subtitle} · pins: "
             + ", ".join(PINS.get(name, [])), fontsize=7)
    ax = fig.add_axes([0.04, 0.725, 0.92, 0.18])
    ax.imshow(mpimg.imread(png))
    ax.set_axis_off()
    ax.set_title("layout (KLayout, kit sg13g2.lyp)", fontsize=9)
    cdl = open(os.path.join(ROOT, ct.cdl_path(name))).read().strip()
    cdl = "\n".join(ln for ln in cdl.splitlines() if not ln.startswith("****"))
    fig.text(0.06, 0.71, "schematic (CDL written as source)", fontsize=9, weight="bold")
    fig.text(0.06, 0.70, cdl, fontsize=5.6, family="monospace", va="top")
    hgt = 0.0135 * (len(rows) + 1)
    axt = fig.add_axes([0.04, 0.525 - hgt, 0.92, hgt])
    axt.set_axis_off()
    t = axt.table(cellText=rows, colLabels=cols, cellLoc="center", bbox=[0, 0, 1, 1])
    t.auto_set_font_size(False)
    t.set_fontsize(6.5)
    fig.text(0.06, 0.515 - hgt, note, fontsize=6.5, va="top")
    axp = fig.add_axes([0.12, 0.05, 0.80, min(0.25, 0.40 - hgt)])
    plot(axp)
    axp.grid(True, alpha=0.3)
    axp.legend(fontsize=6.5, ncol=3)
    pdf = os.path.join(out_dir, name + ".pdf")
    fig.savefig(pdf)
    plt.close(fig)
    return pdf


def logic_page(name, stats, nums, dc, build, out_dir):
    cols, rows = SLICE[name] if name in SLICE else table_rows(name, nums)
    note = (f"ngspice on the Magic-extracted layout (char/si/libchar.py), from lib/lib/budrift_si_*.lib: "
            f"input slew {nums['tt']['slew']:g} ns (20–80 %),\ncurrent-mode driver and load (an si_inv_f1 input "
            "per current output; si_iv drives tbuf_c50f + 50 fF); current pins: 50 % / 20–80 % of the 20 µA swing.")
    if name == "si_latch_rs":
        note += ("\nsetup/hold: S release vs R release after S = R = 1, bisection, 10 % push-out of the "
                 "output delay (R slew as above).")
    if name in SLICE:
        note += "\n" + table_note(name)

    def plot(axp):
        units = dc["tt"].get("yunits") or {o: dc["tt"]["yunit"] for o in dc["tt"]["y"]}
        axv = axp.twinx() if len(set(units.values())) > 1 else None    # a mixed cell: volts on the right
        for (c, _), col in zip(CORNERS, ("k", "tab:blue", "tab:red")):
            d = dc[c]
            xs = [x * (1 if d["xunit"] == "V" else 1e6) for x in d["x"]]
            for j, (o, ys) in enumerate(d["y"].items()):
                yy = [y * (1 if units[o] == "V" else 1e6) for y in ys]
                ax = axv if axv and units[o] == "V" else axp
                ax.plot(xs, yy, ["-", "--", ":"][j % 3], color=col, lw=1.2, label=f"{c} {o}")
        axp.set_xlabel(f"{dc['tt']['sweep']}  [{'V' if dc['tt']['xunit'] == 'V' else 'µA'}]")
        axp.set_ylabel(f"output [{'V' if dc['tt']['yunit'] == 'V' else 'µA'}]")
        if axv:
            axv.set_ylabel("CMOS output [V]")
            axv.legend(fontsize=6.5, loc="center right")
        axp.set_title("DC transfer (extracted, tt / ss / ff)" +
                      (": slow triangle, hysteresis" if name == "si_latch_rs" else ""), fontsize=9)
    return page(name, stats, cols, rows, note, plot, build, out_dir, "bias 20 µA on VBP")


def analog_rows(name, r, nums):
    """Table of an analog cell at tt/ss/ff from char/si/analog.py's results."""
    if name == "si_bias":
        cols = ["corner", "VBP at 20 µA (V)", "I_DD (µA)", "plain M3 copy R_out (kΩ)"]
        rows = [[f"{c} ({cond})", f"{r['bias'][c]['vbp_nom']:.3f}", f"{nums[c]['idd_ua']:.2f}",
                 f"{r['rout'][c]['rout_plain'] / 1e3:.0f}"] for c, cond in CORNERS]
    elif name == "si_cascode_bias":
        cols = ["corner", "VBP (V)", "VBPC (V)", "I_DD (µA)", "R_out plain / cascoded (kΩ)"]
        rows = [[f"{c} ({cond})", f"{r['cascode'][c]['vbp_nom']:.3f}", f"{r['cascode'][c]['vbpc_nom']:.3f}",
                 f"{nums[c]['idd_ua']:.2f}",
                 f"{r['rout'][c]['rout_plain'] / 1e3:.0f} / {r['rout'][c]['rout_cascode'] / 1e3:.0f}"]
                for c, cond in CORNERS]
    else:
        bits = analog.BANK_BITS[name]
        cols = ["corner", "I_bank code 0 / 15 (µA)", "step min / max (µA)", "I_DD this half (µA)"] + \
               [f"C {b} (fF)" for b in bits]
        rows = []
        for c, cond in CORNERS:
            b = r["bank"][c]
            d = [y["i_bank"] - x["i_bank"] for x, y in zip(b, b[1:])]
            rows.append([f"{c} ({cond})", f"{b[0]['i_bank'] * 1e6:.2f} / {b[15]['i_bank'] * 1e6:.2f}",
                         f"{min(d) * 1e6:.2f} / {max(d) * 1e6:.2f}", f"{nums[c]['idd_ua']:.2f}"] +
                        [f"{r['cin'][c][x] * 1e15:.2f}" for x in bits])
    return cols, rows


def analog_page(name, stats, nums, r, build, out_dir):
    cols, rows = analog_rows(name, r, nums)
    note = ("ngspice on the Magic-extracted layout (char/si/analog.py, reports/si_analog.md); "
            "I_DD from lib/lib/budrift_si_*.lib.\n")
    if name.startswith("si_dco_bank"):
        note += (f"The two halves abutted as in the DCO, unit current Iu = {r['iu'] * 1e6:g} µA into IREF; "
                 "I_bank = current through the PMOS diodes, ideal (2 + code)·Iu;\nI_DD of this half: mean over "
                 "its code states (Liberty leakage_power per state); C: charge of a 50 ps 0 → VDD ramp / VDD.")
    else:
        note += ("Reference current(s) drawn out of VBP (and VBPC), swept; R_out: a kit-model M3 copy (8.4/0.5) "
                 "biased by the cell, over the SI node range 0.1–0.6 V.")

    def plot(axp):
        for (c, _), col in zip(CORNERS, ("k", "tab:blue", "tab:red")):
            if name.startswith("si_dco_bank"):
                b = r["bank"][c]
                axp.plot(range(16), [x["i_bank"] * 1e6 for x in b], "o-", ms=3, color=col, label=f"{c} I_bank")
            else:
                d = r["bias" if name == "si_bias" else "cascode"][c]
                ua = [x * 1e6 for x in d["i"]]
                axp.plot(ua, d["vbp"], color=col, label=f"{c} VBP")
                if name == "si_cascode_bias":
                    axp.plot(ua, d["vbpc"], "--", color=col, label=f"{c} VBPC")
        if name.startswith("si_dco_bank"):
            axp.plot(range(16), [(2 + k) * r["iu"] * 1e6 for k in range(16)], "k:", lw=1, label="ideal")
            axp.set_xlabel("code (B3..B0)")
            axp.set_ylabel("µA")
            axp.set_title("bank current vs code (extracted, tt / ss / ff)", fontsize=9)
        else:
            axp.set_xlabel("reference current [µA]")
            axp.set_ylabel("V")
            axp.set_title("bias line vs reference current (extracted, tt / ss / ff)", fontsize=9)
    sub = "analog cell, no logic function"
    return page(name, stats, cols, rows, note, plot, build, out_dir, sub)


def one(name, libdir, results, analog, build, out_dir):
    PINS[name] = cell_pins(name)
    cells = lib_cells(libdir)
    with open(os.path.join(build, "cells", name, name + ".stats.json")) as f:
        stats = json.load(f)
    if name in ANALOG:
        nums = {c: power(cells[c][0], cells[c][1][name]) for c, _ in CORNERS}
        with open(analog) as f:
            return analog_page(name, stats, nums, json.load(f), build, out_dir), stats, nums
    nums = {c: numbers(cells[c][0], cells[c][1][name]) for c, _ in CORNERS}
    with open(results) as f:
        res = json.load(f)
    dc = {r["corner"]: r for r in res["dc"] if r["cell"] == name and r.get("ok")}
    missing = [c for c, _ in CORNERS if c not in dc]       # libchar measures every corner's
    if missing:
        raise vc.VerifyError(f"{results}: no DC transfer of {name} at {','.join(missing)}")
    if name in ct.ASSEMBLED_CDL:
        SLICE[name] = SLICE_TABLES[ct.CELLS[name].kind][0](name, nums, res)
        nums["slice"] = SLICE[name]            # back to the parent process with the numbers
    return logic_page(name, stats, nums, dc, build, out_dir), stats, nums


def power(lib, cell):
    vdd = float(lib.attrs["nom_voltage"])
    p = float(cell.attrs["cell_leakage_power"])
    return {"p_nw": p, "vdd": vdd, "idd_ua": p / vdd * 1e-3}


def markdown(res, slew, analog):
    L = ["# Datasheets of the SI cells", "",
         "Generated by `char/si/si_datasheet.py` (`make` builds them when matplotlib is in the venv); "
         "the one-page PDFs are in `build/datasheets_si/NAME.pdf` (not committed): KLayout layout picture, "
         "the CDL written as source, the table below and the DC transfer at three corners. Numbers from the shipped "
         "`lib/lib/budrift_si_{tt,ss,ff}.lib` (ngspice on the Magic-extracted layout, `char/si/libchar.py`), "
         f"input slew {slew:g} ns, current-mode driver and load, bias 20 µA. Current pins: delay to 50 % and "
         "transition 20–80 % of the 20 µA swing. tt = 1.20 V 25 °C, ss = 1.08 V 125 °C, ff = 1.32 V −40 °C. "
         "The row cells (with tbuf_c50f) are in [datasheets.md](datasheets.md).", "",
         "| cell | size µm | area µm² | corner | arc | delay rise ps | delay fall ps | tran rise ps "
         "| tran fall ps | I_DD µA | setup / hold ps |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in LOGIC:
        pdf, st, nums = res[name]
        for c, _ in CORNERS:
            n = nums[c]
            for k, (arc, t) in enumerate(n["arcs"].items()):
                head = (f"{name} | {st['width_um']:g}×{st['height_um']:g} | {st['width_um'] * st['height_um']:.3f}"
                        if c == "tt" and k == 0 else " | |")
                sh = f"{ns(n['setup'])} / {ns(n['hold'])}" if "setup" in n and k == 0 else ""
                idd = f"{n['idd_ua']:.1f}" if k == 0 else ""
                L.append(f"| {head} | {c if k == 0 else ''} | {arc} | {ns(t.get('cell_rise'))} | "
                         f"{ns(t.get('cell_fall'))} | {ns(t.get('rise_transition'))} | "
                         f"{ns(t.get('fall_transition'))} | {idd} | {sh} |")
    for name in LOGIC:
        sl = res[name][2].get("slice")
        if sl:
            cols, rows = sl
            L += ["", f"## {name}: the measured slice table", "", DESC[name] + ".", "",
                  "| " + " | ".join(cols) + " |", "|---" * len(cols) + "|"]
            L += ["| " + " | ".join(r) + " |" for r in rows]
            L += ["", SLICE_TABLES[ct.CELLS[name].kind][1](sl).replace("\n", " ")]
    L += ["", "## Analog cells", "",
          "No logic function and no timing: the bias cells and the DCO bank halves, measured by "
          "`char/si/analog.py` on their extracted netlists (full tables: [si_analog.md](si_analog.md)); "
          "each page plots the bias line vs reference current, or the bank current vs code.", ""]
    for name in ANALOG:
        pdf, st, nums = res[name]
        cols, rows = analog_rows(name, analog, nums)
        L += [f"**{name}** ({st['width_um']:g}×{st['height_um']:g} µm = {st['width_um'] * st['height_um']:.3f} µm²): "
              f"{DESC[name]}", "", "| " + " | ".join(cols) + " |", "|---" * len(cols) + "|"]
        L += ["| " + " | ".join(r) + " |" for r in rows] + [""]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--libdir", required=True)
    ap.add_argument("--results", required=True)
    ap.add_argument("--analog", required=True, help="char/si/analog.py results.json")
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    return vc.cli("si_datasheet.py", a.md, run, a)


def run(a):
    os.makedirs(a.out, exist_ok=True)
    with cf.ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {n: ex.submit(one, n, a.libdir, a.results, a.analog, a.build, a.out) for n in CELLS}
        res = {}
        for n, f in futs.items():
            res[n] = f.result()
            print(f"[si_datasheet] {n}", flush=True)
    with open(a.md + ".tmp", "w") as f:
        f.write(markdown(res, res[LOGIC[0]][2]["tt"]["slew"], json.load(open(a.analog))))
    os.replace(a.md + ".tmp", a.md)
    print(f"[si_datasheet] wrote {len(res)} datasheets in {a.out} and {a.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
