"""Liberty boolean expressions (a pin's function, three_state): the checks' own reader.

Operators (Liberty): ! prefix not, ' postfix not, ^ xor, & or * or white space and, | or + or,
parentheses, constants 0 and 1. Precedence, highest first: not, xor, and, or (the Liberty
reference's order); each binary operator groups left to right. White space is an and only
between an operand's end (name, constant, ')' or "'") and an operand's start (name,
constant, '(' or '!'); two operands with nothing between them are refused.

Imports only the standard library.
"""

import re

_ETOK = re.compile(r"(?P<ws>\s+)|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01](?![0-9A-Za-z_]))"
                   r"|(?P<op>[!'^&*|+()])|(?P<bad>.)")


class ExprError(Exception):
    pass


def _expr_tokens(text):
    toks, space = [], False
    for m in _ETOK.finditer(text):
        k = m.lastgroup
        if k == "ws":
            space = True
            continue
        if k == "bad":
            raise ExprError(f"cannot read {m.group()!r} at character {m.start() + 1}")
        toks.append((k, m.group(), space, m.start() + 1))
        space = False
    return toks


def parse_expr(text, names):
    """The syntax tree of a Liberty boolean expression over the pin names `names`:
    ('const', b) | ('pin', name) | ('not', e) | (op, a, b) with op in and, or, xor.
    ExprError on anything it cannot read, an empty text or a name that is not a pin."""
    toks = _expr_tokens(text)
    if not toks:
        raise ExprError("empty expression")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        t = peek()
        if t is None:
            raise ExprError("the expression ends where an operand is due")
        pos += 1
        return t

    def starts_operand(t):
        return t is not None and (t[0] in ("name", "const") or t[1] in "(!")

    def e_or():
        a = e_and()
        while peek() is not None and peek()[1] in "|+":
            take()
            a = ("or", a, e_and())
        return a

    def e_and():
        a = e_xor()
        while True:
            t = peek()
            if t is not None and t[1] in "&*":
                take()
                a = ("and", a, e_xor())
            elif starts_operand(t):
                if not t[2]:
                    raise ExprError(f"two operands with no operator between them at character {t[3]}")
                a = ("and", a, e_xor())
            else:
                return a

    def e_xor():
        a = e_not()
        while peek() is not None and peek()[1] == "^":
            take()
            a = ("xor", a, e_not())
        return a

    def e_not():
        t = peek()
        if t is not None and t[1] == "!":
            take()
            return ("not", e_not())
        a = primary()
        while peek() is not None and peek()[1] == "'":
            take()
            a = ("not", a)
        return a

    def primary():
        t = take()
        if t[0] == "name":
            if t[1] not in names:
                raise ExprError(f"{t[1]!r} is not an input pin of the cell ({' '.join(names)})")
            return ("pin", t[1])
        if t[0] == "const":
            return ("const", t[1] == "1")
        if t[1] == "(":
            a = e_or()
            c = take()
            if c[1] != ")":
                raise ExprError(f"expected ')' at character {c[3]}, found {c[1]!r}")
            return a
        raise ExprError(f"expected an operand at character {t[3]}, found {t[1]!r}")

    tree = e_or()
    if pos != len(toks):
        t = toks[pos]
        raise ExprError(f"text left after the expression at character {t[3]}: {t[1]!r}")
    return tree


def eval_expr(tree, values):
    """values: {pin: bool}."""
    k = tree[0]
    if k == "const":
        return tree[1]
    if k == "pin":
        return values[tree[1]]
    if k == "not":
        return not eval_expr(tree[1], values)
    a, b = eval_expr(tree[1], values), eval_expr(tree[2], values)
    if k == "and":
        return a and b
    if k == "or":
        return a or b
    if k == "xor":
        return a != b
    raise ExprError(f"unknown node {k!r}")
