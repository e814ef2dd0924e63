"""Judges of the tool gates G4 (OpenSTA) and G5 (Yosys), the specification, section 5.5.

G4: OpenSTA reads every written Liberty with no error or warning, and its report_dcalc value
at every grid point of every table of every arc equals the written value.
G5: Yosys maps a small design onto the written library (ABC restricted to the generic gate types
the library's cells implement, then a techmap per gate type onto the cell chosen for it, tied
inputs where a cell has more pins than the gate), and a SAT miter proves the mapped netlist
equal to the design, using the cells' functions as the written library states them.

This module shares no code with savt's product code. It reads Liberty with its own small
parser (below), runs the tools on scripts in tcl/ and yosys/, and parses their output strictly:
a line it does not recognise is a problem, never ignored. Every judge returns a list of
problems (strings); an empty list is a pass.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
TCL = REPO / "tcl"
YOSYS = REPO / "yosys"
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --------------------------------------------------------------------------- Liberty reader
class LibertyError(Exception):
    pass


# Complex attributes that Liberty lets a group hold more than once, each time with another
# first argument (voltage_map (VPWR, 1.8); voltage_map (VGND, 0); ...). Any other attribute,
# simple or complex, given twice in one group is refused.
REPEATABLE = ("define", "define_group", "define_cell_area", "voltage_map", "fanout_length")


@dataclass
class Group:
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


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\n]+|\\\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
""", re.X | re.S)


def _tokens(text, path):
    pos, line = 0, 1
    out = []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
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


def parse_liberty(path) -> Group:
    """Reads a Liberty file into groups; any construct it does not know is an error naming
    the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read: {e}") from None
    toks = _tokens(text, path)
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
                    g = Group(name, a, line)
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
    top = Group("library", args_list(), t[2])
    expect("punct", "{")
    body(top)
    if peek()[0] != "eof":
        raise LibertyError(f"{path}:{peek()[2]}: text after the library group")
    return top


def numbers(s, path, line):
    out = []
    for x in s.split(","):
        x = x.strip()
        try:
            out.append(float(x))
        except ValueError:
            raise LibertyError(f"{path}:{line}: not a number: {x!r}") from None
    return out


@dataclass
class Table:
    cell: str
    pin: str
    related: str
    kind: str
    slews: list
    loads: list
    values: list          # values[i_slew][i_load]
    line: int
    type: str = "combinational"     # the timing group's timing_type
    sense: str = None               # the timing group's timing_sense

    @property
    def group(self):
        """The timing group's key: (cell, related pin, pin, timing_type, timing_sense)."""
        return (self.cell, self.related, self.pin, self.type, self.sense)

    def arc(self):
        return f"{self.related}->{self.pin} {self.type} {self.sense}"


def tables(lib: Group, path) -> tuple[list[Table], list[str]]:
    """Every timing table of every cell, with its axes mapped to (slew, load). Returns the
    tables and the problems found reading them (a table without its own index_1/index_2, an
    unknown template, counts that do not match, tables of one cell output on different grids).
    A table without its own index is still returned, on the grid of the other tables of its
    cell output (the specification, section 4.3: one grid per cell and output), so that
    OpenSTA's reading of it is compared at that grid too."""
    problems = []
    templates = {g.args[0]: g for g in lib.sub("lu_table_template") if g.args}
    out = []
    for cell in lib.sub("cell"):
        cname = cell.args[0] if cell.args else "?"
        for pin in cell.sub("pin"):
            pending = []          # tables with no index of their own: (table group, where, var)
            grids = {}
            seen = {}
            for tg in pin.sub("timing"):
                rel = tg.attr("related_pin")
                ttype = tg.attr("timing_type") or "combinational"
                sense = tg.attr("timing_sense")
                gname = f"{cname} {rel}->{pin.args[0]} {ttype} {sense}"
                if (rel, ttype, sense) in seen:
                    problems.append(f"{path}:{tg.line}: {gname}: a second timing group of that "
                                    f"related pin, type and sense (first on line "
                                    f"{seen[(rel, ttype, sense)]})")
                seen.setdefault((rel, ttype, sense), tg.line)
                for kind in TABLE_KINDS:
                    if len(tg.sub(kind)) != 1:
                        problems.append(f"{path}:{tg.line}: {gname}: {len(tg.sub(kind))} "
                                        f"{kind} tables, not 1")
                    for t in tg.sub(kind):
                        where = f"{path}:{t.line}: {cname} {rel}->{pin.args[0]} {ttype} {sense} {kind}"
                        tmpl = templates.get(t.args[0]) if t.args else None
                        if tmpl is None:
                            problems.append(f"{where}: template {t.args} not defined")
                            continue
                        var = [tmpl.attr("variable_1"), tmpl.attr("variable_2")]
                        if var not in (["input_net_transition", "total_output_net_capacitance"],
                                       ["total_output_net_capacitance", "input_net_transition"]):
                            problems.append(f"{where}: template variables {var} not known")
                            continue
                        vals = t.cplx("values")
                        if len(vals) != 1:
                            problems.append(f"{where}: values missing or repeated")
                            continue
                        rows = [numbers(r, path, vals[0][2]) for r in vals[0][1]]
                        idx = {}
                        for k in ("index_1", "index_2"):
                            c = t.cplx(k)
                            if len(c) != 1 or len(c[0][1]) != 1:
                                problems.append(f"{where}: the table has no {k} of its own")
                            else:
                                idx[k] = numbers(c[0][1][0], path, c[0][2])
                        flip = var[0] == "total_output_net_capacitance"
                        if flip:
                            rows = [list(r) for r in zip(*rows)] if rows else rows
                            idx = {{"index_1": "index_2", "index_2": "index_1"}[k]: v
                                   for k, v in idx.items()}
                        tab = Table(cname, pin.args[0], rel, kind, idx.get("index_1"),
                                    idx.get("index_2"), rows, t.line, ttype, sense)
                        if len(idx) == 2:
                            grids.setdefault((tuple(tab.slews), tuple(tab.loads)), []).append(
                                where)
                        pending.append((tab, where))
            if len(grids) > 1:
                problems.append(f"{path}: {cname} pin {pin.args[0]}: tables on "
                                f"{len(grids)} different grids")
            gs, gl = next(iter(grids)) if len(grids) == 1 else (None, None)
            for tab, where in pending:
                if tab.slews is None:
                    tab.slews = list(gs) if gs else None
                if tab.loads is None:
                    tab.loads = list(gl) if gl else None
                if tab.slews is None or tab.loads is None:
                    continue
                n1, n2 = len(tab.slews), len(tab.loads)
                if len(tab.values) != n1 or any(len(r) != n2 for r in tab.values):
                    problems.append(f"{where}: values are not {n1} x {n2}")
                    continue
                out.append(tab)
    return out, problems


def static_problems(lib: Group, path) -> list[str]:
    """What the Liberty text must say for OpenSTA to time it as written."""
    p = []
    if lib.attr("delay_model") != "table_lookup":
        p.append(f"{path}: delay_model is {lib.attr('delay_model')!r}, not 'table_lookup'")
    return p


# --------------------------------------------------------------------------- tool runs
def run_folder(name: str) -> Path:
    """A fresh run folder for one check run, under work/checks/ (never committed)."""
    base = REPO / "work" / "checks"
    base.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    for n in range(1000):
        d = base / f"{name}-{stamp}-{os.getpid()}-{n}"
        try:
            d.mkdir()
            return d
        except FileExistsError:
            continue
    raise RuntimeError(f"no free run folder for {name} in {base}")


def need_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"'{name}' is not on PATH")
    return path


def run_tool(argv, cwd, env=None):
    """Runs a tool to its end; returns (returncode, stdout, stderr). There is no limit in
    seconds: a tool that hangs is ended by CI's own limit, and the check fails."""
    e = dict(os.environ)
    e.setdefault("TERM", "xterm")
    if env:
        e.update(env)
    r = subprocess.run(argv, cwd=cwd, env=e, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout, r.stderr


def tcl_quote(s: str) -> str:
    return "{" + str(s) + "}"


def sta(script_lines, run: Path, name: str):
    """Writes run/<name>.tcl and runs OpenSTA on it; the output is kept in run/<name>.out."""
    need_tool("sta")
    script = run / f"{name}.tcl"
    script.write_text("\n".join(script_lines) + "\n")
    rc, out, err = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], run)
    (run / f"{name}.out").write_text(out + ("\n--- stderr\n" + err if err else ""))
    return rc, out, err


# --------------------------------------------------------------------------- G4: reading
def g4_read(lib_path, run: Path) -> list[str]:
    """OpenSTA reads the library: every line it prints must be one of the script's own
    markers; a warning, an error or any other line is a problem."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"]
    rc, out, err = sta([f"set lib_file {tcl_quote(lib_path)}",
                        f"source {tcl_quote(TCL / 'g4_read.tcl')}"], run, "g4_read")
    p = []
    lines = out.splitlines()
    if rc != 0:
        p.append(f"{lib_path}: sta ended with status {rc}")
    for ln in err.splitlines():
        if ln.strip():
            p.append(f"{lib_path}: sta stderr: {ln}")
    seen = []
    for ln in lines:
        if ln.startswith("G4READ "):
            seen.append(ln)
        else:
            p.append(f"{lib_path}: sta printed: {ln}")
    try:
        lib = parse_liberty(lib_path)
        want = ["G4READ begin", f"G4READ library {lib.args[0]}"] + \
            [f"G4READ cell {lib.args[0]}/{c.args[0]}" for c in lib.sub("cell")] + ["G4READ end"]
    except LibertyError as e:
        p.append(str(e))
        want = None
    if want is not None and sorted(seen) != sorted(want):
        p.append(f"{lib_path}: sta read {seen}, the file holds {want}")
    if not seen or seen[-1] != "G4READ end":
        p.append(f"{lib_path}: sta did not finish reading")
    return p


# --------------------------------------------------------------------------- G4: dcalc
F32_HALF_ULP = 2.0 ** -24      # relative rounding of a float (OpenSTA stores tables as float)
DCALC_DIGITS = 15              # decimals report_dcalc prints (a float in ns to ~12 digits)
PRINT_HALF = 0.5 * 10.0 ** -DCALC_DIGITS
# Tolerance of "equals the written value" (the specification, section 5.5): OpenSTA holds the
# written decimal as a 32-bit float, rounded once when it reads the number and once when it
# scales it by the library's time unit (each at most half a unit in the last place, 2^-24
# relative), and report_dcalc prints DCALC_DIGITS decimals (half a unit of the last digit).
# The lookup falls exactly on the grid point as OpenSTA holds it (g4_dcalc_run's second pass;
# the judge requires it), where its interpolation weights are exactly 0 and 1 and add no
# rounding. Off the grid point by a float rounding, the weights would add rounding of their
# own; that case is a failed check ("looked up off the grid point"), never a wider tolerance.
def dcalc_tolerance(written: float) -> float:
    return 2 * F32_HALF_ULP * abs(written) + PRINT_HALF


def equal_within(sta_value: float, written: float, tol: float | None = None) -> bool:
    return abs(sta_value - written) <= (dcalc_tolerance(written) if tol is None else tol)


def worst(diffs):
    """The largest |difference| of (key, sta, written) triples, as (key, |d|); None if empty."""
    best = None
    for key, s, w in diffs:
        d = abs(s - w)
        if best is None or d > best[1]:
            best = (key, d)
    return best


def cell_pins(lib: Group, cell: str):
    for c in lib.sub("cell"):
        if c.args and c.args[0] == cell:
            ins = [p.args[0] for p in c.sub("pin") if p.attr("direction") == "input"]
            outs = [p.args[0] for p in c.sub("pin") if p.attr("direction") == "output"]
            return ins, outs
    return [], []


def one_instance_verilog(cell: str, ins, outs) -> str:
    ports = [f"i_{p}" for p in ins] + [f"o_{p}" for p in outs]
    conn = ", ".join([f".{p}(i_{p})" for p in ins] + [f".{p}(o_{p})" for p in outs])
    return (f"module g4_top ({', '.join(ports)});\n"
            + "".join(f"  input i_{p};\n" for p in ins)
            + "".join(f"  output o_{p};\n" for p in outs)
            + f"  {cell} u1 ({conn});\nendmodule\n")


_NUM = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
_DC_LINES = [
    ("library", re.compile(r"^Library: (\S+)$")),
    ("cell", re.compile(r"^Cell: (\S+)$")),
    ("sense", re.compile(r"^Arc sense: (\S+)$")),
    ("type", re.compile(r"^Arc type: (\S.*)$")),
    ("edge", re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v]|0Z|1Z|Z0|Z1)$")),
    ("pvt", re.compile(rf"^P = {_NUM} V = {_NUM} T = {_NUM}$")),
    ("slew_in", re.compile(rf"^------- input_net_transition = {_NUM}$")),
    ("load_in", re.compile(rf"^\|\s+total_output_net_capacitance = {_NUM}$")),
    ("axis2", re.compile(rf"^\|\s+{_NUM}(?:\s+{_NUM})?$")),
    ("rule", re.compile(r"^v\s+-+$")),
    ("row", re.compile(rf"^{_NUM} \|\s+{_NUM}(?:\s+{_NUM})?$")),
    ("table", re.compile(rf"^Table value = {_NUM}$")),
    ("const", re.compile(rf"^Table value constant = {_NUM}$")),
    ("pvtscale", re.compile(rf"^PVT scale factor = {_NUM}$")),
    ("delay", re.compile(rf"^Delay = {_NUM}$")),
    ("slew", re.compile(rf"^Slew = {_NUM}$")),
    ("drvslew", re.compile(rf"^Driver waveform slew = {_NUM}$")),
    ("sep", re.compile(r"^\.{10,}$")),
    ("blank", re.compile(r"^$")),
    ("point", re.compile(rf"^G4POINT (\S+) (\S+) (\S+) {_NUM} {_NUM} {_NUM} {_NUM}$")),
    ("end", re.compile(r"^G4END$")),
]
# OpenSTA 3.1's "Arc type:" words for the Liberty timing_type of a group
STA_ARC_TYPE = {"combinational": "combinational", "three_state_enable": "tristate enable",
                "three_state_disable": "tristate disable"}


def parse_dcalc(out: str):
    """Parses the output of tcl/g4_dcalc.tcl. Returns (records, problems); a record is
    {point: (related, pin, input port, slew, load), applied: (slew, load), arcsets: [...]},
    each arc set (one per timing group OpenSTA holds from the related pin to the pin, in the
    order it prints them) {library, cell, sense, type, edges: {(in_edge, out_edge): {...}}}.
    An edge holds the delay and slew, and per stage (delay, slew) the lookup point, the axes
    printed around it and the table value (or a constant)."""
    problems, records = [], []
    cur = arcset = edge = None
    stage = None          # "delay" or "slew": which table block follows in the edge
    ended = False
    for n, ln in enumerate(out.splitlines(), 1):
        for kind, rx in _DC_LINES:
            m = rx.match(ln)
            if m:
                break
        else:
            problems.append(f"sta output line {n} not understood: {ln!r}")
            continue
        g = m.groups()
        if kind == "point":
            cur = {"point": (g[0], g[1], g[2], float(g[3]), float(g[4])),
                   "applied": (float(g[5]), float(g[6])), "arcsets": [], "lines": n}
            records.append(cur)
            arcset = edge = None
        elif kind == "end":
            ended = True
        elif cur is None:
            if kind != "blank":
                problems.append(f"sta output line {n} before any point: {ln!r}")
        elif kind == "library":
            arcset = {"library": g[0], "edges": {}, "line": n}
            cur["arcsets"].append(arcset)
            edge = None
        elif arcset is None:
            if kind != "blank":
                problems.append(f"sta output line {n} before an arc's Library line: {ln!r}")
        elif kind in ("cell", "sense", "type"):
            if edge is not None or kind in arcset:
                problems.append(f"sta output line {n}: {ln!r} out of place")
            arcset[kind] = g[0]
        elif kind == "edge":
            key = (g[1], g[3])
            if key in arcset["edges"]:
                problems.append(f"sta output line {n}: edge {ln} given twice")
            edge = arcset["edges"].setdefault(key, {"from": g[0], "to": g[2], "line": n})
            stage = "delay"
        elif edge is None:
            if kind not in ("blank",):
                problems.append(f"sta output line {n} outside an edge: {ln!r}")
        elif kind == "pvt":
            edge["pvt"] = tuple(float(x) for x in g)
        elif kind in ("slew_in", "load_in"):
            edge.setdefault(f"{stage}_{kind}", float(g[0]))
        elif kind == "axis2":
            edge.setdefault(f"{stage}_axis2", [float(x) for x in g if x is not None])
        elif kind == "row":
            edge.setdefault(f"{stage}_axis1", []).append(float(g[0]))
        elif kind == "delay":
            edge["delay"] = float(g[0])
            stage = "slew"
        elif kind == "slew":
            edge["slew"] = float(g[0])
        elif kind == "table":
            edge.setdefault(f"{stage}_table", float(g[0]))
        elif kind == "const":
            edge.setdefault(f"{stage}_const", float(g[0]))
        elif kind == "pvtscale":
            v = float(g[0])
            if v != 1.0:
                problems.append(f"sta output line {n}: PVT scale factor {v}, not 1")
    if not ended:
        problems.append("sta output has no G4END: the script did not finish")
    return records, problems


# (timing_type, timing_sense) of a written group -> {(input edge, output edge) as OpenSTA
# prints them: (delay table, transition table)}. The three-state edges, read from OpenSTA 3.1's
# report_dcalc on einvp_2 (tcl/g4_dcalc.tcl): an enable arc prints Z1 (cell_rise,
# rise_transition) and Z0 (cell_fall, fall_transition); a disable arc prints 0Z (cell_rise,
# rise_transition: the output leaves 0) and 1Z (cell_fall, fall_transition). OpenSTA looks up
# the disable group's transition tables too when they are full tables (a scalar prints "Table
# value constant").
EDGE_TABLES = {
    ("combinational", "negative_unate"): {("v", "^"): ("cell_rise", "rise_transition"),
                                          ("^", "v"): ("cell_fall", "fall_transition")},
    ("combinational", "positive_unate"): {("^", "^"): ("cell_rise", "rise_transition"),
                                          ("v", "v"): ("cell_fall", "fall_transition")},
    ("three_state_enable", "positive_unate"): {("^", "Z1"): ("cell_rise", "rise_transition"),
                                               ("^", "Z0"): ("cell_fall", "fall_transition")},
    ("three_state_enable", "negative_unate"): {("v", "Z1"): ("cell_rise", "rise_transition"),
                                               ("v", "Z0"): ("cell_fall", "fall_transition")},
    ("three_state_disable", "negative_unate"): {("v", "0Z"): ("cell_rise", "rise_transition"),
                                                ("v", "1Z"): ("cell_fall", "fall_transition")},
    ("three_state_disable", "positive_unate"): {("^", "0Z"): ("cell_rise", "rise_transition"),
                                                ("^", "1Z"): ("cell_fall", "fall_transition")},
}


# --------------------------------------------------------------------------------------------
# G4: the timing groups the written function implies
def _function_keys(func_tree, ts_tree, ins, pin, ev):
    """{(timing_type, timing_sense)} that toggling `pin` 0 -> 1 shows over every state of the
    other inputs, by the written function and three_state (true: high impedance):
    combinational positive/negative_unate where the enabled output follows / opposes it; a
    rising edge that enables: three_state_enable positive_unate and three_state_disable
    negative_unate (its falling edge disables); one that disables: the reverse."""
    keys = set()
    others = [p for p in ins if p != pin]
    for k in range(2 ** len(others)):
        vals = {p: bool((k >> i) & 1) for i, p in enumerate(others)}
        out = []
        for b in (False, True):
            vals[pin] = b
            z = ts_tree is not None and ev(ts_tree, vals)
            out.append("Z" if z else ("1" if ev(func_tree, vals) else "0"))
        o0, o1 = out
        if o0 != "Z" and o1 != "Z" and o0 != o1:
            keys.add(("combinational", "positive_unate" if o1 == "1" else "negative_unate"))
        elif o0 == "Z" and o1 != "Z":
            keys |= {("three_state_enable", "positive_unate"),
                     ("three_state_disable", "negative_unate")}
        elif o0 != "Z" and o1 == "Z":
            keys |= {("three_state_enable", "negative_unate"),
                     ("three_state_disable", "positive_unate")}
    return keys


def function_group_problems(lib: Group, path) -> list[str]:
    """Each output pin's timing groups against its written function and three_state: every
    (related pin, timing_type, timing_sense) the function implies has a group and no group
    stands where it implies none. OpenSTA times a group as its timing_sense says, whatever the
    function ("Kit and tool facts", OpenSTA 3.1: a positive_unate sense on an inverting arc is
    accepted silently), so a group whose sense is flipped is caught here, by what OpenSTA
    would time against what the cell does by its own written function."""
    from judge_entry import ExprError, eval_expr, parse_expr   # the checks' expression reader
    p = []
    for cell in lib.sub("cell"):
        cname = cell.args[0] if cell.args else "?"
        ins = [q.args[0] for q in cell.sub("pin") if q.attr("direction") == "input"]
        for pin in cell.sub("pin"):
            if pin.attr("direction") != "output":
                continue
            out = pin.args[0]
            func, ts = pin.attr("function"), pin.attr("three_state")
            if func is None:
                p.append(f"{path}:{pin.line}: {cname} {out} has no function: the timing "
                         f"groups cannot be checked against it")
                continue
            try:
                ft = parse_expr(func, ins)
                tt = parse_expr(ts, ins) if ts is not None else None
            except ExprError as e:
                p.append(f"{path}:{pin.line}: {cname} {out}: cannot read function {func!r} "
                         f"or three_state {ts!r}: {e}")
                continue
            want = {(q,) + k for q in ins for k in _function_keys(ft, tt, ins, q, eval_expr)}
            have = {}
            for tg in pin.sub("timing"):
                key = (tg.attr("related_pin"), tg.attr("timing_type") or "combinational",
                       tg.attr("timing_sense"))
                have.setdefault(key, tg.line)
            for key in sorted(want - set(have)):
                p.append(f"{path}:{pin.line}: {cname} {key[0]}->{out}: the function "
                         f"{func!r}{'' if ts is None else ' with three_state ' + repr(ts)} "
                         f"implies a {key[1]} {key[2]} arc, and no timing group gives it")
            for key in sorted(set(have) - want, key=lambda k: have[k]):
                p.append(f"{path}:{have[key]}: {cname} {key[0]}->{out} {key[1]} {key[2]}: the "
                         f"function {func!r}{'' if ts is None else ' with three_state ' + repr(ts)} "
                         f"implies no such arc, and OpenSTA times it as written")
    return p


def near_f32(a: float, b: float) -> bool:
    return abs(a - b) <= 2 * F32_HALF_ULP * max(abs(a), abs(b)) + 0.5 * 10.0 ** -DCALC_DIGITS


def _read_tables(lib_path):
    lib = parse_liberty(lib_path)
    tabs, problems = tables(lib, lib_path)
    return lib, tabs, static_problems(lib, lib_path) + problems


def grid_points(tabs, cell):
    """Every grid point of every table of the cell, each (arc, point) once."""
    points = []
    for t in tabs:
        if t.cell != cell:
            continue
        for s in t.slews:
            for c in t.loads:
                p = (t.related, t.pin, s, c)
                if p not in points:
                    points.append(p)
    return points


def _dcalc_script(lib_path, vfile, points, digits):
    lines = [f"set lib_file {tcl_quote(lib_path)}", f"set verilog_file {tcl_quote(vfile)}",
             "set top g4_top", f"set digits {digits}", "set points {"]
    for rel, pin, s, c, s_apply, c_apply in points:
        lines.append(f"  {{u1 {rel} {pin} i_{rel} o_{pin} {s_apply!r} {c_apply!r} {s!r} {c!r}}}")
    return lines + ["}", f"source {tcl_quote(TCL / 'g4_dcalc.tcl')}"]


def nearest(values, x):
    """The value of the list nearest to x (the first of equals)."""
    best = None
    for v in values:
        if best is None or abs(v - x) < abs(best - x):
            best = v
    return best


def held_axis_values(out):
    """From a first-pass output: {(rel, pin, slew, load): (slew, load) as OpenSTA holds the
    index values}, the printed axis entries nearest the grid point asked for."""
    recs, _ = parse_dcalc(out)
    held = {}
    for r in recs:
        rel, pin = r["point"][0].split("/")[-1], r["point"][1].split("/")[-1]
        s, c = r["point"][3], r["point"][4]
        for e in (e for a in r["arcsets"] for e in a["edges"].values()):
            a1, a2 = e.get("delay_axis1", []), e.get("delay_axis2", [])
            if a1 and a2:
                hs, hc = nearest(a1, s), nearest(a2, c)
                if near_f32(hs, s) and near_f32(hc, c):
                    held[(rel, pin, s, c)] = (hs, hc)
                break
    return held


def g4_dcalc_run(lib_path, run: Path, cells=None):
    """Runs tcl/g4_dcalc.tcl on a one-instance netlist of each cell of the library, at every
    grid point of its tables, in two passes: the first at the written index values, to read
    the index values as OpenSTA holds them (32-bit floats, printed with DCALC_DIGITS decimals);
    the second at those held values, so that the lookup falls exactly on the grid point.
    Returns (problems, outputs) with outputs {cell: (rc, out, err)} of the second pass.
    cells: run only these cells (planted copies changed in one cell)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"], {}
    try:
        lib, tabs, _ = _read_tables(lib_path)
    except LibertyError as e:
        return [str(e)], {}
    outputs = {}
    for cell in sorted({t.cell for t in tabs}):
        if cells is not None and cell not in cells:
            continue
        ins, outs = cell_pins(lib, cell)
        vfile = run / f"g4_{cell}.v"
        vfile.write_text(one_instance_verilog(cell, ins, outs))
        pts = grid_points(tabs, cell)
        first = sta(_dcalc_script(lib_path, vfile, [(r, p, s, c, s, c) for r, p, s, c in pts],
                                  DCALC_DIGITS), run, f"g4_dcalc_{cell}_pass1")
        held = held_axis_values(first[1])
        second = [(r, p, s, c) + held.get((r, p, s, c), (s, c)) for r, p, s, c in pts]
        outputs[cell] = sta(_dcalc_script(lib_path, vfile, second, DCALC_DIGITS), run,
                            f"g4_dcalc_{cell}")
    return [], outputs


def g4_dcalc_judge(lib_path, outputs, corner_temp=None):
    """Compares OpenSTA's report_dcalc (outputs of g4_dcalc_run) with the tables written in
    lib_path, at every grid point of every table of every timing group. Each written group is
    matched to the one arc set OpenSTA reports from its related pin to its pin with the same
    type and sense (STA_ARC_TYPE), and each table to the edge EDGE_TABLES gives; an arc set
    OpenSTA reports that no written group gives, a group of a type and sense G4 does not know,
    and a group the written function does not imply (function_group_problems) fail too.
    Returns (problems, compared), compared a list of ((cell, related, pin, timing_type,
    timing_sense, table, slew, load), sta, written, tolerance)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"], []
    try:
        lib, tabs, problems = _read_tables(lib_path)
    except LibertyError as e:
        return [str(e)], []
    if not tabs:
        problems.append(f"{lib_path}: no timing table to compare")
        return problems, []
    problems += function_group_problems(lib, lib_path)
    compared = []
    for cell in sorted({t.cell for t in tabs}):
        if cell not in outputs:
            problems.append(f"{lib_path}: no sta output for {cell}")
            continue
        rc, out, err = outputs[cell]
        if rc != 0:
            problems.append(f"{lib_path}: sta ended with status {rc} on {cell}")
        for ln in err.splitlines():
            if ln.strip():
                problems.append(f"{lib_path}: sta stderr: {ln}")
        recs, pp = parse_dcalc(out)
        problems += [f"{lib_path}: {x}" for x in pp]
        byp = {}
        for r in recs:
            inst_rel, inst_pin, _, s, c = r["point"]
            key = (inst_rel.split("/")[-1], inst_pin.split("/")[-1], s, c)
            if key in byp:
                problems.append(f"{lib_path}: sta reported point {key} twice")
            byp[key] = r
        ctabs = [t for t in tabs if t.cell == cell]
        # the arc sets OpenSTA reports at each point, against the written groups
        groups = {}
        for t in ctabs:
            groups.setdefault((t.related, t.pin), set()).add((t.type, t.sense))
        odd = {}
        for (rel, pin, s, c), r in byp.items():
            want = {(STA_ARC_TYPE.get(ty, ty), se) for ty, se in groups.get((rel, pin), ())}
            got = [(a.get("type"), a.get("sense")) for a in r["arcsets"]]
            for a in got:
                if a not in want or got.count(a) > 1:
                    odd.setdefault((rel, pin, a, got.count(a) > 1, tuple(sorted(want))),
                                   []).append((s, c))
        for (rel, pin, a, twice, want), pts in odd.items():
            problems.append(f"{lib_path}: {cell} {rel}->{pin}: sta reported an arc set "
                            f"{a[1]} {a[0]}{' more than once' if twice else ''} at {len(pts)} "
                            f"point(s) (first slew {pts[0][0]} load {pts[0][1]}); the written "
                            f"groups give {list(want)}")
        for t in ctabs:
            emap = EDGE_TABLES.get((t.type, t.sense))
            if emap is None:
                problems.append(f"{lib_path}:{t.line}: {cell} {t.arc()}: timing_type and "
                                f"timing_sense not judged by G4")
                continue
            (edge_key, which), = [(k, v.index(t.kind)) for k, v in emap.items() if t.kind in v]
            stage = ("delay", "slew")[which]
            sta_type = STA_ARC_TYPE[t.type]
            for i, s in enumerate(t.slews):
                for j, c in enumerate(t.loads):
                    where = f"{lib_path}:{t.line}: {cell} {t.arc()} {t.kind} at slew {s} load {c}"
                    r = byp.get((t.related, t.pin, s, c))
                    if r is None:
                        problems.append(f"{where}: no report from sta")
                        continue
                    sets = [a for a in r["arcsets"]
                            if a.get("type") == sta_type and a.get("sense") == t.sense]
                    if len(sets) != 1:
                        problems.append(f"{where}: sta reported {len(sets)} arc sets "
                                        f"{t.sense} {sta_type} (of "
                                        f"{[(a.get('sense'), a.get('type')) for a in r['arcsets']]})")
                        continue
                    a = sets[0]
                    if a.get("library") != lib.args[0] or a.get("cell") != cell:
                        problems.append(f"{where}: sta reported library {a.get('library')} "
                                        f"cell {a.get('cell')}")
                    e = a["edges"].get(edge_key)
                    if e is None:
                        problems.append(f"{where}: sta reported no {edge_key[0]}->{edge_key[1]}"
                                        f" edge (edges {sorted(a['edges'])})")
                        continue
                    val = e.get(stage)
                    if val is None:
                        problems.append(f"{where}: sta reported no {stage}")
                        continue
                    if f"{stage}_const" in e:
                        problems.append(f"{where}: sta read the {t.kind} as a constant "
                                        f"{e[stage + '_const']!r}, not a table")
                    # the point OpenSTA looked up must be the grid point asked for, exactly
                    # as OpenSTA holds it (one of the axis values it printed around it)
                    si, li = e.get(f"{stage}_slew_in"), e.get(f"{stage}_load_in")
                    ax1, ax2 = e.get(f"{stage}_axis1", []), e.get(f"{stage}_axis2", [])
                    if si is None or li is None or not near_f32(si, s) or not near_f32(li, c):
                        problems.append(f"{where}: sta looked up slew {si} load {li}")
                    elif si not in ax1 or li not in ax2:
                        problems.append(f"{where}: sta looked up slew {si} load {li}, off the "
                                        f"grid point it holds ({ax1} x {ax2})")
                    # the axes OpenSTA holds around the point must be the written ones
                    if not ax1 or not ax2 \
                            or not any(near_f32(x, s) for x in ax1) \
                            or not any(near_f32(x, c) for x in ax2) \
                            or not all(any(near_f32(x, y) for y in t.slews) for x in ax1) \
                            or not all(any(near_f32(x, y) for y in t.loads) for x in ax2):
                        problems.append(f"{where}: sta's axes {ax1} x {ax2} are not the "
                                        f"written index values")
                    if corner_temp is not None and (not e.get("pvt") or
                                                    abs(e["pvt"][2] - corner_temp) > 1e-6):
                        problems.append(f"{where}: sta used P V T = {e.get('pvt')}")
                    w = t.values[i][j]
                    tol = dcalc_tolerance(w)
                    compared.append(((cell, t.related, t.pin, t.type, t.sense, t.kind, s, c),
                                     val, w, tol))
                    if not equal_within(val, w, tol):
                        problems.append(f"{where}: sta {val!r} against written {w!r} "
                                        f"(|d| {abs(val - w):.3g} > tolerance {tol:.3g})")
    return problems, compared


def g4_dcalc(lib_path, run: Path, corner_temp=None):
    """G4's delay check on one library: run, then judge against the same file."""
    p, outputs = g4_dcalc_run(lib_path, run)
    if p:
        return p, []
    return g4_dcalc_judge(lib_path, outputs, corner_temp)


# --------------------------------------------------------------------------- G5: Yosys
# ABC maps onto no library of savt's (no plain inverter, no NAND2), so G5 maps through generic
# gates: ABC restricted to the gate types the library's cells implement, then one techmap per
# gate type onto the cell chosen for it (yosys/g5_map/<gate>_<cell>.v).
G5_PREFIX = "sky130_fd_sc_hd__"
# The cells G5 knows: input pins and output pin.
G5_CELLS = {
    "nand3_1": (("A", "B", "C"), "Y"),
    "a21oi_2": (("A1", "A2", "B1"), "Y"),
    "o22ai_1": (("A1", "A2", "B1", "B2"), "Y"),
    "xor2_1": (("A", "B"), "X"),
    "mux2i_1": (("A0", "A1", "S"), "Y"),
    "einvp_2": (("A", "TE"), "Z"),
    "clkbuf_8": (("A",), "X"),
}
# Per generic gate type, the cells that implement it, in order of preference, each with the
# pins that its techmap drives with a design signal (the others are tied). A cell's own gate type
# (AOI3 on a21oi_2, ...) drives every pin; nand3_1 takes B and C in a NAND and A in an inverter.
G5_IMPL = {
    "$_NAND_": (("nand3_1", ("B", "C")), ("a21oi_2", ("A1", "A2")), ("o22ai_1", ("A1", "B1")),
                ("mux2i_1", ("S", "A1"))),
    "$_NOT_": (("nand3_1", ("A",)), ("a21oi_2", ("A1",)), ("o22ai_1", ("A1",)),
               ("mux2i_1", ("A0",)), ("xor2_1", ("A",)), ("einvp_2", ("A",))),
    "$_AOI3_": (("a21oi_2", ("A1", "A2", "B1")),),
    "$_OAI4_": (("o22ai_1", ("A1", "A2", "B1", "B2")),),
    "$_XOR_": (("xor2_1", ("A", "B")),),
    "$_NMUX_": (("mux2i_1", ("A0", "A1", "S")),),
    "$_BUF_": (("clkbuf_8", ("A",)),),
    "$_TBUF_": (("einvp_2", ("A", "TE")),),
}
# The gate types given to `abc -g` when the library implements them (ABC adds the inverter).
G5_ABC = {"$_NAND_": "NAND", "$_AOI3_": "AOI3", "$_OAI4_": "OAI4", "$_XOR_": "XOR",
          "$_NMUX_": "NMUX"}
# The combinational designs, the first whose gate types the library implements is mapped:
# (top module = file stem, gate types needed, ABC run). Then the three-state design if the
# library holds a three-state cell.
G5_DESIGNS = (("g5_alu", ("$_NAND_", "$_NOT_"), True),
              ("g5_parity", ("$_XOR_", "$_NOT_"), False),
              ("g5_wires", ("$_BUF_",), False))
G5_TRISTATE = ("g5_tristate", ("$_TBUF_", "$_NOT_"), False)
G5_SCRIPT = YOSYS / "g5_map_prove.tcl"
G5_MODEL = YOSYS / "g5_tribuf_model.v"
G5_SUCCESS = "SAT proof finished - no model found: SUCCESS!"
# ABC's own note on every combinational network; it is ABC's, not a Yosys warning.
G5_ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def g5_techmap(gate: str, cell: str) -> Path:
    return YOSYS / "g5_map" / f"{gate.strip('$_').lower()}_{cell}.v"


def g5_cells(lib: Group, path) -> tuple[dict, list[str]]:
    """{short name: (input pins, output pin, stated function, stated three_state)} of every cell
    the library holds, and the problems: a cell G5 has no mapping for (its function would go
    unproven), a known cell with other pins than G5 connects, or no function on its output."""
    out, p = {}, []
    for c in lib.sub("cell"):
        name = c.args[0] if c.args else ""
        short = name[len(G5_PREFIX):] if name.startswith(G5_PREFIX) else None
        if short not in G5_CELLS:
            p.append(f"{path}: cell {name}: G5 has no mapping for it, so its function would go "
                     f"unproven")
            continue
        ins, outp = G5_CELLS[short]
        pins = {g.args[0]: g for g in c.sub("pin") if g.args}
        got_in = sorted(k for k, g in pins.items() if g.attr("direction") == "input")
        got_out = sorted(k for k, g in pins.items() if g.attr("direction") == "output")
        if got_in != sorted(ins) or got_out != [outp]:
            p.append(f"{path}: cell {name}: inputs {got_in} and outputs {got_out}, G5 connects "
                     f"inputs {sorted(ins)} and output {outp}")
            continue
        func = pins[outp].attr("function")
        if not func:
            p.append(f"{path}: cell {name}: output {outp} states no function")
            continue
        out[short] = (ins, outp, func, pins[outp].attr("three_state"))
    return out, p


def g5_plan(held) -> tuple[dict, list[dict], list[str]]:
    """The route for a library holding the cells `held` (short names): the cell chosen per
    generic gate type, the designs to map (each a dict of the script's settings) and problems
    (no design the cells can implement)."""
    impl = {}
    for gate, choices in G5_IMPL.items():
        for cell, pins in choices:
            if cell in held:
                impl[gate] = (cell, pins)
                break
    designs = []
    comb = [d for d in G5_DESIGNS if all(g in impl for g in d[1])]
    for top, _, abc in comb[:1] + ([G5_TRISTATE] if all(g in impl for g in G5_TRISTATE[1]) else []):
        tri = top == G5_TRISTATE[0]
        designs.append(dict(
            top=top, design=YOSYS / f"{top}.v",
            gates=",".join(G5_ABC[g] for g in G5_ABC if g in impl) if abc else "",
            techmaps={g: g5_techmap(g, impl[g][0]) for g in impl if g != "$_TBUF_"},
            buf="$_BUF_" in impl, tri=tri,
            tbuf=g5_techmap("$_TBUF_", impl["$_TBUF_"][0]) if tri else None))
    p = []
    if not designs:
        p.append(f"no design G5 can map onto the cells {sorted(held) or 'none'}: they make "
                 f"neither a NAND and an inverter, an XOR and an inverter, a buffer, nor a "
                 f"three-state buffer")
    return impl, designs, p


def g5_run(lib_path, run: Path, d: dict, script=None):
    """Runs yosys/g5_map_prove.tcl for one design of the plan in run/<top>/. Returns (problems,
    result) where result holds rc, stderr, the log text, the two stat files (or None where
    missing) and the run folder."""
    lib_path = Path(lib_path)
    script = Path(script or G5_SCRIPT)
    files = [(lib_path, "library"), (Path(d["design"]), "design"), (script, "Yosys script"),
             (G5_MODEL, "proof model")]
    files += [(Path(f), "techmap") for f in d["techmaps"].values()]
    if d["tri"]:
        files.append((Path(d["tbuf"]), "techmap"))
    for f, what in files:
        if not f.is_file():
            return [f"{f}: no such {what}"], None
    need_tool("yosys")
    sub = run / d["top"]
    sub.mkdir(exist_ok=True)
    tmp = sub / "tmp"
    tmp.mkdir(exist_ok=True)
    env = {"TMPDIR": str(tmp), "TERM": os.environ.get("TERM") or "xterm",
           "G5_LIB": str(lib_path), "G5_DESIGN": str(d["design"]), "G5_TOP": d["top"],
           "G5_GATES": d["gates"],
           "G5_TECHMAPS": " ".join(str(f) for f in d["techmaps"].values()),
           "G5_BUF": "1" if d["buf"] else "0", "G5_TRI": "1" if d["tri"] else "0",
           "G5_TBUF": str(d["tbuf"] or ""), "G5_MODEL": str(G5_MODEL), "G5_RUN": str(sub)}
    log = sub / "g5_yosys.log"
    rc, out, err = run_tool(["yosys", "-q", "-l", str(log), "-c", str(script)], sub, env)
    (sub / "g5_stdout.txt").write_text(out + ("\n--- stderr\n" + err if err else ""))
    result = {"rc": rc, "stderr": err, "log": log.read_text() if log.exists() else "",
              "top": d["top"], "run": sub}
    for k in ("generic", "mapped"):
        f = sub / f"g5_{k}_stat.json"
        try:
            result[k] = json.loads(f.read_text())
        except (OSError, ValueError):
            result[k] = None
    return [], result


def cells_by_type(stat, top):
    """{cell type: count} of the top module in a `stat -json` file, or None."""
    if not stat:
        return None
    mods = stat.get("modules", {})
    m = mods.get("\\" + top) or mods.get(top)
    if m is None:
        return None
    return dict(m.get("num_cells_by_type", {}))


def g5_judge(lib_path, result, d: dict, impl: dict) -> list[str]:
    """The verdict on one design's run: Yosys ended well with no error or warning; the generic
    netlist held only gate types the plan gives a cell (and the placed three-state cells); the
    mapped netlist holds exactly the cells those gates map onto, in those numbers; and the proof
    ended in SUCCESS, followed by the script's end marker. Anything else (a failed, undecided or
    missing proof) fails."""
    p = []
    what = f"{lib_path} ({d['top']})"
    rc, err, log = result["rc"], result["stderr"] or "", result["log"]
    if rc != 0:
        p.append(f"{what}: yosys ended with status {rc}")
    for ln in err.splitlines():
        if ln.strip():
            p.append(f"{what}: yosys stderr: {ln}")
    lines = [ln.strip() for ln in log.splitlines()]
    for ln in lines:
        if ln == G5_ABC_NOTE:
            continue
        if re.match(r"^(ERROR|Warning)\b", ln) or "warning" in ln.lower() or "FAIL" in ln \
                or "timeout" in ln.lower() or "interrupted" in ln.lower():
            p.append(f"{what}: yosys: {ln}")
    tbuf_cell = G5_PREFIX + impl["$_TBUF_"][0] if d["tri"] else None
    gen = cells_by_type(result.get("generic"), result["top"])
    want = {}
    if gen is None:
        p.append(f"{what}: no statistics of the generic netlist")
    else:
        allowed = set(d["techmaps"]) | ({tbuf_cell} if tbuf_cell else set())
        if not gen or not set(gen) <= allowed:
            p.append(f"{what}: generic netlist holds {gen}, not only {sorted(allowed)}")
        for g, n in gen.items():
            cell = tbuf_cell if g == tbuf_cell else (G5_PREFIX + impl[g][0] if g in impl else g)
            want[cell] = want.get(cell, 0) + n
    mapped = cells_by_type(result.get("mapped"), result["top"])
    if mapped is None:
        p.append(f"{what}: no statistics of the mapped netlist")
    elif not mapped or mapped != want:
        p.append(f"{what}: mapped netlist holds {mapped}, the generic gates map onto {want}")
    succ = [i for i, ln in enumerate(lines) if ln == G5_SUCCESS]
    done = [i for i, ln in enumerate(lines) if ln == "G5 proof_done"]
    if len(succ) != 1 or len(done) != 1 or not succ[0] < done[0]:
        p.append(f"{what}: no decided proof (SUCCESS lines {len(succ)}, "
                 f"end markers {len(done)})")
    return p


def g5_coverage(held, impl, results) -> tuple[dict, list[str]]:
    """Over the designs' runs: {cell: number used} and the problems: a cell the library holds
    that no mapping uses, or whose pin no mapping drives with a design signal (its part in the
    written function goes unproven), and a library of several cell kinds mapped onto one."""
    used, pins = {}, {}
    for d, r in results:
        gen = cells_by_type(r.get("generic"), r["top"]) or {}
        for g, n in gen.items():
            if n < 1:
                continue
            if g in impl:
                cell, ps = impl[g]
            elif d["tri"] and g == G5_PREFIX + impl["$_TBUF_"][0]:
                cell, ps = impl["$_TBUF_"]
            else:
                continue
            pins.setdefault(cell, set()).update(ps)
        for c, n in (cells_by_type(r.get("mapped"), r["top"]) or {}).items():
            short = c[len(G5_PREFIX):] if c.startswith(G5_PREFIX) else c
            used[short] = used.get(short, 0) + n
    p = []
    for cell in sorted(held):
        if not used.get(cell):
            p.append(f"cell {G5_PREFIX}{cell} is held but no mapping uses it: its function "
                     f"is not proven")
            continue
        ins = G5_CELLS[cell][0]
        idle = [x for x in ins if x not in pins.get(cell, set())]
        if idle:
            p.append(f"cell {G5_PREFIX}{cell}: no mapping drives pin(s) {idle} with a design "
                     f"signal, so their part in its function is not proven")
    if len(held) > 1 and len([c for c in used if used[c]]) < 2:
        p.append(f"the library holds {len(held)} cell kinds, the mappings use "
                 f"{sorted(used) or 'none'}: not more than one")
    return used, p


def g5(lib_path, run: Path, script=None, maps=None):
    """G5 on one library: (problems, summary). The summary holds the cells held with their
    stated functions, the gate type to cell choices, per design its run folder and mapped
    cells, and the cells used over all designs. maps: {gate type: techmap file} replacing the
    plan's (planted techmaps)."""
    lib_path = Path(lib_path)
    summary = {"held": {}, "impl": {}, "designs": [], "used": {}}
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"], summary
    try:
        lib = parse_liberty(lib_path)
    except LibertyError as e:
        return [str(e)], summary
    held, p = g5_cells(lib, lib_path)
    summary["held"] = {c: (v[2], v[3]) for c, v in held.items()}
    impl, designs, p2 = g5_plan(held)
    summary["impl"] = {g: c for g, (c, _) in impl.items()}
    p += [f"{lib_path}: {x}" for x in p2]
    if p:
        return p, summary
    results = []
    for d in designs:
        if maps:
            d["techmaps"] = {g: Path(maps.get(g, f)) for g, f in d["techmaps"].items()}
            if d["tri"] and "$_TBUF_" in maps:
                d["tbuf"] = Path(maps["$_TBUF_"])
        p2, r = g5_run(lib_path, run, d, script)
        if p2:
            return p + p2, summary
        p += g5_judge(lib_path, r, d, impl)
        results.append((d, r))
        summary["designs"].append(dict(top=d["top"], run=r["run"], gates=d["gates"],
                                       mapped=cells_by_type(r.get("mapped"), r["top"]) or {}))
    used, p2 = g5_coverage(held, impl, results)
    summary["used"] = used
    p += [f"{lib_path}: {x}" for x in p2]
    return p, summary
