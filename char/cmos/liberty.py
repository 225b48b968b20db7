"""Small Liberty reader: enough to check the files we write and to read
the kit's tables for comparison.  No dependencies.

parse(text) -> Group (name "root") whose .groups hold the libraries.
A Group has .kind ("cell", "pin", ...), .args (list of str), .attrs
(simple attributes: name -> str), .complex (name -> list of arg lists) and
.groups (list of Group).  Syntax errors raise LibertyError with a line.
"""
import re


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line=0):
        self.kind, self.args, self.line = kind, args, line
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        r = self.find(kind, name)
        if len(r) != 1:
            raise KeyError(f"{kind}({name}): {len(r)} found in {self.kind}{self.args}")
        return r[0]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


_TOK = re.compile(r'''
    (?P<ws>[ \t\r]+|\\\n|/\*.*?\*/|//[^\n]*) |
    (?P<nl>\n) |
    (?P<str>"(?:[^"\\]|\\.|\\\n)*") |
    (?P<punct>[{}();:,]) |
    (?P<word>[^\s{}();:,"]+)
''', re.X | re.S)


def _tokens(text):
    pos, line, n = 0, 1, len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: unexpected character {text[pos]!r}")
        kind = m.lastgroup
        s = m.group(kind)
        if kind == "str":
            yield ("str", s[1:-1].replace("\\\n", ""), line)
        elif kind in ("punct", "word"):
            yield (kind, s, line)
        line += s.count("\n")
        pos = m.end()


def parse(text):
    toks = list(_tokens(text))
    i = 0
    root = Group("root", [])
    stack = [root]

    def err(msg):
        ln = toks[min(i, len(toks) - 1)][2] if toks else 0
        raise LibertyError(f"line {ln}: {msg}")

    while i < len(toks):
        t, v, ln = toks[i]
        if t == "punct" and v == "}":
            if len(stack) == 1:
                err("unbalanced '}'")
            stack.pop()
            i += 1
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            continue
        if t not in ("word", "str"):
            err(f"expected a name, got {v!r}")
        name = v
        i += 1
        if i >= len(toks):
            err("unexpected end of file")
        t2, v2, _ = toks[i]
        if v2 == ":":                                   # simple attribute
            i += 1
            vals = []
            while i < len(toks) and toks[i][1] != ";":
                if toks[i][1] in "{}" and toks[i][0] == "punct":
                    err(f"missing ';' after attribute {name}")
                vals.append(toks[i][1])
                i += 1
            if i >= len(toks):
                err(f"missing ';' after attribute {name}")
            i += 1
            stack[-1].attrs[name] = " ".join(vals)
        elif v2 == "(":                                 # group or complex attr
            i += 1
            args, cur = [], []
            while i < len(toks) and not (toks[i][0] == "punct" and toks[i][1] == ")"):
                tt, vv, _ = toks[i]
                if tt == "punct" and vv == ",":
                    args.append(" ".join(cur)); cur = []
                elif tt == "punct" and vv in "{};":
                    err(f"unterminated argument list of {name}")
                else:
                    cur.append(vv)
                i += 1
            if i >= len(toks):
                err(f"unterminated argument list of {name}")
            if cur or args:
                args.append(" ".join(cur))
            i += 1
            if i < len(toks) and toks[i][1] == "{":
                g = Group(name, args, ln)
                stack[-1].groups.append(g)
                stack.append(g)
                i += 1
            else:
                if i < len(toks) and toks[i][1] == ";":
                    i += 1
                stack[-1].complex.setdefault(name, []).append(args)
        else:
            err(f"expected ':' or '(' after {name!r}")
    if len(stack) != 1:
        raise LibertyError(f"unclosed group {stack[-1].kind}({','.join(stack[-1].args)}) "
                           f"opened at line {stack[-1].line}")
    return root


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, values[row][col]) of a table group."""
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else [None]
    rows = [floats(r) for r in g.complex["values"][0]]
    if i2 == [None] and len(rows) == 1 and len(rows[0]) == len(i1) > 1:
        rows = [[v] for v in rows[0]]   # 1-D table: one values string over index_1
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"table {g.kind} has {len(rows)}x{len(rows[0]) if rows else 0} "
                           f"values for {len(i1)}x{len(i2)} indices")
    return i1, i2, rows


def cell_block(text, cell):
    """Return the text of `cell (NAME) { ... }` from a large library."""
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise KeyError(cell)
    depth, j = 0, m.end() - 1
    while True:
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():j + 1]
        j += 1


def timing_tables(lib_cell):
    """{(out_pin, related_pin, kind): (i1, i2, rows)} for a cell Group."""
    out = {}
    for pin in lib_cell.find("pin"):
        for tg in pin.find("timing"):
            rel = tg.attrs.get("related_pin", "").strip('"')
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for t in tg.find(kind):
                    out.setdefault((pin.args[0], rel, kind), table(t))
        for pg in pin.find("internal_power"):
            rel = pg.attrs.get("related_pin", "").strip('"')
            for kind in ("rise_power", "fall_power"):
                for t in pg.find(kind):
                    out.setdefault((pin.args[0], rel, kind), table(t))
    return out


def constraint_tables(lib_cell):
    """{(pin, related_pin, timing_type, kind): (i1, i2, rows)} of a cell's timing
    checks (setup/hold/recovery/removal/min_pulse_width; kind rise_ or fall_constraint)."""
    out = {}
    for pin in lib_cell.find("pin"):
        for tg in pin.find("timing"):
            rel = tg.attrs.get("related_pin", "").strip('"')
            tt = tg.attrs.get("timing_type", "").strip('"')
            for kind in ("rise_constraint", "fall_constraint"):
                for t in tg.find(kind):
                    out.setdefault((pin.args[0], rel, tt, kind), table(t))
    return out
