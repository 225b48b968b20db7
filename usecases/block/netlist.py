#!/usr/bin/env python3
"""Block CDL for LVS, derived from the structural Verilog.

Every Verilog instance becomes an X line whose pins follow the .SUBCKT pin
order of the cell's CDL (cells/NAME/NAME.cdl, written as source; a cell assembled from
library cells: its CDL named in char/si/cells.py ASSEMBLED_CDL), bound by name;
VDD/VSS (not in the Verilog: global supplies) go to the block's VDD/VSS.
The physical-only cells the flow added (taps, fill, decap: supply pins only)
are taken from the routed DEF's COMPONENTS, so the LVS sees every device in
the layout. The cells' CDL subcircuits are included in the output.

Usage: netlist.py --verilog V --def D --cells-dir cells --out block.cdl
Exit 0 with the CDL written (through a temporary file); exit 2, one line on stderr and no
CDL, on an input it cannot read or cannot make a netlist of (a net name clash, an instance
not placed, a pin not connected) or an internal error (verify/vcommon.py cli).
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "verify"))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)


def parse_verilog(path):
    text = re.sub(r"//.*", "", vc.check_text_file(path, "Verilog"))
    m = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
    if not m:
        raise vc.VerifyError(f"{path}: no module")
    top, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
    insts = []
    for im in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, re.S | re.M):
        master, name, conns = im.groups()
        if master in ("input", "output", "inout", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", conns))
        insts.append((name, master, pins))
    return top, ports, insts


sys.path.insert(0, os.path.join(ROOT, "char", "si"))
import cells as si_cells  # noqa: E402  (where an assembled cell's CDL is: the TDC slice's)


def subckt_pins(cells_dir, master):
    path = os.path.join(cells_dir, master, f"{master}.cdl")
    if not os.path.exists(path) and master in si_cells.ASSEMBLED_CDL:
        path = os.path.join(ROOT, si_cells.cdl_path(master))
    text = vc.check_text_file(path, "CDL")
    m = re.search(rf"^\.SUBCKT\s+{master}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise vc.VerifyError(f"{path}: no .SUBCKT {master}")
    return m.group(1).split(), text


def def_components(path):
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", vc.check_text_file(path, "DEF"), re.S | re.M)
    if not m:
        raise vc.VerifyError(f"{path}: no COMPONENTS section")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.M)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--verilog", required=True)
    ap.add_argument("--def", dest="def_file", required=True)
    ap.add_argument("--cells-dir", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    return vc.cli("netlist", a.verilog, write_netlist, a)


def write_netlist(a):
    top, ports, insts = parse_verilog(a.verilog)
    # SPICE names are case-insensitive: two Verilog nets that differ only in case
    # would be one net in the CDL
    names = set(ports) | {n for _, _, pins in insts for n in pins.values()}
    folded = {}
    for n in sorted(names):
        folded.setdefault(n.lower(), []).append(n)
    clash = [v for v in folded.values() if len(v) > 1]
    if clash:
        raise vc.VerifyError(f"{a.verilog}: nets differ only in case (one net in SPICE): {clash}")
    logical = {n for n, _, _ in insts}
    phys = [(n, m) for n, m in def_components(a.def_file) if n not in logical]
    placed = {n for n, _ in def_components(a.def_file)}
    missing = logical - placed
    if missing:
        raise vc.VerifyError(f"{a.def_file}: instances of the Verilog not in the DEF: {sorted(missing)}")
    subckts, lines = {}, []
    for name, master, pins in insts + [(n, m, {}) for n, m in phys]:
        if master not in subckts:
            subckts[master] = subckt_pins(a.cells_dir, master)
        order = subckts[master][0]
        nets = []
        for p in order:
            if p in ("VDD", "VSS"):
                nets.append(p)
            elif p in pins:
                nets.append(pins[p])
            else:
                raise vc.VerifyError(f"{a.verilog}: {name} ({master}): pin {p} unconnected")
        extra = set(pins) - set(order)
        if extra:
            raise vc.VerifyError(f"{a.verilog}: {name} ({master}): pins {sorted(extra)} not in its CDL")
        lines.append(f"X{name} {' '.join(nets)} {master}")
    with open(a.out + ".tmp", "w") as f:
        f.write(f"* {top}: block netlist for LVS, derived from {os.path.basename(a.verilog)}\n"
                f"* ({len(insts)} logical instances + {len(phys)} taps/fill/decap from the routed DEF)\n\n")
        for master in sorted(subckts):
            f.write(subckts[master][1].rstrip() + "\n\n")
        f.write(f".SUBCKT {top} {' '.join(ports + ['VDD', 'VSS'])}\n")
        f.write("\n".join(lines) + "\n.ENDS\n")
    os.replace(a.out + ".tmp", a.out)
    print(f"wrote {a.out}: {len(insts)} logical + {len(phys)} physical instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
