"""Liberty boolean expressions (function, when) for the independent bench.

Operators: ! and postfix ' (not), & * and juxtaposition (and), ^ (xor),
| + (or); parentheses; constants 0 1. compile(text) -> f(env) -> 0/1,
with .names the set of pin names used.
"""
import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


def compile(text):
    toks = []
    for m in _TOK.finditer(text.replace('"', "")):
        if m.group(1):
            toks.append(("id", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            toks.append(("op", m.group(3)))
    pos = 0
    names = set()

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def eat():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        f = p_xor()
        while peek()[1] in ("|", "+"):
            eat()
            g = p_xor()
            f = (lambda a, b: lambda e: a(e) | b(e))(f, g)
        return f

    def p_xor():
        f = p_and()
        while peek()[1] == "^":
            eat()
            g = p_and()
            f = (lambda a, b: lambda e: a(e) ^ b(e))(f, g)
        return f

    def p_and():
        f = p_not()
        while True:
            t = peek()
            if t[1] in ("&", "*"):
                eat()
            elif not (t[0] in ("id", "const") or t[1] in ("(", "!")):
                break
            g = p_not()
            f = (lambda a, b: lambda e: a(e) & b(e))(f, g)
        return f

    def p_not():
        if peek()[1] == "!":
            eat()
            f = p_not()
            return lambda e: 1 - f(e)
        f = p_atom()
        while peek()[1] == "'":
            eat()
            f = (lambda a: lambda e: 1 - a(e))(f)
        return f

    def p_atom():
        k, v = eat()
        if v == "(":
            f = p_or()
            if eat()[1] != ")":
                raise ValueError(f"boolean: missing ) in {text!r}")
            return f
        if k == "const":
            return lambda e: v
        if k == "id":
            names.add(v)
            return lambda e: int(e[v])
        raise ValueError(f"boolean: unexpected {v!r} in {text!r}")

    f = p_or()
    if pos != len(toks):
        raise ValueError(f"boolean: trailing {toks[pos:]} in {text!r}")
    f.names = names
    return f
