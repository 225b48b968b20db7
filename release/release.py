#!/usr/bin/env python3
"""make release: the first release, budrift-0.1 (use cases 1 and 5: the quiet DCO, pin
access and the routed block), as one folder of shipped views.

    release.py --open OPEN.md --root . --out build/release/budrift-0.1

Refuses (one line, exit 1, nothing written) while the open list holds a row (an open figure
or a listed miss: release/open_list.py), or when a cell assembled from library cells carries a
copy that differs from its library cell. Exit 2 (one line, nothing written) when it cannot
judge: an input it cannot read (a build output missing, a list that is no text or whose tables
cannot be read) or an internal error (verify/vcommon.py cli).
Otherwise writes, into a temporary folder renamed at the end:
  gds/budrift.gds       every cell's layout (build/cells/NAME/NAME.gds), one library; the cells
                        assembled from library cells (char/si/cells.py ASSEMBLED_CDL) hold
                        those cells once (usecases/block/merge.py merge_duplicate_cells)
  lef/ lib/ verilog/ cdl/   the shipped views, copied from lib/
  datasheets/NAME.pdf   one page per cell
  reports/              the reports of the released use cases and the cell table
  README.md             the cell table and what was measured where
"""
import argparse
import importlib.util
import json
import os
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "verify"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcommon as vc  # noqa: E402  (the checkers' exit policy)
from open_list import OpenListError, listed_misses, open_rows  # noqa: E402  (OPEN.md's two tables)

PROG = "release"
REPORTS = ["cells.md", "dco.md", "dco.png", "block.md", "block.png", "compare_kit.md", "si_cells.md",
           "si_analog.md", "si_liberty.md"]


class ReleaseError(Exception):
    """A refusal (exit 1); an input it cannot read is a vcommon.VerifyError (exit 2)."""


def load(root, rel, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(root, rel))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def assembled_cells(root):
    """The cells a use case assembles from library cells (no .cell file of their own)."""
    return sorted(load(root, "char/si/cells.py", "si_cells").ASSEMBLED_CDL)


def library_cells(root):
    cells = os.path.join(root, "cells")
    return sorted(d for d in os.listdir(cells) if os.path.exists(os.path.join(cells, d, d + ".cell"))) + \
        assembled_cells(root)


def need(path):
    if not os.path.exists(path):
        raise vc.VerifyError(f"{path}: missing (run make first)")
    return path


def merge_gds(root, cells, out):
    import klayout.db as kdb
    lib = kdb.Layout()
    lib.dbu = 0.001
    for c in cells:
        src = kdb.Layout()
        src.read(need(os.path.join(root, "build", "cells", c, f"{c}.gds")))
        lib.create_cell(c).copy_tree(src.cell(c))
    # an assembled cell brings its library cells again (NAME$1): one cell each, or stop
    try:
        load(root, "usecases/block/merge.py", "block_merge").merge_duplicate_cells(lib)
    except vc.VerifyError as e:           # a copy that differs from its library cell: a refusal
        raise ReleaseError(f"{out}: {e}")
    lib.write(out)


def cell_table(root):
    """The cell table of reports/cells.md (first table), as it is, and the assembled cells."""
    text = open(need(os.path.join(root, "reports", "cells.md"))).read()
    rows = ["| cell | size (um) | assembled from |", "|---|---|---|"]
    for c in assembled_cells(root):
        st = json.load(open(need(os.path.join(root, "build", "cells", c, f"{c}.stats.json"))))
        rows.append(f"| {c} | {st['width_um']:.2f} x {st['height_um']:.2f} | {', '.join(dict.fromkeys(st['cells']))} |")
    return "\n".join(ln for ln in text.splitlines() if ln.startswith("|")) + "\n\n" + "\n".join(rows)


def write_release(root, cells, out):
    os.makedirs(os.path.join(out, "gds"))
    merge_gds(root, cells, os.path.join(out, "gds", "budrift.gds"))
    for view in ("lef", "lib", "verilog", "cdl"):
        shutil.copytree(need(os.path.join(root, "lib", view)), os.path.join(out, view))
    os.makedirs(os.path.join(out, "datasheets"))
    for c in cells:
        pdfs = [p for p in (os.path.join(root, "build", d, f"{c}.pdf") for d in ("datasheets", "datasheets_si"))
                if os.path.exists(p)]
        if not pdfs:
            raise vc.VerifyError(f"build/datasheets*/{c}.pdf: missing (run make first)")
        shutil.copy(pdfs[0], os.path.join(out, "datasheets", f"{c}.pdf"))
    os.makedirs(os.path.join(out, "reports"))
    for r in REPORTS:
        shutil.copy(need(os.path.join(root, "reports", r)), os.path.join(out, "reports", r))
    with open(os.path.join(out, "README.md"), "w") as f:
        f.write(f"# Budrift 0.1\n\nIHP SG13G2 timing-cell library: {len(cells)} cells, switched-current "
                "slices (LEF CLASS BLOCK) and CMOS row cells on `budrift_site` (0.48 x 5.04 um).\n"
                "Released for use case 1 (the quiet ring DCO, `reports/dco.md`) and use case 5 (pin access "
                "and the routed block, `reports/block.md`). Every figure was measured by `make` on "
                "Magic-extracted netlists at the kit corners named in each report.\n\n"
                "| folder | what |\n|---|---|\n| gds | every cell's layout, one library |\n"
                "| lef | SITE and macros |\n| lib | Liberty tt/ss/ff (row cells; SI slices) |\n"
                "| verilog | behavioural models with specify delays |\n| cdl | netlists written as source |\n"
                "| datasheets | one page per cell |\n| reports | measurements |\n\n"
                "## Cells\n\n" + cell_table(root) + "\n")


def release(args):
    open_list = args.open
    text = vc.check_text_file(open_list, "open-figures list")
    try:
        rows, misses = open_rows(text), listed_misses(text)
    except OpenListError as e:
        raise vc.VerifyError(f"{open_list}: {e}")
    if rows or misses:
        first = rows[0][0] if rows else next(iter(misses))
        raise ReleaseError(f"{open_list}: {len(rows)} open figure(s) and {len(misses)} listed miss(es), "
                           f"first '{first}': no release while the list holds a row")
    root = os.path.abspath(args.root)
    cells = library_cells(root)
    parent = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(parent, exist_ok=True)
    tmp = tempfile.mkdtemp(prefix=".release-", dir=parent)
    try:
        write_release(root, cells, os.path.join(tmp, "r"))
        if os.path.exists(args.out):
            shutil.rmtree(args.out)
        os.replace(os.path.join(tmp, "r"), args.out)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return len(cells)


def run(args):
    try:
        n = release(args)
    except ReleaseError as e:
        print(f"{PROG}: error: {e}", file=sys.stderr)
        return 1
    print(f"{PROG}: wrote {args.out} ({n} cells)")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n")[0])
    ap.add_argument("--open", required=True, help="the open-figures list (OPEN.md)")
    ap.add_argument("--root", default=".", help="the repository")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    return vc.cli(PROG, args.out, run, args)


if __name__ == "__main__":
    sys.exit(main())
