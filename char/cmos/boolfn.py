"""Boolean functions as written in cell descriptions / Liberty:
names, 0, 1, ! or ~ (prefix), ' (postfix), & or * or juxtaposition-free AND,
| or + (OR), ^ (XOR), parentheses.  Precedence: ! > & > ^ > |."""
import itertools
import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FnError(ValueError):
    pass


def _lex(s):
    out, pos = [], 0
    s = s.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            break
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3).strip():
            out.append(("op", m.group(3)))
        pos = m.end()
    return out


def parse(s):
    """Return (ast, sorted input names).  ast: ('id',n)|('const',v)|('not',a)|(op,a,b)."""
    toks = _lex(s)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take(v=None):
        t = peek()
        if v is not None and t[1] != v:
            raise FnError(f"function {s!r}: expected {v!r} at token {pos[0]}")
        pos[0] += 1
        return t

    def primary():
        t = peek()
        if t[1] in ("!", "~"):
            take()
            return ("not", primary())
        if t[1] == "(":
            take()
            a = orx()
            take(")")
            node = a
        elif t[0] == "id":
            take()
            node = ("id", t[1])
        elif t[0] == "const":
            take()
            node = ("const", t[1])
        else:
            raise FnError(f"function {s!r}: unexpected {t[1]!r}")
        while peek()[1] == "'":
            take()
            node = ("not", node)
        return node

    def andx():
        a = primary()
        while peek()[1] in ("&", "*"):
            take()
            a = ("and", a, primary())
        return a

    def xorx():
        a = andx()
        while peek()[1] == "^":
            take()
            a = ("xor", a, andx())
        return a

    def orx():
        a = xorx()
        while peek()[1] in ("|", "+"):
            take()
            a = ("or", a, xorx())
        return a

    if not toks:
        raise FnError("empty function")
    ast = orx()
    if pos[0] != len(toks):
        raise FnError(f"function {s!r}: trailing {toks[pos[0]][1]!r}")
    names = set()

    def walk(n):
        if n[0] == "id":
            names.add(n[1])
        for c in n[1:]:
            if isinstance(c, tuple):
                walk(c)
    walk(ast)
    return ast, sorted(names)


def evaluate(ast, env):
    k = ast[0]
    if k == "id":
        return env[ast[1]]
    if k == "const":
        return ast[1]
    if k == "not":
        return 1 - evaluate(ast[1], env)
    a, b = evaluate(ast[1], env), evaluate(ast[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def sensitizations(ast, pin, inputs):
    """All assignments of the other inputs for which the output depends on
    pin, each as (dict, sense) with sense 'positive' or 'negative'."""
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        lo = evaluate(ast, {**env, pin: 0})
        hi = evaluate(ast, {**env, pin: 1})
        if lo != hi:
            out.append((env, "positive" if hi else "negative"))
    return out


def when_string(env):
    return "&".join((p if v else "!" + p) for p, v in env.items())
