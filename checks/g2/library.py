"""The written library (Group, Cell, Library, read_cell, read_library, missing_cells): every cell
G2 judges, its timing groups, tables, output pin capacitance and points. Imports settings,
points, states and the shared package.

The tables a group must hold follow its kind (settings.group_kinds; the specification, section
4.4): cell_rise, cell_fall, rise_transition and fall_transition each once, except a
three_state_disable group, which holds cell_rise and cell_fall only: a transition table there
is refused, naming its file and line. The output pin's rise_capacitance and fall_capacitance
(or capacitance for both; none: 0) are what OpenSTA adds to the external load in each lookup
(points.lookup_load).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from shared.decimals import number
from shared.expressions import ExprError, parse_expr
from shared.liberty import parse_liberty
from shared.liberty_tables import lib_units, read_table
from shared.libraries import library_corner
from shared.misses import misses_row
from shared.tools import CheckError

from .points import cell_points, check_points
from .settings import KINDS, TYPES, group_kinds
from .states import group_jobs

PREFIX = "sky130_fd_sc_hd__"
SENSES = ("positive_unate", "negative_unate")


@dataclass
class Group:
    index: int           # position among the output's timing groups
    related: str
    ttype: str
    sense: str
    tables: dict         # table kind -> liberty_tables.Table (s, F)
    where: str

    @property
    def key(self):
        return (self.related, self.ttype, self.sense)

    @property
    def arc_kind(self):
        return f"{self.ttype} {self.sense}"

    @property
    def kinds(self):
        """The table kinds the group holds (settings.group_kinds)."""
        return group_kinds(self.ttype)


@dataclass
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    three_state: str | None
    ftree: tuple
    ttree: tuple | None
    groups: list
    slews: tuple         # s, the cell's written slew axis
    loads: tuple         # F
    where: str
    points: list = None  # [(slew ns, external load pF)]
    cap_rise: float = 0.0  # F, the output pin's rise_capacitance as written (0: none written)
    cap_fall: float = 0.0  # F

    @property
    def short(self):
        return self.name[len(PREFIX):] if self.name.startswith(PREFIX) else self.name

    def group(self, key):
        return next((g for g in self.groups if g.key == key), None)


@dataclass
class Library:
    path: Path
    corner: str
    kind: str
    temp: float
    name: str
    cells: dict                                         # name -> Cell (library order)
    problems: dict = field(default_factory=dict)        # cell name -> why it cannot be judged
    disable_lines: set = field(default_factory=set)     # lines of its three_state_disable groups


def _attr(group, name):
    v = group.attrs.get(name)
    return None if v is None else v[0].strip().strip('"')


def _same_axis(a, b):
    return len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(abs(x), abs(y)) for x, y in zip(a, b))


def output_caps(op, name, cunit):
    """(C_rise, C_fall) in F of an output pin group: its rise_capacitance and fall_capacitance
    (both or neither), else its capacitance for both, else (0, 0). CheckError naming file and
    line for one of the pair alone, a value that is not a number or is negative."""
    got = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        v = op.attrs.get(key)
        if v is not None:
            got[key] = number(v[0], f"{op.path}:{v[1]}") * cunit
            if got[key] < 0:
                raise CheckError(f"{op.path}:{v[1]}: {name} output {key} {v[0]} is negative")
    if ("rise_capacitance" in got) != ("fall_capacitance" in got):
        one = "rise_capacitance" if "rise_capacitance" in got else "fall_capacitance"
        raise CheckError(f"{op.path}:{op.attrs[one][1]}: {name} output writes {one} without its pair")
    if "rise_capacitance" in got:
        return got["rise_capacitance"], got["fall_capacitance"]
    c = got.get("capacitance", 0.0)
    return c, c


def read_cell(cg, lib, templates, tunit, cunit):
    """The Cell of a Liberty cell group; CheckError naming file and line where it cannot be
    judged: not one output, no function, a function or three_state it cannot read, a timing
    group without related_pin, timing_type or timing_sense, a table kind of its group kind
    missing, given twice or not a full 2-D table, a transition table in a three_state_disable
    group (section 4.4), two groups of one key, tables on different axes, an output pin
    capacitance it cannot read, points off."""
    name = cg.name().strip('"')
    ins, outs = [], []
    for p in cg.sub("pin"):
        d = _attr(p, "direction")
        pn = p.name().strip('"')
        if d == "input":
            ins.append(pn)
        elif d == "output":
            outs.append(p)
        else:
            raise CheckError(f"{p.where()}: pin {pn} of {name} has direction {d!r}")
    if len(outs) != 1:
        raise CheckError(f"{cg.where()}: {name} has {len(outs)} output pins; G2 judges one-output cells")
    op = outs[0]
    out = op.name().strip('"')
    func = _attr(op, "function")
    if func is None:
        raise CheckError(f"{op.where()}: output {out} of {name} has no function")
    ts = _attr(op, "three_state")
    try:
        ftree = parse_expr(func, ins)
        ttree = parse_expr(ts, ins) if ts is not None else None
    except ExprError as e:
        raise CheckError(f"{op.where()}: {name}: cannot read function {func!r} or three_state "
                         f"{ts!r}: {e}")
    groups = []
    for t in op.sub("timing"):
        rp, tt, sn = _attr(t, "related_pin"), _attr(t, "timing_type"), _attr(t, "timing_sense")
        if rp not in ins:
            raise CheckError(f"{t.where()}: {name}: related_pin {rp!r} is not one input pin")
        if tt not in TYPES:
            raise CheckError(f"{t.where()}: {name} {rp}: timing_type {tt!r} is not one of {', '.join(TYPES)}")
        if sn not in SENSES:
            raise CheckError(f"{t.where()}: {name} {rp}: timing_sense {sn!r} is not one of {', '.join(SENSES)}")
        tables = {}
        for k in KINDS:
            gs = t.sub(k)
            if k not in group_kinds(tt):
                if gs:
                    raise CheckError(f"{gs[0].where()}: {name} {rp} {tt} {sn} writes a {k} table: a "
                                     f"three_state_disable group holds cell_rise and cell_fall only "
                                     f"(the specification, section 4.4: a released output has no "
                                     f"driven edge)")
                continue
            if len(gs) != 1:
                raise CheckError(f"{t.where()}: {name} {rp} {tt} {sn}: {len(gs)} {k} tables, not 1")
            tables[k] = read_table(gs[0], lib, templates, tunit, cunit)
        g = Group(len(groups), rp, tt, sn, tables, t.where())
        if any(h.key == g.key for h in groups):
            raise CheckError(f"{t.where()}: {name}: a second timing group {rp} {tt} {sn}")
        groups.append(g)
    if not groups:
        raise CheckError(f"{op.where()}: {name}: output {out} has no timing group")
    first = groups[0].tables[KINDS[0]]
    for g in groups:
        for k, tb in g.tables.items():
            if not (_same_axis(tb.slews, first.slews) and _same_axis(tb.loads, first.loads)):
                raise CheckError(f"{tb.where}: {name} {g.related} {k}: its axes differ from those of "
                                 f"{first.where}; G2 takes one point set per cell")
    cr, cf = output_caps(op, name, cunit)
    cell = Cell(name, tuple(ins), out, func, ts, ftree, ttree, groups, tuple(first.slews),
                tuple(first.loads), cg.where(), None, cr, cf)
    cell.points = cell_points(cell.slews, cell.loads, cg.where(), (cr, cf))
    check_points(cell, cell.points)
    for g in groups:
        group_jobs(cell, g)          # a group with no sensitising state cannot be judged
    return cell


def read_library(path, corner, kind):
    """The written library at path, its corner checked (shared/libraries.py, library_corner: the
    operating_conditions, nom_* and the library name against the corner name; its temperature
    is the runs' temperature). A cell that cannot be judged is named in problems."""
    path = Path(path)
    lib = parse_liberty(path)
    temp = library_corner(lib, corner)
    tunit, cunit = lib_units(lib)
    dm = _attr(lib, "delay_model")
    if dm != "table_lookup":
        raise CheckError(f"{lib.where()}: delay_model is {dm!r}, not table_lookup")
    templates = {g.name(): g for g in lib.sub("lu_table_template")}
    out = Library(path, corner, kind, temp, lib.name().strip('"'), {})
    for cg in lib.sub("cell"):
        out.disable_lines |= {t.line for p in cg.sub("pin") for t in p.sub("timing")
                              if _attr(t, "timing_type") == "three_state_disable"}
        name = cg.name().strip('"')
        if name in out.cells or name in out.problems:
            out.problems[name] = f"{cg.where()}: cell {name} written twice"
            out.cells.pop(name, None)
            continue
        try:
            out.cells[name] = read_cell(cg, lib, templates, tunit, cunit)
        except CheckError as e:
            out.problems[name] = str(e)
    if not out.cells and not out.problems:
        raise CheckError(f"{path}: the library holds no cell")
    return out


def missing_cells(lib: Library, required, misses):
    """(failures, left out) for the listed cells missing from the library: a missing cell fails,
    except in an extracted library a cell that MISSES.md names with the corner and 'extracted'
    (shared/misses.py, misses_row), which is left out with that row."""
    bad, left = [], []
    for n in required:
        if n in lib.cells or n in lib.problems:
            continue
        row = misses_row(misses, n[len(PREFIX):], lib.corner) if lib.kind == "extracted" else None
        if row:
            left.append((n, row.strip()))
        else:
            bad.append(f"{lib.path}: listed cell {n} is missing"
                       + (" (and no MISSES.md row names it with the corner and 'extracted')"
                          if lib.kind == "extracted" else ""))
    return bad, left
