"""The checks' two Liberty readers; neither shares code with savt's writer.

parse_liberty (Group, CheckError): the reader of the values the checks compare (G1, G2, G3,
the entry types, the pin capacitances, F-c, and the kit's own Liberty). It takes Liberty's
whole statement syntax: a simple or complex attribute may end at its line's end or before a
'}' without a ';', a simple attribute's value may be several words, `//` comments are read.
Every group keeps its file and line (Group.where) for the messages of the judges that read it.

parse_liberty_for_tools (ToolGroup, LibertyError): the reader of the tool gates (G4, G5, the
header and the cell limits). It is strict where the first is lenient: every statement ends with
';', a simple attribute holds one word or string, a name is a word, a string holds no line
break; anything else is a LibertyError, which those gates report as a problem of the library
(the files OpenSTA and Yosys read must be plain Liberty). Its groups keep the complex
attributes in file order (ToolGroup.cplx), which the G4 table reader walks.

The two are kept apart because they accept different files (a statement ended by its line's end
reads with the first and is refused by the second) and hand back different groups (the complex
attributes by name or in order, a file and line on each group or not), and because their callers
tell their errors apart (a CheckError fails a check; a LibertyError is one problem in a gate's
list). Both refuse an attribute given twice in one group (checks/test_liberty_readers.py).

Imports only the standard library and the shared tools.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .tools import CheckError


# Complex attributes that Liberty lets a group hold more than once, each time with another
# first argument (voltage_map (VPWR, 1.8); voltage_map (VGND, 0); ...). Any other attribute,
# simple or complex, given twice in one group is refused.
REPEATABLE = ("define", "define_group", "define_cell_area", "voltage_map", "fanout_length")


# --------------------------------------------------------------------------------------------
# The value reader (G1, G2, G3, entry types, pin capacitances, F-c)

_TOKEN = re.compile(
    r'(?P<comment>/\*.*?\*/)|(?P<lcomment>//[^\n]*)|(?P<string>"(?:[^"\\]|\\.)*")'
    r'|(?P<cont>\\\r?\n)|(?P<nl>\n)|(?P<ws>[ \t\r\f]+)|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\]+)|(?P<bad>.)',
    re.S,
)


class Group:
    """A Liberty group: kind (args) { attributes, complex attributes, groups }."""

    def __init__(self, kind, args, line, path):
        self.kind, self.args, self.line, self.path = kind, args, line, path
        self.attrs = {}  # name -> (value string, line)
        self.complex = {}  # name -> list of (args, line)
        self.groups = []

    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def attr(self, name):
        v = self.attrs.get(name)
        return None if v is None else v[0]

    def where(self):
        return f"{self.path}:{self.line}"


def _tokens(text, path):
    line = 1
    for m in _TOKEN.finditer(text):
        kind = m.lastgroup
        s = m.group()
        if kind == "bad":
            raise CheckError(f"{path}:{line}: cannot read character {s!r}")
        if kind in ("comment", "lcomment", "ws", "cont"):
            line += s.count("\n")
            continue
        if kind == "nl":
            yield ("nl", s, line)
            line += 1
            continue
        if kind == "string":
            yield ("string", s[1:-1].replace("\\\r\n", "").replace("\\\n", ""), line)
            line += s.count("\n")
            continue
        yield (kind, s, line)


def parse_liberty(path):
    """Parses a Liberty file into its top Group (the library). Errors name file and line."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Liberty file {path} is missing")
    text = path.read_text(errors="replace")
    toks = [t for t in _tokens(text, path)]
    pos = 0
    n = len(toks)

    def peek(skip_nl=True):
        nonlocal pos
        while skip_nl and pos < n and toks[pos][0] == "nl":
            pos += 1
        return toks[pos] if pos < n else None

    def take(skip_nl=True):
        nonlocal pos
        t = peek(skip_nl)
        if t is None:
            raise CheckError(f"{path}: file ends inside a group or statement")
        pos += 1
        return t

    def value_tokens(stop):
        vals = []
        while True:
            t = take(skip_nl=False)
            if t[0] == "nl" and stop == ";":
                return vals, True  # a simple attribute may end at the line end
            if t[0] == "nl":
                continue
            if t[1] == stop and t[0] == "punct":
                return vals, False
            if t[0] == "punct" and t[1] in "{}":
                raise CheckError(f"{path}:{t[2]}: unexpected '{t[1]}' in a value")
            vals.append(t)

    def add_complex(group, name, args, line):
        prev = group.complex.setdefault(name, [])
        same = [pl for pa, pl in prev if name not in REPEATABLE or pa[:1] == args[:1]]
        if same:
            raise CheckError(f"{path}:{line}: {name} given twice in {group.kind} "
                             f"(first on line {same[0]})")
        prev.append((args, line))

    def parse_body(group):
        while True:
            t = take()
            if t[0] == "punct" and t[1] == "}":
                return
            if t[0] not in ("word", "string"):
                raise CheckError(f"{path}:{t[2]}: expected a name, found {t[1]!r}")
            name, line = t[1], t[2]
            t2 = take()
            if t2[0] == "punct" and t2[1] == ":":
                vals, _ = value_tokens(";")
                if not vals:
                    raise CheckError(f"{path}:{line}: attribute {name} has no value")
                if name in group.attrs:
                    raise CheckError(f"{path}:{line}: attribute {name} given twice in "
                                     f"{group.kind} (first on line {group.attrs[name][1]})")
                group.attrs[name] = (" ".join(v[1] for v in vals), line)
            elif t2[0] == "punct" and t2[1] == "(":
                args = []
                cur = []
                while True:
                    a = take()
                    if a[0] == "punct" and a[1] == ")":
                        if cur:
                            args.append(" ".join(cur))
                        break
                    if a[0] == "punct" and a[1] == ",":
                        args.append(" ".join(cur))
                        cur = []
                        continue
                    if a[0] == "punct":
                        raise CheckError(f"{path}:{a[2]}: unexpected '{a[1]}' in the arguments of {name}")
                    cur.append(a[1])
                t3 = peek(skip_nl=False)
                if t3 is not None and t3[0] == "punct" and t3[1] == ";":
                    take(skip_nl=False)
                    add_complex(group, name, args, line)
                elif t3 is not None and t3[0] == "nl":
                    # a complex attribute may end at the line end, unless a '{' follows
                    t4 = peek()
                    if t4 is not None and t4[0] == "punct" and t4[1] == "{":
                        take()
                        g = Group(name, args, line, path)
                        group.groups.append(g)
                        parse_body(g)
                    else:
                        add_complex(group, name, args, line)
                elif t3 is not None and t3[0] == "punct" and t3[1] == "{":
                    take()
                    g = Group(name, args, line, path)
                    group.groups.append(g)
                    parse_body(g)
                elif t3 is not None and t3[0] == "punct" and t3[1] == "}":
                    add_complex(group, name, args, line)
                else:
                    got = "the end of the file" if t3 is None else repr(t3[1])
                    raise CheckError(f"{path}:{line}: {name}(...) is followed by {got}")
            else:
                raise CheckError(f"{path}:{t2[2]}: after {name}, expected ':' or '(', found {t2[1]!r}")

    t = take()
    if t[1] != "library":
        raise CheckError(f"{path}:{t[2]}: the file does not start with a library group")
    if take()[1] != "(":
        raise CheckError(f"{path}:{t[2]}: library without a name")
    args = []
    while True:
        a = take()
        if a[1] == ")":
            break
        if a[1] != ",":
            args.append(a[1])
    b = take()
    if b[1] != "{":
        raise CheckError(f"{path}:{b[2]}: library group does not open with '{{'")
    lib = Group("library", args, t[2], path)
    parse_body(lib)
    rest = peek()
    if rest is not None:
        raise CheckError(f"{path}:{rest[2]}: text after the end of the library group")
    return lib


# --------------------------------------------------------------------------------------------
# The tool gates' reader (G4, G5, header, cell limits)

class LibertyError(Exception):
    pass


@dataclass
class ToolGroup:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)        # simple attributes: name -> (value, line)
    complex: list = field(default_factory=list)      # (name, [args], line)
    groups: list = field(default_factory=list)

    def attr(self, name):
        v = self.attrs.get(name)
        return None if v is None else v[0]

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def cplx(self, name):
        return [c for c in self.complex if c[0] == name]


_TOOL_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\n]+|\\\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.X | re.S)


def _tool_tokens(text, path):
    pos, line = 0, 1
    out = []
    while pos < len(text):
        m = _TOOL_TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        tok = m.group()
        if kind == "string":
            out.append(("str", tok[1:-1], line))
        elif kind in ("punct", "word"):
            out.append((kind, tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def parse_liberty_for_tools(path) -> ToolGroup:
    """Reads a Liberty file into groups; any construct it does not know is an error naming
    the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read: {e}") from None
    toks = _tool_tokens(text, path)
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else ("eof", "", toks[-1][2] if toks else 1)

    def expect(kind, val=None):
        nonlocal i
        t = peek()
        if t[0] != kind or (val is not None and t[1] != val):
            raise LibertyError(f"{path}:{t[2]}: expected {val or kind}, read {t[1]!r}")
        i += 1
        return t

    def args_list():
        nonlocal i
        expect("punct", "(")
        args = []
        while not (peek()[0] == "punct" and peek()[1] == ")"):
            t = peek()
            if t[0] in ("str", "word"):
                args.append(t[1])
                i += 1
                if peek()[1] == ",":
                    i += 1
                elif not (peek()[0] == "punct" and peek()[1] == ")"):
                    raise LibertyError(f"{path}:{peek()[2]}: expected , or ) read {peek()[1]!r}")
            else:
                raise LibertyError(f"{path}:{t[2]}: unexpected {t[1]!r} in arguments")
        expect("punct", ")")
        return args

    def body(group):
        nonlocal i
        while True:
            t = peek()
            if t[0] == "punct" and t[1] == "}":
                i += 1
                return
            if t[0] == "eof":
                raise LibertyError(f"{path}:{t[2]}: end of file inside group "
                                   f"{group.kind} opened on line {group.line}")
            if t[0] != "word":
                raise LibertyError(f"{path}:{t[2]}: unexpected {t[1]!r}")
            name, line = t[1], t[2]
            i += 1
            nxt = peek()
            if nxt[0] == "punct" and nxt[1] == ":":
                i += 1
                v = peek()
                if v[0] not in ("str", "word"):
                    raise LibertyError(f"{path}:{v[2]}: no value for {name}")
                i += 1
                expect("punct", ";")
                if name in group.attrs:
                    raise LibertyError(f"{path}:{line}: {name} given twice in {group.kind} "
                                       f"(first on line {group.attrs[name][1]})")
                group.attrs[name] = (v[1], line)
            elif nxt[0] == "punct" and nxt[1] == "(":
                a = args_list()
                if peek()[0] == "punct" and peek()[1] == "{":
                    i += 1
                    g = ToolGroup(name, a, line)
                    body(g)
                    group.groups.append(g)
                else:
                    expect("punct", ";")
                    same = [c[2] for c in group.complex if c[0] == name
                            and (name not in REPEATABLE or c[1][:1] == a[:1])]
                    if same:
                        raise LibertyError(f"{path}:{line}: {name} given twice in {group.kind} "
                                           f"(first on line {same[0]})")
                    group.complex.append((name, a, line))
            else:
                raise LibertyError(f"{path}:{nxt[2]}: expected : or ( after {name}")

    if not toks:
        raise LibertyError(f"{path}:1: empty file")
    t = expect("word", "library")
    top = ToolGroup("library", args_list(), t[2])
    expect("punct", "{")
    body(top)
    if peek()[0] != "eof":
        raise LibertyError(f"{path}:{peek()[2]}: text after the library group")
    return top
