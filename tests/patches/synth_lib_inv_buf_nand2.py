#!/usr/bin/env python3
"""Deliberate test bug: a copy of our tt Liberty with every logic cell but inv, buf and nand2
(the tie cells kept) marked dont_use, so Yosys maps therm2bin on inv + buf + nand2 only.
The synthesized-area check (tests/test_synth.py::test_restricted_library_makes_the_ratio_worse)
must find its ours/kit cell-area ratio worse than the full library's and past the bound (1.5x).

Usage: synth_lib_inv_buf_nand2.py IN.lib OUT.lib
A cell is marked when its family (its name less a _N / _xN drive suffix) is not kept, it is
not dont_use already, it has an output function and that function is no constant (ties).
Prints the cells it marked.
"""
import re
import sys

KEEP = {"inv", "buf", "nand2", "tiehi", "tielo"}


def main(src, dst):
    text = open(src).read()
    starts = [m.start() for m in re.finditer(r"^  cell \(", text, re.M)]
    out, marked, last = [], [], 0
    for k, s in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else len(text)
        body = text[s:end]
        name = re.match(r"  cell \((\S+)\) \{\n", body).group(1)
        fns = re.findall(r'^\s*function : "([^"]*)"', body, re.M)
        if (re.sub(r"_(x?\d+)$", "", name) not in KEEP and not re.search(r"^\s*dont_use : true;", body, re.M)
                and fns and all(f not in ("0", "1") for f in fns)):
            head = re.match(r"  cell \(\S+\) \{\n", body).end()
            out += [text[last:s + head], "    dont_use : true;\n"]
            last = s + head
            marked.append(name)
    out.append(text[last:])
    if not marked:
        sys.exit(f"{src}: no cell to mark dont_use")
    with open(dst, "w") as f:
        f.write("".join(out))
    print("dont_use:", " ".join(marked))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
