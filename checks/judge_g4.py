"""G4, OpenSTA (the specification, section 5.5): OpenSTA reads every written Liberty with no
error or warning, and its report_dcalc value at every grid point of every table of every arc
equals the written value; the timing groups are those the written function and three_state
imply. A three_state_disable group holds cell_rise and cell_fall only (section 4.4,
GROUP_KINDS). The grid point's load is total_output_net_capacitance: G4 gives OpenSTA the
index less the output pin's own capacitance of the table's output edge, which OpenSTA adds to
the net (driver_caps, LOOKUP_ROUNDS), and requires the lookup to land on the index.

This module shares no code with savt's product code. It reads Liberty with the checks' tool
gates' reader (shared/liberty.py, parse_liberty_for_tools) and its tables with its own reader
(tables, below), runs OpenSTA on scripts in tcl/, and parses its output strictly: a line it does
not recognise is a problem, never ignored. Every judge returns a list of problems (strings); an
empty list is a pass.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from shared.expressions import ExprError, eval_expr, parse_expr   # the checks' expression reader
from shared.liberty import LibertyError, ToolGroup, parse_liberty_for_tools
from shared.sta import disable_group_lines, let_disable_warnings, sta, tcl_quote
from shared.tools import TCL, CheckError

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# The tables a timing group holds by its timing_type (the specification, section 4.4): a
# three_state_disable group holds cell_rise (0 -> Z) and cell_fall (1 -> Z) only, no transition
# table (a released output has no driven edge); every other group all four. A table of a kind
# its group does not hold is a problem, whatever its form (a scalar included).
GROUP_KINDS = {"three_state_disable": ("cell_rise", "cell_fall")}
# The output edge a table describes: OpenSTA adds the driver pin's rise_capacitance to the net
# for a rising output and its fall_capacitance for a falling one (0Z counts as rising, 1Z as
# falling; report_dcalc's total_output_net_capacitance on einvp_2 shows it, test_g4_sta.py).
TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise",
              "cell_fall": "fall", "fall_transition": "fall"}


def group_kinds(timing_type):
    return GROUP_KINDS.get(timing_type, TABLE_KINDS)


# --------------------------------------------------------------------------- G4: the tables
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


def tables(lib: ToolGroup, path) -> tuple[list[Table], list[str]]:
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
                    n = len(tg.sub(kind))
                    if kind not in group_kinds(ttype):
                        if n:
                            problems.append(f"{path}:{tg.sub(kind)[0].line}: {gname}: {n} "
                                            f"{kind} table(s); a {ttype} group holds none "
                                            f"(the specification, section 4.4: "
                                            f"{' and '.join(group_kinds(ttype))} only)")
                        continue
                    if n != 1:
                        problems.append(f"{path}:{tg.line}: {gname}: {n} "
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


def static_problems(lib: ToolGroup, path) -> list[str]:
    """What the Liberty text must say for OpenSTA to time it as written."""
    p = []
    if lib.attr("delay_model") != "table_lookup":
        p.append(f"{path}: delay_model is {lib.attr('delay_model')!r}, not 'table_lookup'")
    return p


# --------------------------------------------------------------------------- G4: reading
READ_PASSED: dict = {}   # library path -> the Warning 1210 lines g4_read let through (report)


def g4_read(lib_path, run: Path) -> list[str]:
    """OpenSTA reads the library: every line it prints must be one of the script's own
    markers; a warning, an error or any other line is a problem, but the Warning 1210 ("missing
    rise_transition." / "missing fall_transition.") at the line of one of the library's
    three_state_disable groups (shared.sta.let_disable_warnings: section 4.4's form, against
    section 5.5; MISSES.md holds the row), which is let through and kept in READ_PASSED."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"]
    rc, out, err = sta([f"set lib_file {tcl_quote(lib_path)}",
                        f"source {tcl_quote(TCL / 'g4_read.tcl')}"], run, "g4_read")
    p = []
    try:
        out, READ_PASSED[str(lib_path)] = let_disable_warnings(out, {lib_path: disable_group_lines(lib_path)})
    except CheckError as e:
        p.append(str(e))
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
        lib = parse_liberty_for_tools(lib_path)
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
# The lookup falls exactly on the grid point as OpenSTA holds it (g4_dcalc_run's later passes;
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


def cell_pins(lib: ToolGroup, cell: str):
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
    ("point", re.compile(rf"^G4POINT (\S+) (\S+) (\S+) (rise|fall|both) {_NUM} {_NUM} {_NUM} "
                         rf"{_NUM} {_NUM}$")),
    ("end", re.compile(r"^G4END$")),
]
# OpenSTA 3.1's "Arc type:" words for the Liberty timing_type of a group
STA_ARC_TYPE = {"combinational": "combinational", "three_state_enable": "tristate enable",
                "three_state_disable": "tristate disable"}


def parse_dcalc(out: str):
    """Parses the output of tcl/g4_dcalc.tcl. Returns (records, problems); a record is
    {point: (related, pin, input port, slew, load), edge: the output edge whose tables the
    applied load serves (rise, fall or both, load_edges), applied: (slew, pin load, wire
    load), arcsets: [...]},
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
            cur = {"point": (g[0], g[1], g[2], float(g[4]), float(g[5])), "edge": g[3],
                   "applied": (float(g[6]), float(g[7]), float(g[8])), "arcsets": [],
                   "lines": n}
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
            edge.setdefault(f"{stage}_rows", []).append([float(x) for x in g[1:] if x is not None])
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
# prints them: (delay table, transition table or None)}. The three-state edges, read from
# OpenSTA 3.1's report_dcalc on einvp_2 (tcl/g4_dcalc.tcl): an enable arc prints Z1
# (cell_rise, rise_transition) and Z0 (cell_fall, fall_transition); a disable arc prints 0Z
# (cell_rise: the output leaves 0) and 1Z (cell_fall). A disable group holds no transition
# table (GROUP_KINDS): G4 compares its two delays and asks for no slew (OpenSTA then prints
# "Driver waveform slew = 0" and no "Slew =" line for the edge).
EDGE_TABLES = {
    ("combinational", "negative_unate"): {("v", "^"): ("cell_rise", "rise_transition"),
                                          ("^", "v"): ("cell_fall", "fall_transition")},
    ("combinational", "positive_unate"): {("^", "^"): ("cell_rise", "rise_transition"),
                                          ("v", "v"): ("cell_fall", "fall_transition")},
    ("three_state_enable", "positive_unate"): {("^", "Z1"): ("cell_rise", "rise_transition"),
                                               ("^", "Z0"): ("cell_fall", "fall_transition")},
    ("three_state_enable", "negative_unate"): {("v", "Z1"): ("cell_rise", "rise_transition"),
                                               ("v", "Z0"): ("cell_fall", "fall_transition")},
    ("three_state_disable", "negative_unate"): {("v", "0Z"): ("cell_rise", None),
                                                ("v", "1Z"): ("cell_fall", None)},
    ("three_state_disable", "positive_unate"): {("^", "0Z"): ("cell_rise", None),
                                                ("^", "1Z"): ("cell_fall", None)},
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


def function_group_problems(lib: ToolGroup, path) -> list[str]:
    """Each output pin's timing groups against its written function and three_state: every
    (related pin, timing_type, timing_sense) the function implies has a group and no group
    stands where it implies none. OpenSTA times a group as its timing_sense says, whatever the
    function ("Kit and tool facts", OpenSTA 3.1: a positive_unate sense on an inverting arc is
    accepted silently), so a group whose sense is flipped is caught here, by what OpenSTA
    would time against what the cell does by its own written function."""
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
    lib = parse_liberty_for_tools(lib_path)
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


# ------------------------------------------------------------------ the driver pin's capacitance
# The index_2 of every table is total_output_net_capacitance, and OpenSTA adds the driver pin's
# own capacitance to the net (kit and tool facts, "Three-state outputs"; the specification,
# section 4.4): set_load X looks up at X + C_rf, C_rf the pin's rise_capacitance for the edges
# where the output rises (^, Z1, 0Z) and its fall_capacitance where it falls (v, Z0, 1Z). G4
# gives set_load = index - C_rf, so that the lookup lands on the index, and requires that it
# does (the looked-up load printed by report_dcalc is the grid point as OpenSTA holds it).
STA_EDGE_RF = {"^": "rise", "Z1": "rise", "0Z": "rise", "v": "fall", "Z0": "fall", "1Z": "fall"}


def driver_caps(lib: ToolGroup, cell: str, pin: str) -> dict:
    """{"rise": C, "fall": C} (the library's capacitance unit) of the cell's output pin: its
    rise_capacitance (fall_capacitance) where written, else its capacitance, else 0 (an output
    that carries none). A value that is not a number, or no such pin, is a LibertyError."""
    for c in lib.sub("cell"):
        if not (c.args and c.args[0] == cell):
            continue
        for p in c.sub("pin"):
            if not (p.args and p.args[0] == pin):
                continue
            out = {}
            for rf in ("rise", "fall"):
                name = f"{rf}_capacitance" if p.attr(f"{rf}_capacitance") is not None \
                    else "capacitance"
                v = p.attr(name)
                if v is None:
                    out[rf] = 0.0
                    continue
                try:
                    out[rf] = float(v)
                except ValueError:
                    raise LibertyError(f"{cell} pin {pin}: {name} {v!r} is not a number") \
                        from None
            return out
    raise LibertyError(f"no pin {pin} of cell {cell}")


def load_edges(caps) -> tuple:
    """The loads G4 applies per grid point: one for both output edges where the pin's rise and
    fall capacitances are equal (0 included), else one for the tables of each edge."""
    return ("both",) if caps["rise"] == caps["fall"] else ("rise", "fall")


def edge_cap(caps, edge) -> float:
    return caps["rise" if edge == "both" else edge]


def record_edge(caps, kind) -> str:
    """The load edge whose report holds the lookup of a table of this kind."""
    return "both" if load_edges(caps) == ("both",) else TABLE_EDGE[kind]


def _dcalc_script(lib_path, vfile, points, digits):
    """points: (related, pin, slew, load, edge, slew applied, pin load applied, wire load
    applied)."""
    lines = [f"set lib_file {tcl_quote(lib_path)}", f"set verilog_file {tcl_quote(vfile)}",
             "set top g4_top", f"set digits {digits}", "set points {"]
    for rel, pin, s, c, edge, s_apply, c_apply, w_apply in points:
        lines.append(f"  {{u1 {rel} {pin} i_{rel} o_{pin} {s_apply!r} {c_apply!r} {s!r} {c!r} "
                     f"{edge} {w_apply!r}}}")
    return lines + ["}", f"source {tcl_quote(TCL / 'g4_dcalc.tcl')}"]


def nearest(values, x):
    """The value of the list nearest to x (the first of equals)."""
    best = None
    for v in values:
        if best is None or abs(v - x) < abs(best - x):
            best = v
    return best


def held_axis_values(out):
    """From a first-pass output: {(rel, pin, slew, load, edge): (slew, load) as OpenSTA holds
    the index values}, the printed axis entries nearest the grid point asked for, read on an
    output edge of the record's load edge."""
    recs, _ = parse_dcalc(out)
    held = {}
    for r in recs:
        rel, pin = r["point"][0].split("/")[-1], r["point"][1].split("/")[-1]
        s, c = r["point"][3], r["point"][4]
        for (_, to), e in ((k, e) for a in r["arcsets"] for k, e in a["edges"].items()):
            if r["edge"] != "both" and STA_EDGE_RF.get(to) != r["edge"]:
                continue
            a1, a2 = e.get("delay_axis1", []), e.get("delay_axis2", [])
            if a1 and a2:
                hs, hc = nearest(a1, s), nearest(a2, c)
                if near_f32(hs, s) and near_f32(hc, c):
                    held[(rel, pin, s, c, r["edge"])] = (hs, hc)
                break
    return held


# OpenSTA adds the applied load and the pin's capacitance as 32-bit floats (in farads) and
# prints the sum as a 32-bit float in the library's unit, so a pin load of index - C_rf alone
# can land a float spacing off the held index, and on some points no pin load lands on it
# (the sums step over it). Where C_rf is not 0, G4 applies a pin load of index - C_rf less
# REMAINDER_ULPS float spacings of the index and hands the rest to a wire load (set_load
# -wire_load; OpenSTA's total_output_net_capacitance is the pin and wire loads together),
# searched by halving in [0, 2 x REMAINDER_ULPS spacings] until the lookup lands on the held
# index (lookup_side: printed as it, and interpolating nothing), at most LOOKUP_ROUNDS runs in
# all. A lookup still off then fails in the judge ("off the grid point it holds"), never
# widened; the judge also requires the wire load to stay in that interval, so the load applied
# is index - C_rf to within a few float spacings.
LOOKUP_ROUNDS = 10
REMAINDER_ULPS = 4


def f32_spacing(x: float) -> float:
    """The spacing of 32-bit floats at |x| (0 for 0)."""
    return 2.0 ** (math.floor(math.log2(abs(x))) - 23) if x else 0.0


def remainder_bound(c: float, cap: float) -> float:
    """The largest wire load G4 applies at load index c with a pin capacitance cap."""
    return 2 * REMAINDER_ULPS * f32_spacing(c) if cap else 0.0


def lookup_side(e, stage, hs, hc):
    """Where the load OpenSTA looked up in the stage ("delay" or "slew") table of edge e lies
    against the held load index hc at the held slew hs: -1 below, 0 on it (or not to be told:
    a table flat there), +1 above; None where e prints no such lookup. Read from what OpenSTA
    printed: the load looked up; where that prints as hc, the table value against OpenSTA's own
    value at (hs, hc) among the four it prints around the point (a load a float spacing off the
    index can print as the index and still interpolate), the side given by whether the value
    moved toward the other load printed or away from it."""
    li, ax1, ax2 = (e.get(f"{stage}_load_in"), e.get(f"{stage}_axis1", []),
                    e.get(f"{stage}_axis2", []))
    rows, val = e.get(f"{stage}_rows", []), e.get(f"{stage}_table")
    if li is None:
        return None
    if li != hc:
        return -1 if li < hc else 1
    if val is None or hs not in ax1 or hc not in ax2 or len(rows) != len(ax1) \
            or any(len(r) != len(ax2) for r in rows):
        return None
    i, j = ax1.index(hs), ax2.index(hc)
    vh = rows[i][j]
    if val == vh or len(ax2) < 2:
        return 0
    o = 1 - j
    vo = rows[i][o]
    if vo == vh:             # flat along the load: the load does not move the value
        return 0
    toward = (val - vh) / (vo - vh) > 0
    return 1 if toward == (ax2[o] > hc) else -1


def lookup_sides(out, targets):
    """{(rel, pin, slew, load, edge): -1, 0 or +1} from an output, targets {key: (held slew,
    held load)}: the side (lookup_side) of the table lookups printed on the output edges of
    the record's load edge, the one side that is not 0 (0 where all are; where two disagree,
    the key is left out: no side to move to)."""
    recs, _ = parse_dcalc(out)
    got = {}
    for r in recs:
        rel, pin = r["point"][0].split("/")[-1], r["point"][1].split("/")[-1]
        key = (rel, pin, r["point"][3], r["point"][4], r["edge"])
        if key not in targets:
            continue
        sides = set()
        for (_, to), e in ((k, e) for a in r["arcsets"] for k, e in a["edges"].items()):
            if r["edge"] != "both" and STA_EDGE_RF.get(to) != r["edge"]:
                continue
            sides |= {lookup_side(e, st, *targets[key]) for st in ("delay", "slew")}
        sides -= {None}
        moved = sides - {0}
        if len(moved) == 1:
            got[key] = moved.pop()
        elif sides and not moved:
            got[key] = 0
    return got


def g4_dcalc_run(lib_path, run: Path, cells=None):
    """Runs tcl/g4_dcalc.tcl on a one-instance netlist of each cell of the library, at every
    grid point of its tables (per load edge, load_edges), in passes: the first at the written
    index values, to read the index values as OpenSTA holds them (32-bit floats, printed with
    DCALC_DIGITS decimals); the next at those held values, so that the lookup falls exactly on
    the grid point. The load applied is the index less the output pin's own capacitance of
    that edge (driver_caps), which OpenSTA adds back (the float rounding of that sum: a wire
    remainder, LOOKUP_ROUNDS). Returns (problems, outputs) with outputs {cell: (rc, out,
    err)} of the last pass. cells: run only these cells (planted copies changed in one
    cell)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"], {}
    try:
        lib, tabs, _ = _read_tables(lib_path)
    except LibertyError as e:
        return [str(e)], {}
    problems, outputs = [], {}
    try:
        disable = {lib_path: disable_group_lines(lib_path)}
    except CheckError as e:
        return [str(e)], {}

    def sta_lib(script, name):
        # OpenSTA reads the library in every run: its Warning 1210 at a disable group's line
        # (section 4.4's form; g4_read says so) is taken out of what the judge reads.
        rc, out, err = sta(script, run, name)
        return rc, let_disable_warnings(out, disable)[0], err

    for cell in sorted({t.cell for t in tabs}):
        if cells is not None and cell not in cells:
            continue
        ins, outs = cell_pins(lib, cell)
        vfile = run / f"g4_{cell}.v"
        vfile.write_text(one_instance_verilog(cell, ins, outs))
        pts, caps = [], {}
        try:
            for rel, pin, s, c in grid_points(tabs, cell):
                if pin not in caps:
                    caps[pin] = driver_caps(lib, cell, pin)
                pts += [(rel, pin, s, c, e) for e in load_edges(caps[pin])]
        except LibertyError as e:
            problems.append(f"{lib_path}: {e}")
            continue
        # A load index below the pin's own capacitance (and the wire remainder) is a total no
        # net can have: OpenSTA refuses a negative set_load ("Error 572 ... is not a positive
        # float", and stops the run), so no run looks it up; the judge checks those points by
        # below_pin_line.
        pts = [p for p in pts
               if p[3] - edge_cap(caps[p[1]], p[4]) - remainder_bound(p[3], edge_cap(caps[p[1]], p[4])) >= 0]
        first = sta_lib(_dcalc_script(lib_path, vfile, [p + (p[2], p[3] - edge_cap(caps[p[1]], p[4]),
                                                              0.0) for p in pts], DCALC_DIGITS),
                        f"g4_dcalc_{cell}_pass1")
        held = held_axis_values(first[1])
        target = {p: held.get(p, (p[2], p[3])) for p in pts}
        applied, search = {}, {}
        for p, (hs, hc) in target.items():
            cap = edge_cap(caps[p[1]], p[4])
            w = remainder_bound(hc, cap) / 2
            applied[p] = (hs, hc - cap - w, w)
            if cap:
                search[p] = [0.0, 2 * w]
        for k in range(LOOKUP_ROUNDS):
            outputs[cell] = sta_lib(_dcalc_script(lib_path, vfile, [p + applied[p] for p in pts],
                                                  DCALC_DIGITS), f"g4_dcalc_{cell}_{k + 2}")
            sides = lookup_sides(outputs[cell][1], {p: target[p] for p in search})
            off = [p for p in search if sides.get(p, 0) != 0]
            if not off:
                break
            for p in off:
                lo_hi = search[p]
                lo_hi[0 if sides[p] < 0 else 1] = applied[p][2]
                applied[p] = applied[p][:2] + ((lo_hi[0] + lo_hi[1]) / 2,)
    return problems, outputs


def g4_dcalc_judge(lib_path, outputs, corner_temp=None):
    """Compares OpenSTA's report_dcalc (outputs of g4_dcalc_run) with the tables written in
    lib_path, at every grid point of every table of every timing group. Each written group is
    matched to the one arc set OpenSTA reports from its related pin to its pin with the same
    type and sense (STA_ARC_TYPE), and each table to the edge EDGE_TABLES gives, in the report
    of the load applied for that table's output edge (record_edge); an arc set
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
        ctabs = [t for t in tabs if t.cell == cell]
        caps = {}
        for t in ctabs:
            try:
                caps.setdefault(t.pin, driver_caps(lib, cell, t.pin))
            except LibertyError as e:
                problems.append(f"{lib_path}: {e}")
                caps.setdefault(t.pin, None)
        byp = {}
        for r in recs:
            inst_rel, inst_pin, _, s, c = r["point"]
            key = (inst_rel.split("/")[-1], inst_pin.split("/")[-1], s, c, r["edge"])
            if key in byp:
                problems.append(f"{lib_path}: sta reported point {key} twice")
            byp[key] = r
            cap = caps.get(key[1])
            w = r["applied"][2]
            if cap is not None and r["edge"] in load_edges(cap) \
                    and not 0.0 <= w <= remainder_bound(c, edge_cap(cap, r["edge"])):
                problems.append(f"{lib_path}: {cell} {key[0]}->{key[1]} at slew {s} load {c} "
                                f"({r['edge']}): wire load {w} outside [0, "
                                f"{remainder_bound(c, edge_cap(cap, r['edge']))}]")
        # the arc sets OpenSTA reports at each point, against the written groups
        groups = {}
        for t in ctabs:
            groups.setdefault((t.related, t.pin), set()).add((t.type, t.sense))
        odd = {}
        for (rel, pin, s, c, _), r in byp.items():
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
            if caps.get(t.pin) is None:
                continue
            redge = record_edge(caps[t.pin], t.kind)
            for i, s in enumerate(t.slews):
                for j, c in enumerate(t.loads):
                    where = f"{lib_path}:{t.line}: {cell} {t.arc()} {t.kind} at slew {s} load {c}"
                    r = byp.get((t.related, t.pin, s, c, redge))
                    cap_e = edge_cap(caps[t.pin], redge)
                    if r is None and c - cap_e - remainder_bound(c, cap_e) < 0:
                        below_pin_line(t, i, j, caps[t.pin], where, problems, compared)
                        continue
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
                    elif lookup_side(e, stage, si, li) not in (0, None):
                        problems.append(f"{where}: sta looked up slew {si} load {li}, printed "
                                        f"as the grid point but interpolating off the grid "
                                        f"point it holds (table value {e.get(stage + '_table')})")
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


# The line G4 checks a load index below the pin's own capacitance against: savt writes such a
# column (no external load realises it; MISSES.md, "load index values below Z's own
# capacitance") as the straight line in load through the first two columns above the greater
# of the pin's rise and fall capacitance. Tolerance: the ten decimals the values are written
# with, half a unit of the last (LINE_HALF) on the value and on each of the two it is drawn
# through, those two weighted as the line weighs them (an extrapolation magnifies them), and a
# relative 1e-9.
LINE_HALF = 0.5e-10
LINE_REL = 1e-9


BELOW_PIN: dict = {}   # library path -> values judged by below_pin_line (the report says so)


def below_pin_line(t, i, j, caps, where, problems, compared):
    """Judges the written value t.values[i][j], at a load index no set_load reaches, against the
    straight line through the row's first two load index values above max(rise, fall)
    capacitance of the pin (caps); fewer than two such columns fails. Appends to compared (the
    line's value in the place of OpenSTA's; counted in BELOW_PIN) and to problems."""
    top = max(caps["rise"], caps["fall"])
    above = [k for k, c in enumerate(t.loads) if c > top]
    if len(above) < 2:
        problems.append(f"{where}: fewer than two load index values above the pin's own "
                        f"capacitance {top}: no line to check the value below it against")
        return
    a, b = above[0], above[1]
    row = t.values[i]
    want = row[a] + (row[b] - row[a]) * (t.loads[j] - t.loads[a]) / (t.loads[b] - t.loads[a])
    w = row[j]
    f = (t.loads[j] - t.loads[a]) / (t.loads[b] - t.loads[a])
    tol = LINE_HALF * (1 + abs(1 - f) + abs(f)) + LINE_REL * abs(want)
    compared.append(((t.cell, t.related, t.pin, t.type, t.sense, t.kind, t.slews[i], t.loads[j]),
                     want, w, tol))
    lib = where.split(":")[0]
    BELOW_PIN[lib] = BELOW_PIN.get(lib, 0) + 1
    if abs(w - want) > tol:
        problems.append(f"{where}: below the pin's own capacitance {top}: written {w!r}, the "
                        f"line through the load index values {t.loads[a]} and {t.loads[b]} "
                        f"gives {want!r} (|d| {abs(w - want):.3g} > {tol:.3g})")


def g4_dcalc(lib_path, run: Path, corner_temp=None):
    """G4's delay check on one library: run, then judge against the same file."""
    p, outputs = g4_dcalc_run(lib_path, run)
    if p:
        return p, []
    return g4_dcalc_judge(lib_path, outputs, corner_temp)
