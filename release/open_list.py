"""OPEN.md, the open list (section "The open list" of the specification
(Budrift — what the library is and what it must prove)), read as its two Markdown tables:

- the open figures, `| figure | goal | measured now | where |`: one row per item not yet met;
- the listed misses, the table under the heading "## Listed misses", `| test | figure | reason |`:
  one row per test case that fails and stays in the suite: its pytest id from the repository
  root in backquotes (`tests/FILE.py::NAME[PARAM]`), the figure (a row of the first table) it
  belongs to, and why it fails.

`make release` refuses while either table holds a row (release/release.py); `make test` prints
a listed test's failure as a MISS (tests/conftest.py).  A table that is missing or cannot be
read (a row whose cells do not match its header, an empty cell of a listed miss, a test id
that is no pytest id, an id listed twice, a figure that is no open row) is an OpenListError,
one line: a list that cannot be read must not pass for an empty one.
"""
import re

FIGURES_HEADER = ["figure", "goal", "measured now", "where"]
MISSES_HEADING = "## Listed misses"
MISSES_HEADER = ["test", "figure", "reason"]
# a pytest id from the repository root: a test file under tests/, then the test's name
TEST_ID = re.compile(r"`(tests/[\w./-]+\.py::[^`\s][^`]*)`")


class OpenListError(ValueError):
    """OPEN.md cannot be read as the open list."""


def cells(line):
    """The cells of one table line (`|` inside a cell written as `\\|`)."""
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def tables(text):
    """[(heading, header cells, [row cells])] of every Markdown table in text: a run of lines
    that start with `|`, its header, a rule line, then its rows; heading is the last `#` line
    above it (or "")."""
    out, heading, block = [], "", []
    for n, line in enumerate(text.splitlines() + [""], 1):
        if line.startswith("|"):
            block.append((n, line))
            continue
        if block:
            (n0, head), rule = block[0], block[1:2]
            if not rule or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+\s*", rule[0][1]):
                raise OpenListError(f"line {n0}: a table without its rule line")
            header = cells(head)
            rows = []
            for m, ln in block[2:]:
                if not ln.rstrip().endswith("|") or len(cells(ln)) != len(header):
                    raise OpenListError(f"line {m}: a row of {len(cells(ln))} cells under a header of {len(header)}")
                rows.append(cells(ln))
            out.append((heading, header, rows))
            block = []
        if line.startswith("#"):
            heading = line.strip()
    return out


def the_table(text, header, heading=None):
    found = [rows for h, hd, rows in tables(text) if hd == header and (heading is None or h == heading)]
    what = f"'{heading}' " if heading else ""
    if len(found) != 1:
        raise OpenListError(f"{len(found)} {what}tables with the header | {' | '.join(header)} | (one expected)")
    return found[0]


def open_rows(text):
    """The rows of the open-figures table, each [figure, goal, measured now, where]."""
    return the_table(text, FIGURES_HEADER)


def listed_misses(text):
    """{test id: (figure, reason)} of the listed-misses table, in its order."""
    figures = {r[0] for r in open_rows(text)}
    out = {}
    for n, (test, figure, reason) in enumerate(the_table(text, MISSES_HEADER, MISSES_HEADING), 1):
        where = f"listed miss {n}"
        for col, cell in (("test", test), ("figure", figure), ("reason", reason)):
            if not cell:
                raise OpenListError(f"{where}: empty {col}")
        m = TEST_ID.fullmatch(test)
        if not m:
            raise OpenListError(f"{where}: {test} is no pytest id in backquotes (`tests/FILE.py::NAME`)")
        if m.group(1) in out:
            raise OpenListError(f"{where}: {m.group(1)} listed twice")
        if figure not in figures:
            raise OpenListError(f"{where}: figure '{figure}' is no row of the open figures")
        out[m.group(1)] = (figure, reason)
    return out
