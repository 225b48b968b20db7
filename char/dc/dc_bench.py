#!/usr/bin/env python3
"""Budrift char/dc: the stated DC tests of the cells with no logic, on their EXTRACTED
netlists (the specification (Budrift — what the library is and what it must prove),
section "The CI contract": "only cells with no logic get a stated DC test instead").

    dc_bench.py --extract build/extract --out build/dc/sim --json build/dc/results.json
                [--corners tt,ss] [--netlist NAME=path.spice ...] [--jobs N]

One ngspice deck per corner holds every cell, each on its own supply source (so each
current is that cell's alone): `.op` for the leakage and the tie levels, then a one-point
`.ac` at F_AC for the decap capacitance. The statements (what is measured, the bound,
why that bound) are STATEMENTS below; `judge` applies them, the tests and
reports/dc_cells.md (char/dc/report.py) use both. The si_bias statement is judged on the
si_analog measurements (char/si/analog.py's rout bench), see BIAS_COPY_TOL.

Exit 0 with the results written (the tests and the report judge them). Exit 2, one line on
stderr and no results, on an input it cannot read, an ngspice run that fails or prints no
value for a measurement, or an internal error (verify/vcommon.py cli).
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.append(str(ROOT / "char" / "si"))
sys.path.append(str(ROOT / "char" / "cmos"))
sys.path.append(str(ROOT / "verify"))
import benchlib as sch  # noqa: E402  (char/si's bench library: corners, netlist reader (CDL MOS
#                                      lines -> X calls), deck header and writer)
import characterize     # noqa: E402  (run_ngspice: runs a deck, returns its printed values)
import levels           # noqa: E402  (the library's logic levels, for the tie statement)
import vcommon as vc    # noqa: E402  (the checkers' exit policy)

PROG = "dc_bench.py"
KIT_MODELS = sch.KIT / "libs.tech" / "ngspice" / "models"
CORNERS = ("tt", "ss")                 # a typical and a slow corner (the row cells' Liberty)
RAIL_CELLS = ["tap", "fill_1", "fill_2", "fill_4"]
DECAP_CELLS = ["decap_4", "decap_8"]
TIE_CELLS = {"tiehi": ("HI", 1), "tielo": ("LO", 0)}     # output pin, the rail it ties to
CELLS = RAIL_CELLS + DECAP_CELLS + list(TIE_CELLS)

RAIL_LEAK_MAX = 1e-12          # A
RSHUNT = 1e15                  # ohm, every node to ground (see deck())
DECAP_C_RANGE = (0.7, 1.2)     # x Cox * sum(W*L) of the CDL devices
DECAP_LEAK_FACTOR = 2.0        # x the CDL devices' own leakage at the same corner
F_AC = 1e6                     # Hz
TIE_LOAD = 100e3               # ohm, from the tie output to the opposite rail
TIE_FRAC = 0.05                # of VDD, distance from the rail
BIAS_COPY_TOL = 0.10           # of I, the si_bias copy current over the SI node range
BIAS_CORNERS = ("tt", "ss", "ss27")
EPS0 = 8.8541878128e-12        # F/m (physical constant)

STATEMENTS = {
    "rail": f"tap, fill_1/2/4 (no devices): the current drawn from VDD at VDD (`.op`) is below "
            f"{RAIL_LEAK_MAX * 1e12:g} pA, i.e. no conduction between the rails (a path of "
            f"{1.2 / RAIL_LEAK_MAX / 1e12:g} TΩ or less is caught). Why: the cell has no device, "
            f"only wiring capacitance; ngspice's own floor is VDD / {RSHUNT:.0e} Ω per node (about 1 fA, "
            f"`.option rshunt`, needed because the extracted NWell and substrate nodes of a fill connect "
            f"to nothing at DC), 1000x below the bound.",
    "decap_c": f"decap_4/8: the capacitance between the rails at VDD ({F_AC / 1e6:g} MHz `.ac`, "
               f"C = Im(I) / 2πf) lies within {DECAP_C_RANGE[0]:g}..{DECAP_C_RANGE[1]:g} x Cox·ΣW·L of "
               f"the CDL's MOS capacitors (Cox = ε0·epsroxo / toxo from the kit's PSP parameters, toxo "
               f"scaled by the corner's factor in cornerMOSlv.lib). Why: both devices sit in inversion "
               f"(NMOS gate on VDD, PMOS gate on VSS), where a MOS capacitor gives 75-90 % of its oxide "
               f"capacitance (poly depletion, inversion-layer depth), plus the overlap and wiring "
               f"capacitance (lov ≈ 29 nm per side of L = 0.3-0.4 µm: up to ~20 %). Below "
               f"{DECAP_C_RANGE[0]:g} a device is missing or off; above {DECAP_C_RANGE[1]:g} something "
               f"else is between the rails.",
    "decap_leak": f"decap_4/8: the current drawn from VDD at VDD (`.op`) is at most "
                  f"{DECAP_LEAK_FACTOR:g} x that of the CDL's own devices (W, L from the CDL, kit "
                  f"models, same deck and corner). Why: with source, drain and bulk tied together "
                  f"no channel or junction carries current; what remains is gate tunnelling, "
                  f"fixed by the gate area. A second path as large as that is a layout fault.",
    "tie": f"tiehi/tielo: with {TIE_LOAD / 1e3:g} kΩ from the output to the opposite rail (about "
           f"{1.2 / TIE_LOAD * 1e6:g} µA at 1.2 V) the output stays within {TIE_FRAC * 100:g} % of "
           f"VDD of its own rail. Why: a tie drives only gate inputs, whose DC load is nA gate "
           f"tunnelling, so {TIE_LOAD / 1e3:g} kΩ is a load far heavier than any fan-out; "
           f"{TIE_FRAC * 100:g} % is half of the library's voltage-level band ("
           f"1 > {levels.HI_V_FRAC:g} VDD, 0 < {levels.LO_V_FRAC:g} VDD, char/si/levels.py), "
           f"leaving the other half to the receiving gate.",
    "bias": f"si_bias: a copy of the slices' current source (M3, 8.4/0.5, kit model) on the "
            f"extracted si_bias's VBP, with the reference I = {levels.I0 * 1e6:g} µA, carries "
            f"I ± {BIAS_COPY_TOL * 100:g} % over the range a slice's output node spans "
            f"(0.1..0.6 V, char/si/analog.py OUT_RANGE), at "
            f"{', '.join(BIAS_CORNERS)}. Why: this current is every slice's logic 1; the SI levels "
            f"(1 > {levels.HI_I_FRAC:g} I) leave it {(1 - levels.HI_I_FRAC) * 100:g} % margin, of "
            f"which the bias cell may take a third.",
}


def fail(path, problem):
    raise vc.VerifyError(f"{path}: {problem}")


# ------------------------------------------------------------------ kit oxide
def kit_toxo():
    """{'nmos'|'pmos': (toxo [m], epsroxo)} of the lv PSP models (sg13g2_moslv_parm.lib)."""
    path = KIT_MODELS / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    out = {}
    for kind in ("nmos", "pmos"):
        tox = set(re.findall(rf"\btoxo\s*=\s*'([\d.eE+-]+)\*sg13g2_lv_{kind}_toxo'", text))
        eps = set(re.findall(r"\bepsroxo\s*=\s*([\d.eE+-]+)", text))
        if len(tox) != 1 or len(eps) != 1:
            fail(path, f"expected one toxo for lv {kind} and one epsroxo, found {sorted(tox)} {sorted(eps)}")
        out[kind] = (float(tox.pop()), float(eps.pop()))
    return out


def corner_toxo_factor(section, kind):
    """The toxo multiplier of a cornerMOSlv.lib section (mos_tt: 1, mos_ss: 1.04, ...)."""
    path = KIT_MODELS / "cornerMOSlv.lib"
    m = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S | re.I)
    f = m and re.search(rf"sg13g2_lv_{kind}_toxo\s*=\s*([\d.]+)", m.group(1))
    if not f:
        fail(path, f"no sg13g2_lv_{kind}_toxo in section {section}")
    return float(f.group(1))


def cox_area(cdl_sub, corner):
    """Cox * sum(W*L*m) [F] of the MOS devices of a CDL subckt at this corner."""
    ox = kit_toxo()
    total = 0.0
    for ln in cdl_sub.text.splitlines():
        m = re.search(r"\bsg13_lv_(nmos|pmos)\b", ln)
        if not m or ln[:1] not in ("x", "X"):
            continue
        p = dict(re.findall(r"\b(w|l|m)=([\d.]+)u?\b", ln))
        tox, eps = ox[m.group(1)]
        cox = EPS0 * eps / (tox * corner_toxo_factor(sch.CORNERS[corner][0], m.group(1)))
        total += cox * float(p["w"]) * 1e-6 * float(p["l"]) * 1e-6 * float(p.get("m", 1))
    return total


# ------------------------------------------------------------------ deck
def load(extract, overrides):
    """{name: Subckt}: the extracted cells (or an override), and each decap's CDL as NAME_cdl."""
    lib = {}
    for c in CELLS:
        path = Path(overrides.get(c, Path(extract) / c / f"{c}.spice"))
        if not path.exists():
            fail(path, "netlist missing (run make extract)")
        try:
            subs = sch.read_subckts(path)
        except KeyError as e:              # benchlib's bad netlist (no text, a nameless .subckt): names it
            raise vc.VerifyError(e.args[0])
        if c not in subs:
            fail(path, f"no .subckt {c}")
        want = {"VDD", "VSS"} | ({TIE_CELLS[c][0]} if c in TIE_CELLS else set())
        if {p.upper() for p in subs[c].pins} != want:
            fail(path, f".subckt {c} pins {subs[c].pins}, the bench binds {sorted(want)}")
        lib[c] = subs[c]
    for c in DECAP_CELLS:
        path = ROOT / "cells" / c / f"{c}.cdl"
        s = sch.read_subckts(path)[c]
        head, body = s.text.split("\n", 1)
        lib[f"{c}_cdl"] = sch.Subckt(f"{c}_cdl", s.pins, head.replace(c, f"{c}_cdl", 1) + "\n" + body, path)
    return lib


def deck(out, lib, corner):
    """One deck for every cell at one corner; returns its folder."""
    L, vdd = sch.header(corner, "DC tests of the cells with no logic (extracted)")
    # rshunt: the extracted fill/tap NWell and substrate nodes connect to nothing at DC; without
    # a DC path the .op matrix is near-singular and its solution elsewhere in the deck was off by 10 nA
    L.append(f".option rshunt={RSHUNT:.0e}")
    ops, acs = [], []
    for c in RAIL_CELLS + DECAP_CELLS + [f"{d}_cdl" for d in DECAP_CELLS]:
        L += [f"V_{c} vdd_{c} 0 dc {vdd} ac 1", sch.xline(lib, c, c, dict(VDD=f"vdd_{c}", VSS="0"))]
        ops.append(f"let leak_{c} = -i(V_{c})")
        if not c.startswith("tap") and not c.startswith("fill"):
            acs.append(f"let cap_{c} = -imag(i(V_{c})) / (2 * pi * {F_AC:g})")
    for c, (pin, rail) in TIE_CELLS.items():
        far = "0" if rail else f"vdd_{c}"
        L += [f"V_{c} vdd_{c} 0 {vdd}", sch.xline(lib, c, c, {pin: f"out_{c}", "VDD": f"vdd_{c}", "VSS": "0"}),
              f"R_{c} out_{c} {far} {TIE_LOAD:g}"]
        ops.append(f"let level_{c} = v(out_{c})")
    names = [x.split()[1] for x in ops]
    L += [".control", "op"] + ops + ["print " + " ".join(names),
                                     f"ac lin 1 {F_AC:g} {F_AC:g}"] + acs
    L += ["print " + " ".join(x.split()[1] for x in acs), "quit", ".endc"]
    return sch.write_deck(out, f"dc_{corner}", L, lib, list(lib))


def measure(lib, out, corner):
    try:
        d = deck(out, lib, corner)
    except KeyError as e:                  # a netlist without a pin the bench binds
        fail(out, e.args[0])
    try:
        vals, _ = characterize.run_ngspice(str(d / "deck.sp"))
    except characterize.CharError as e:
        fail(d / "deck.sp", str(e).splitlines()[0])

    def val(name):                         # a value ngspice did not print: nothing measured to judge
        if vals.get(name) is None:
            fail(d / "deck.sp", f"ngspice printed no value for {name}")
        return vals[name]
    vdd = sch.CORNERS[corner][1]
    res = {"vdd": vdd}
    for c in RAIL_CELLS:
        res[c] = {"leak": val(f"leak_{c}")}
    for c in DECAP_CELLS:
        res[c] = {"leak": val(f"leak_{c}"), "cap": val(f"cap_{c}"), "leak_cdl": val(f"leak_{c}_cdl"),
                  "cap_cdl": val(f"cap_{c}_cdl"), "cox_wl": cox_area(lib[f"{c}_cdl"], corner)}
    for c, (_, rail) in TIE_CELLS.items():
        res[c] = {"level": val(f"level_{c}"), "rail": rail * vdd}
    return res


# ------------------------------------------------------------------ judge
def judge(cell, r, vdd):
    """[(quantity, value, bound text, ok)] of one cell's measurements at one corner."""
    if cell in RAIL_CELLS:
        return [("leakage (A)", abs(r["leak"]), f"< {RAIL_LEAK_MAX:g}", abs(r["leak"]) < RAIL_LEAK_MAX)]
    if cell in DECAP_CELLS:
        lo, hi = (k * r["cox_wl"] for k in DECAP_C_RANGE)
        lmax = DECAP_LEAK_FACTOR * abs(r["leak_cdl"])
        return [("capacitance (F)", r["cap"], f"{lo:.3g}..{hi:.3g}", lo <= r["cap"] <= hi),
                ("leakage (A)", abs(r["leak"]), f"≤ {lmax:.3g} ({DECAP_LEAK_FACTOR:g} x CDL devices)",
                 abs(r["leak"]) <= lmax)]
    dev = abs(r["level"] - r["rail"])
    return [("output (V)", r["level"], f"within {TIE_FRAC * vdd:.3g} of {r['rail']:g}", dev <= TIE_FRAC * vdd)]


def bias_copy(rout, i0):
    """(lowest, highest) copy current over OUT_RANGE and whether both are within I ± tol."""
    lo, hi = sorted((rout["i_lo_plain"], rout["i_hi_plain"]))
    return lo, hi, (1 - BIAS_COPY_TOL) * i0 <= lo and hi <= (1 + BIAS_COPY_TOL) * i0


def main():
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--extract", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--netlist", action="append", default=[], help="NAME=path.spice (replaces the extracted one)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()
    return vc.cli(PROG, a.out, run, a)


def run(a):
    over = {}
    for x in a.netlist:
        name, sep, path = x.partition("=")
        if not sep or name not in CELLS:
            fail(x, f"--netlist wants NAME=path with NAME one of {', '.join(CELLS)}")
        over[name] = path
    corners = a.corners.split(",")
    bad = [k for k in corners if k not in sch.CORNERS]
    if bad:
        fail(a.corners, f"unknown corner(s) {bad}")
    lib = load(a.extract, over)
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        meas = dict(zip(corners, pool.map(lambda k: measure(lib, a.out, k), corners)))
    for k, r in meas.items():
        for c in CELLS:
            r[c]["pass"] = all(x[3] for x in judge(c, r[c], r["vdd"]))
    res = {"corners": {k: list(sch.CORNERS[k]) for k in corners}, "cells": meas}
    tmp = a.json + ".tmp"
    Path(tmp).write_text(json.dumps(res, indent=1) + "\n")
    os.replace(tmp, a.json)
    failing = [f"{c}@{k}" for k, r in meas.items() for c in CELLS if not r[c]["pass"]]
    print(f"[dc] {len(CELLS)} cells x {len(corners)} corners, failing: {failing or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
