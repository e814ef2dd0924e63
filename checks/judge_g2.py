"""G2, unseen points (the specification, section 5.3): every cell, every timing group and every
table kind of a written library, as OpenSTA interpolates the written tables, against direct
transistor-level ngspice runs of the netlist the library was made from. The checks' own code:
nothing is imported from savt's src/ or templates/; the Liberty reader, the corner check,
the ngspice error forms, the Liberty expression reader and the netlist port reader are the
checks' own shared ones (checks/shared/).

What is judged, per library (work/lib/hd_<corner>_<kind>.lib): every cell it holds and every
timing group of that cell's output (read_library). For each cell, POINTS_PER_CELL points on the
cell's own axes (cell_points): each the geometric middle of one interval of the written slew
axis and one of the written load axis (4 significant digits), so that no table holds it; the
last interval of each axis, and of both at once, holds one (check_points refuses a set that
does not). At each point:

- ngspice (checks/decks/g2_cells.sp, one session per library, all cells, groups and states in
  it): per timing group, one copy of the cell per sensitising state of the other inputs, worked
  out here from the written function and three_state (group_jobs); the reference value of a
  table kind at a point is the GREATEST over the states that give that table kind, as the
  written value is (section 4.4). Measurement (the data-flow contract's definitions): linear
  input ramp whose 20-80 % time is the slew (0-100 % in slew / 0.6); ideal load capacitor;
  delay 50 % to 50 %; transition 20 % to 80 % of VDD. three_state_enable: the output held at
  the rail opposite its enabled level by R_PULL = 20 kOhm through a switch that opens at
  T_SWITCH, before the enabling edge starts at T1; delay and transition as above.
  three_state_disable: R_PULL to the rail opposite the driven level throughout; delay from the
  input's 50 % to the output having moved DV = 10 % of VDD from the level it held at T1, when
  the input edge starts; transition from 20 % to 80 % of the way from that level to the pull's
  rail. Each transient starts from the DC operating point (the settled state) with every ramp
  at its start level and moves every ramp once: one transient per point with all ramps rising,
  one with all falling. The settled state is the definite one: a node inside a series stack
  that an edge leaves floating (o22ai_1's a_307_297# between its A1 and A2 pfets when A2 is
  low and A1 high) settles by leakage over tens of nanoseconds, and an edge measured soon after
  the opposite one finds it at another level, so its output edge comes out faster than from
  the settled state (the report's runs at the table points around a failing value show such a
  difference as one between the check's own values and the written ones there).
- OpenSTA (tcl/g2_dcalc.tcl, report_dcalc from each related pin to the output): the delay and
  slew of every arc at the point. report_dcalc reports every table kind of every group here,
  three_state_enable (arcs `TE ^ -> Z Z1` and `Z0`: cell_rise/rise_transition and
  cell_fall/fall_transition) and three_state_disable (`TE v -> Z 0Z` and `1Z`: cell_rise and
  rise_transition, cell_fall and fall_transition) included; a table kind it does not report
  fails the check (parse_dcalc), none is interpolated by the check's own code.

Verdict: per library, every (cell, group, table kind, point) within G2_REL (5 %) of the
reference or G2_ABS (2 ps), whichever is larger; the worst error is reported per arc kind
(timing_type and sense) and table kind, never a median.

Cost: the transient's maximum step is tied to the fastest output edge any cell can make at the
point's loads (STEP_*), its length to the slowest (SETTLE_*), and each transient's time-point
count is bounded (count_bound): a run past its bound fails, as does a session past
NGSPICE_TIMEOUT. At most two ngspice sessions run at once (run_sims).
"""
from __future__ import annotations

import itertools
import math
import os
import re
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from shared import tools
from shared.decimals import NUM
from shared.decks import fill_section
from shared.expressions import ExprError, eval_expr, parse_expr
from shared.kit import pdk_root
from shared.liberty import parse_liberty
from shared.liberty_tables import axis_index, lib_units, read_table
from shared.libraries import CORNERS, library_corner
from shared.misses import misses_row
from shared.netlists import netlist_file, port_order
from shared.ngspice import ngspice_problems, parse_meas
from shared.sta import same_printed, sta_line
from shared.stats import worst
from shared.tools import DECKS, REPO, CheckError, tool

DECK = DECKS / "g2_cells.sp"
TCL = tools.TCL / "g2_dcalc.tcl"
LAYOUT = REPO / "work" / "layout"
PREFIX = "sky130_fd_sc_hd__"

VDD = 1.8
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TYPES = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate")
POWER = ("VGND", "VNB", "VPB", "VPWR")

G2_REL = 0.05          # the specification, section 5.3
G2_ABS = 2e-12         # s
G2_MID = 0.25          # each point lies between this and 1 - this of its interval (log scale)

R_PULL = 20e3          # ohm, three-state copies' pull (the data-flow contract)
DV = 0.1 * VDD         # V, the disable delay's output step from the held level
T1 = 0.2e-9            # s, every ramp starts here
T_SWITCH = 0.1e-9      # s, the enable copies' pull switch opens here (before T1)

# The transient of one point: maximum step = (STEP_FAST_T + STEP_FAST_R * C) / STEP_PER_EDGE
# over the smallest load C of any cell at that point, at least STEP_FLOOR: the first term is a
# lower bound of the 20-80 % time of any output edge at load C (the kit's tt_100C_1v80 tables
# of the seven cells lie above 10 ps + 1 kOhm x C everywhere), so each edge gets at least
# STEP_PER_EDGE steps (a step tied to the input ramp alone gives slew errors of several % at
# slow-input, light-load points: the note "Kit and tool facts"). That the step is fine enough
# is checked on every test run: with the step halved no value of nand3_1 moves by more than
# STEP_CHECK (test_g2_unseen.test_step_halved_moves_no_value).
# Length after T1: SETTLE_T + SETTLE_RAMP x ramp + SETTLE_R x C over the cells. SETTLE_R =
# 60 kOhm: the disable copies' 20 kOhm pull takes 1.6 time constants, 32 kOhm x C, to 80 % of
# its way; the slowest driven edge in the kit's tt_100C_1v80 tables
# (o22ai_1 rising, 1.42 ns 20-80 % at 77.8 fF, about 13 kOhm) reaches its last 2 % after about
# 4 time constants, 52 kOhm x C at 100 C. Each output's level at the end is checked (END_TOL,
# and 80 % of the way for a released one): a transient too short fails, never passes.
STEP_FAST_T = 10e-12
STEP_FAST_R = 1e3
STEP_PER_EDGE = 12
STEP_FLOOR = 1e-12
STEP_CHECK = (0.002, 0.1e-12)   # relative, absolute (s): a value's change with the step halved
SETTLE_T = 1e-9
SETTLE_RAMP = 1.2
SETTLE_R = 60e3
START_TOL = 0.01       # x VDD: a combinational output at its rail when the edge starts
FLOAT_TOL = 0.05       # x VDD: an enable copy's floating output at its pull's rail then
HELD_TOL = 0.3         # x VDD: a disable copy's held level near its driven rail (the pull holds
                       # it off the rail; the report gives each run's held levels)
END_TOL = 0.02         # x VDD: a driven output at its new rail at the end of the transient
NGSPICE_TIMEOUT = 1800.0   # s, one session
# Cells whose largest written load exceeds LOAD_GROUP times the smallest largest load of a
# session's cells run in a session of their own: a transient lasts as long as its slowest
# output needs and steps as finely as its fastest, so clkbuf_8 (loads to 0.96 pF) beside cells
# with loads to 0.14 pF would lengthen every transient of theirs sevenfold.
LOAD_GROUP = 3.0
STA_TIMEOUT = 300.0

# The points: (slew interval, load interval) as a fraction of the axis' intervals (None: the
# last interval). For 13 written values: slew intervals 2, 6, last, 4, last; load intervals
# 1, 5, 3, last, last.
POINT_PICKS = ((0.17, 0.09), (0.5, 0.42), (None, 0.25), (0.33, None), (None, None))
POINTS_PER_CELL = len(POINT_PICKS)


# --------------------------------------------------------------------------------------------
# Running a tool with its CPU time

@dataclass
class Proc:
    returncode: int
    stdout: str
    stderr: str
    cpu: float        # s, user + system of the process and its children
    wall: float       # s


def run_process(args, cwd, name, env=None, timeout=None):
    """Runs args in cwd, standard output and error into cwd/name.out and .err, no input.
    Returns a Proc with the CPU time from the kernel's account of the process (wait4). Past
    timeout seconds the process group is killed and CheckError raised."""
    cwd = Path(cwd)
    out_p, err_p = cwd / f"{name}.out", cwd / f"{name}.err"
    t0 = time.monotonic()
    with open(out_p, "w") as fo, open(err_p, "w") as fe:
        p = subprocess.Popen(args, cwd=cwd, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL,
                             env=env, start_new_session=True)
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if timeout is not None and time.monotonic() - t0 > timeout:
                os.killpg(p.pid, signal.SIGKILL)
                os.wait4(p.pid, 0)
                p.returncode = -9
                raise CheckError(f"{args[0]} in {cwd} ({name}) ran past its time-out of {timeout:g} s "
                                 "and was stopped")
            time.sleep(0.05)
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc
    return Proc(rc, out_p.read_text(errors="replace"), err_p.read_text(errors="replace"),
                ru.ru_utime + ru.ru_stime, time.monotonic() - t0)


# --------------------------------------------------------------------------------------------
# The written library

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
    points: list = None  # [(slew ns, load pF)]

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


def _attr(group, name):
    v = group.attrs.get(name)
    return None if v is None else v[0].strip().strip('"')


def _same_axis(a, b):
    return len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(abs(x), abs(y)) for x, y in zip(a, b))


def read_cell(cg, lib, templates, tunit, cunit):
    """The Cell of a Liberty cell group; CheckError naming file and line where it cannot be
    judged: not one output, no function, a function or three_state it cannot read, a timing
    group without related_pin, timing_type or timing_sense, a table kind missing, given twice
    or not a full 2-D table, two groups of one key, tables on different axes, points off."""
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
    cell = Cell(name, tuple(ins), out, func, ts, ftree, ttree, groups, tuple(first.slews),
                tuple(first.loads), cg.where())
    cell.points = cell_points(cell.slews, cell.loads, cg.where())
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


# --------------------------------------------------------------------------------------------
# Sensitising states, from the written function and three_state (the checks' own)

@dataclass
class Job:
    """One copy of a cell in the deck: a timing group at one state of the other inputs.
    edges: {edge of the related pin ('rise'/'fall'): (output edge, delay kind, transition
    kind)}, the transients it is measured in; pull: the pull resistor's rail (vpwr/vgnd) of a
    three-state copy."""
    cell: str
    group: int
    role: str            # comb, enable, disable
    state: tuple         # ((pin, 0 or 1), ...) of the other inputs
    edges: dict
    pull: str | None = None

    @property
    def state_label(self):
        return ",".join(f"{p}={v}" for p, v in self.state) or "-"


def output_value(cell, values):
    """'Z' where three_state is true, else 0 or 1 from the function; values {pin: 0/1}."""
    b = {p: bool(v) for p, v in values.items()}
    if cell.ttree is not None and eval_expr(cell.ttree, b):
        return "Z"
    return int(eval_expr(cell.ftree, b))


def _kinds(out_edge):
    return (out_edge, f"cell_{out_edge}", f"{out_edge}_transition")


def group_jobs(cell, g):
    """The copies of group g, one per sensitising state of the other inputs (each a full
    assignment), from the written function and three_state:
    combinational: the output (enabled) goes 0 -> 1 as the pin goes 0 -> 1 (positive_unate) or
      1 -> 0 (negative_unate); measured on both edges of the pin: all four table kinds;
    three_state_enable: the pin's edge given by the sense (positive_unate: rising) takes the
      output from Z to a driven level: level 1 gives cell_rise/rise_transition, 0 cell_fall/
      fall_transition;
    three_state_disable: the pin's edge given by the sense (positive_unate: rising) takes the
      output from a driven level to Z: level 0 is 0 -> Z, cell_rise/rise_transition (the output
      moves up to its pull); level 1 is 1 -> Z, cell_fall/fall_transition.
    CheckError where no state sensitises the group, where the three-state pin's edges do the
    opposite of the sense, or a three-state group has no state for one of its table kinds."""
    P = g.related
    others = [p for p in cell.inputs if p != P]
    edge = "rise" if g.sense == "positive_unate" else "fall"
    jobs, opposite = [], 0
    for bits in itertools.product((0, 1), repeat=len(others)):
        a = dict(zip(others, bits))
        o0, o1 = output_value(cell, {**a, P: 0}), output_value(cell, {**a, P: 1})
        state = tuple(zip(others, bits))
        if g.ttype == "combinational":
            if (o0, o1) == ((0, 1) if g.sense == "positive_unate" else (1, 0)):
                if g.sense == "positive_unate":
                    edges = {"rise": _kinds("rise"), "fall": _kinds("fall")}
                else:
                    edges = {"rise": _kinds("fall"), "fall": _kinds("rise")}
                jobs.append(Job(cell.name, g.index, "comb", state, edges))
            continue
        before, after = (o0, o1) if edge == "rise" else (o1, o0)
        if g.ttype == "three_state_enable":
            if before == "Z" and after != "Z":
                out_edge = "rise" if after == 1 else "fall"
                jobs.append(Job(cell.name, g.index, "enable", state, {edge: _kinds(out_edge)},
                                "vgnd" if after == 1 else "vpwr"))
            elif after == "Z" and before != "Z":
                opposite += 1
        else:
            if before != "Z" and after == "Z":
                out_edge = "rise" if before == 0 else "fall"
                jobs.append(Job(cell.name, g.index, "disable", state, {edge: _kinds(out_edge)},
                                "vpwr" if before == 0 else "vgnd"))
            elif after != "Z" and before == "Z":
                opposite += 1
    what = f"{g.where}: {cell.name} {P} {g.ttype} {g.sense}"
    if g.ttype != "combinational" and opposite and not jobs:
        raise CheckError(f"{what}: by three_state {cell.three_state!r} the pin's "
                         f"{'falling' if edge == 'rise' else 'rising'} edge does what the group's "
                         f"sense says its {'rising' if edge == 'rise' else 'falling'} edge does")
    if not jobs:
        raise CheckError(f"{what}: no state of the other inputs sensitises it by function "
                         f"{cell.function!r}" + (f" and three_state {cell.three_state!r}" if cell.three_state else ""))
    kinds = {k for j in jobs for e in j.edges.values() for k in e[1:]}
    if kinds != set(KINDS):
        raise CheckError(f"{what}: no state gives {', '.join(k for k in KINDS if k not in kinds)}")
    return jobs


# --------------------------------------------------------------------------------------------
# The points

def _interval(n, f):
    return n - 2 if f is None else max(0, min(n - 2, round(f * (n - 1))))


def _sig4(x):
    return float(f"{x:.4g}")


def cell_points(slews, loads, where="cell"):
    """POINT_PICKS on the cell's axes (s, F): each point the geometric middle of its slew and
    load interval, in ns and pF to 4 significant digits."""
    if len(slews) < 3 or len(loads) < 3:
        raise CheckError(f"{where}: axes of {len(slews)} slews and {len(loads)} loads; G2 needs 3 of each")
    pts = []
    for fs, fc in POINT_PICKS:
        i, j = _interval(len(slews), fs), _interval(len(loads), fc)
        pts.append((_sig4(math.sqrt(slews[i] * slews[i + 1]) * 1e9),
                    _sig4(math.sqrt(loads[j] * loads[j + 1]) * 1e12)))
    return pts


def interval_position(axis, x):
    """(i, f): x lies in axis[i]..axis[i+1] at fraction f of that interval on a log scale;
    None outside the axis."""
    for i in range(len(axis) - 1):
        if axis[i] <= x <= axis[i + 1]:
            return i, math.log(x / axis[i]) / math.log(axis[i + 1] / axis[i])
    return None


def check_points(cell, points):
    """Every point off the cell's written axes, between G2_MID and 1 - G2_MID of its interval
    (log scale) in both; a point in the last interval of each axis, and of both at once."""
    w = f"{cell.where}: {cell.name}"
    for s, c in points:
        for what, axis, x, unit, scale in (("slew", cell.slews, s, "ns", 1e-9),
                                           ("load", cell.loads, c, "pF", 1e-12)):
            if axis_index(axis, x * scale, 1e-6) is not None:
                raise CheckError(f"{w}: G2 {what} {x} {unit} lies on the written grid")
            pos = interval_position(axis, x * scale)
            if pos is None:
                raise CheckError(f"{w}: G2 point ({s} ns, {c} pF) lies outside the grid")
            i, f = pos
            if not G2_MID <= f <= 1 - G2_MID:
                raise CheckError(f"{w}: G2 {what} {x} {unit} lies at {f * 100:.1f} % of the written "
                                 f"interval {axis[i] / scale:.7g}-{axis[i + 1] / scale:.7g} {unit}, "
                                 f"too near its end (within {G2_MID * 100:g} %)")
    last_s = lambda s: cell.slews[-2] < s * 1e-9 < cell.slews[-1]      # noqa: E731
    last_c = lambda c: cell.loads[-2] < c * 1e-12 < cell.loads[-1]     # noqa: E731
    if not any(last_s(s) for s, _ in points):
        raise CheckError(f"{w}: no G2 point in the last slew interval")
    if not any(last_c(c) for _, c in points):
        raise CheckError(f"{w}: no G2 point in the last load interval")
    if not any(last_s(s) and last_c(c) for s, c in points):
        raise CheckError(f"{w}: no G2 point in the last interval of both axes")


# --------------------------------------------------------------------------------------------
# The ngspice session of one library


def section(name, **values):
    """A section of checks/decks/g2_cells.sp with its {{fields}} filled (shared/decks.py, fill_section)."""
    return fill_section(DECK, name, values)


@dataclass
class Plan:
    """What one ngspice session runs: the cells of one library (their groups, states and
    points) on the netlist kind at the temperature."""
    kind: str
    temp: float
    library: Path
    cells: list            # Cell
    jobs: list             # Job, in deck order

    def cell(self, name):
        return next((c for c in self.cells if c.name == name), None)

    @property
    def npoints(self):
        n = {len(c.points) for c in self.cells}
        if len(n) != 1:
            raise CheckError(f"{self.library}: the cells of one session have {sorted(n)} points")
        return n.pop()


def make_plan(lib: Library, kind=None, temp=None):
    """The plan of the library's cells on netlist kind `kind` at `temp` (by default the
    library's own): every group's jobs."""
    kind = lib.kind if kind is None else kind
    temp = lib.temp if temp is None else temp
    cells = list(lib.cells.values())
    if not cells:
        raise CheckError(f"{lib.path}: no cell to run")
    jobs = [j for c in cells for g in c.groups for j in group_jobs(c, g)]
    return Plan(kind, temp, lib.path, cells, jobs)


def split_plan(plan: Plan):
    """The plan in sessions by load scale (LOAD_GROUP), cells in library order within each."""
    order = sorted(plan.cells, key=lambda c: c.loads[-1])
    groups = []
    for c in order:
        if groups and c.loads[-1] <= LOAD_GROUP * groups[-1][0].loads[-1]:
            groups[-1].append(c)
        else:
            groups.append([c])
    out = []
    for g in groups:
        names = {c.name for c in g}
        cells = [c for c in plan.cells if c.name in names]
        out.append(Plan(plan.kind, plan.temp, plan.library, cells, [j for j in plan.jobs if j.cell in names]))
    return out


def point_times(plan, k):
    """(maximum step, stop time) in s of the transients of point k."""
    loads = [c.points[k][1] * 1e-12 for c in plan.cells]
    ramps = [c.points[k][0] * 1e-9 / 0.6 for c in plan.cells]
    tmax = max(STEP_FLOOR, min(STEP_FAST_T + STEP_FAST_R * C for C in loads) / STEP_PER_EDGE)
    tstop = T1 + max(SETTLE_T + SETTLE_RAMP * tr + SETTLE_R * C for tr, C in zip(ramps, loads))
    return tmax, tstop


def count_bound(tmax, tstop):
    """The time points a transient may take: twice its length over its maximum step, and 500
    (the steps ngspice cuts at the ramps' corners). ngspice stops the transient there (`stop
    after`), and a transient that reaches it fails."""
    return int(2 * tstop / tmax) + 500


def _netlist(kind, cell):
    return netlist_file(kind, cell)


def instance_nodes(cell, job, ci, inst, kind):
    """The copy's node list in its subcircuit's own port order, connected by name."""
    path = _netlist(kind, cell.name)
    ports, line = port_order(path, cell.name)
    want = set(cell.inputs) | {cell.output} | set(POWER)
    if sorted(ports) != sorted(want):
        raise CheckError(f"{path}:{line}: {cell.name} ports {' '.join(ports)} are not the pins "
                         f"{' '.join(sorted(want))}")
    g = cell.groups[job.group]
    by = {p: ("vpwr" if v else "vgnd") for p, v in job.state}
    by[g.related] = f"r{ci}"
    by[cell.output] = f"o{inst}"
    by.update({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
    return " ".join(by[p] for p in ports)


def _f(x):
    return f"{x:.6g}"


def job_label(cell, job):
    g = cell.groups[job.group]
    return f"{cell.name} {g.related}->{cell.output} {g.ttype} {g.sense} at {job.state_label}"


def make_deck(plan: Plan):
    """The filled deck and, per transient (k, edge), its bound and the jobs measured in it."""
    cells = plan.cells
    cidx = {c.name: i for i, c in enumerate(cells)}
    parts = [section("head", pdk_root=pdk_root(), temp_c=f"{plan.temp:g}", vdd=VDD,
                     t_switch=_f(T_SWITCH), v_half=VDD / 2)]
    if plan.kind == "plain":
        parts.append(section("include", netlist=_netlist("plain", cells[0].name)))
    else:
        for c in cells:
            parts.append(section("include", netlist=_netlist(plan.kind, c.name)))
    for ci, c in enumerate(cells):
        parts.append(section("ramp", cell=c.name, node=f"r{ci}", vdd=VDD, t1=_f(T1)))
    for j, job in enumerate(plan.jobs):
        ci = cidx[job.cell]
        c = cells[ci]
        inst = f"{ci}_{j}"
        vals = dict(label=job_label(c, job), inst=inst, nodes=instance_nodes(c, job, ci, inst, plan.kind),
                    cell=c.name, out=f"o{inst}")
        if job.role != "comb":
            vals.update(pull_rail=job.pull, r_pull=f"{R_PULL:g}")
        parts.append(section(job.role, **vals))
    parts.append(section("control"))
    trans = []
    for k in range(plan.npoints):
        tmax, tstop = point_times(plan, k)
        for edge in ("rise", "fall"):
            parts.append(section("tran_start", k=k, edge=edge))
            for ci, c in enumerate(cells):
                v1, v2 = (0, VDD) if edge == "rise" else (VDD, 0)
                parts.append(section("alter_ramp", node=f"r{ci}", v1=v1, v2=v2, t1_s=_f(T1),
                                     tr_s=_f(c.points[k][0] * 1e-9 / 0.6)))
            for j, job in enumerate(plan.jobs):
                ci = cidx[job.cell]
                parts.append(section("alter_load", inst=f"{ci}_{j}", load_f=_f(cells[ci].points[k][1] * 1e-12)))
            bound = count_bound(tmax, tstop)
            parts.append(section("tran_run", tmax=_f(tmax), tstop=_f(tstop), bound=bound))
            lo, hi = 0.2 * VDD, 0.8 * VDD
            for ci, c in enumerate(cells):
                parts.append(section("meas_ramp", cell=c.name, node=f"r{ci}", edge=edge,
                                     v_from=_f(lo if edge == "rise" else hi), v_to=_f(hi if edge == "rise" else lo)))
            measured = []
            for j, job in enumerate(plan.jobs):
                if edge not in job.edges:
                    continue
                ci = cidx[job.cell]
                inst = f"{ci}_{j}"
                out_edge = job.edges[edge][0]
                common = dict(label=job_label(cells[ci], job), m=f"m{inst}", out=f"o{inst}",
                              **{"in": f"r{ci}"}, in_edge=edge, out_edge=out_edge, v_half=VDD / 2,
                              t1_s=_f(T1), tstop_s=_f(tstop * 0.999))
                if job.role == "disable":
                    pull_v = VDD if job.pull == "vpwr" else 0.0
                    parts.append(section("meas_release", pull_rail=job.pull, pull_v=pull_v,
                                         dv_signed=_f(DV if out_edge == "rise" else -DV), **common))
                else:
                    parts.append(section("meas_edge", v_from=_f(lo if out_edge == "rise" else hi),
                                         v_to=_f(hi if out_edge == "rise" else lo), **common))
                measured.append((j, f"m{inst}"))
            parts.append(section("tran_end", k=k, edge=edge))
            trans.append(((k, edge), bound, measured))
    parts.append(section("end"))
    return "".join(parts), trans


@dataclass
class SimResult:
    plan: Plan
    decks: list            # the deck of each session
    values: dict           # (cell, group index, state label, table kind, k) -> s
    levels: dict           # (cell, group index, state label, k, edge) -> (start V, end V)
    counts: dict           # (deck name, k, edge) -> (time points, bound)
    cpu: float             # s, all sessions
    wall: float            # s, summed over the sessions

    def reference(self, cell, gidx, kind, k):
        """(greatest value over the states, its state, {state: value}) of a table kind at a
        point; CheckError if no state gives it."""
        vals = {st: v for (c, g, st, kd, kk), v in self.values.items()
                if c == cell and g == gidx and kd == kind and kk == k}
        if not vals:
            raise CheckError(f"{', '.join(d.name for d in self.decks)}: no run value of {cell} group "
                             f"{gidx} {kind} at point {k}")
        st = worst(list(vals), key=lambda s: vals[s])
        return vals[st], st, vals


def parse_sim(out, plan: Plan, trans, where="ngspice output"):
    """(values, levels, counts) from the deck's output: each transient's block between
    G2-TRAN k edge and G2-TRAN-END k edge, in deck order; its time-point count within its
    bound; each copy's load and each cell's ramp (its 20-80 % time) as they ran equal to the
    cell's point k; every measurement of every job measured there exactly once; each output at
    its start level when the edge starts and at its end level at the end (START_TOL,
    FLOAT_TOL, HELD_TOL, END_TOL)."""
    blocks, cur, order = {}, None, []
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if w[:1] == ["G2-TRAN"]:
            if cur is not None:
                raise CheckError(f"{where}:{n}: transient {w[1:]} opens inside {cur}")
            if len(w) != 3 or not w[1].isdigit() or w[2] not in ("rise", "fall"):
                raise CheckError(f"{where}:{n}: cannot read {line.strip()!r}")
            cur = (int(w[1]), w[2])
            if cur in blocks:
                raise CheckError(f"{where}:{n}: transient {cur} printed twice")
            blocks[cur] = []
            order.append(cur)
            continue
        if w[:1] == ["G2-TRAN-END"]:
            if cur is None or len(w) != 3 or (w[1], w[2]) != (str(cur[0]), cur[1]):
                raise CheckError(f"{where}:{n}: {line.strip()!r} closes no open transient")
            cur = None
            continue
        if cur is not None:
            blocks[cur].append(line)
    if cur is not None:
        raise CheckError(f"{where}: transient {cur} has no G2-TRAN-END line")
    want = [t[0] for t in trans]
    if order != want:
        raise CheckError(f"{where}: transients {order} printed, not {want}")
    values, levels, counts = {}, {}, {}
    for (k, edge), bound, measured in trans:
        here = f"{where}, transient {k} {edge}"
        lines = blocks[(k, edge)]
        cl = [ln.split() for ln in lines if ln.startswith("G2-COUNT")]
        if len(cl) != 1 or len(cl[0]) != 2 or not NUM.match(cl[0][1]):
            raise CheckError(f"{here}: no single readable G2-COUNT line")
        count = int(float(cl[0][1]))
        if count >= bound:
            raise CheckError(f"{here}: {count} time points, at its bound of {bound}: stopped there")
        counts[(k, edge)] = (count, bound)
        cidx = {c.name: i for i, c in enumerate(plan.cells)}
        loads = {}
        for ln in lines:
            w = ln.split()
            if w[:1] == ["G2-LOAD"]:
                if len(w) != 3 or not NUM.match(w[2]) or w[1] in loads:
                    raise CheckError(f"{here}: cannot read {ln.strip()!r}")
                loads[w[1]] = float(w[2])
        for j, job in enumerate(plan.jobs):
            ci = cidx[job.cell]
            want = plan.cells[ci].points[k][1] * 1e-12
            got = loads.pop(f"{ci}_{j}", None)
            if got is None or abs(got - want) > 1e-6 * want:
                raise CheckError(f"{here}: {job_label(plan.cells[ci], job)}: load {got} F as it ran, "
                                 f"not the point's {want:g} F")
        if loads:
            raise CheckError(f"{here}: loads of copies the plan does not hold: {sorted(loads)}")
        names = ([f"g2slew_r{ci}" for ci in range(len(plan.cells))]
                 + [f"{m}_{q}" for _, m in measured for q in ("start", "delay", "trans", "end")])
        v = parse_meas("\n".join(lines), names, here)
        for ci, c in enumerate(plan.cells):
            want = c.points[k][0] * 1e-9
            if abs(v[f"g2slew_r{ci}"] - want) > 1e-4 * want:
                raise CheckError(f"{here}: the ramp of {c.name} ran with a 20-80 % time of "
                                 f"{v[f'g2slew_r{ci}']:g} s, not the point's slew {want:g} s")
        for j, m in measured:
            job = plan.jobs[j]
            cell = plan.cell(job.cell)
            out_edge, dkind, tkind = job.edges[edge]
            start, end = v[f"{m}_start"], v[f"{m}_end"]
            lab = job_label(cell, job)
            up = out_edge == "rise"
            if job.role == "disable":
                driven = 0.0 if up else VDD
                pull_v = VDD if up else 0.0
                if abs(start - driven) > HELD_TOL * VDD:
                    raise CheckError(f"{here}: {lab}: held level {start:.4g} V is not within "
                                     f"{HELD_TOL * VDD:.3g} V of its driven rail {driven:g} V")
                if (end - start) / (pull_v - start) < 0.8:
                    raise CheckError(f"{here}: {lab}: released output at {end:.4g} V at the end, "
                                     f"not 80 % of the way to {pull_v:g} V")
            else:
                tol = FLOAT_TOL if job.role == "enable" else START_TOL
                s0, s1 = (0.0, VDD) if up else (VDD, 0.0)
                if abs(start - s0) > tol * VDD:
                    raise CheckError(f"{here}: {lab}: output at {start:.4g} V when the edge starts, "
                                     f"not within {tol * VDD:.3g} V of {s0:g} V")
                if abs(end - s1) > END_TOL * VDD:
                    raise CheckError(f"{here}: {lab}: output did not settle: {end:.4g} V at the end, "
                                     f"not within {END_TOL * VDD:.3g} V of {s1:g} V")
            for kind, q in ((dkind, "delay"), (tkind, "trans")):
                x = v[f"{m}_{q}"]
                if q == "trans" and not x > 0:
                    raise CheckError(f"{here}: {lab}: {kind} {x:g} s is not positive")
                key = (job.cell, job.group, job.state_label, kind, k)
                if key in values:
                    raise CheckError(f"{here}: {lab}: {kind} measured twice")
                values[key] = x
            levels[(job.cell, job.group, job.state_label, k, edge)] = (start, end)
    return values, levels, counts


def run_sim(plan: Plan, folder, name=None):
    """One ngspice session of the plan in folder: SimResult. Any problem of the run
    (shared/ngspice.py, ngspice_problems: exit status, error stream, error and warning forms, the
    analysis temperature, the end line; a model-check file) is a CheckError naming it."""
    folder = Path(folder).resolve()
    name = name or f"g2_{plan.kind}_{plan.temp:g}C"
    deck, trans = make_deck(plan)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    p = run_process([tool("ngspice"), "-b", path.name], folder, name, timeout=NGSPICE_TIMEOUT)
    problems = ngspice_problems(p.returncode, p.stdout, p.stderr, plan.temp)
    problems += [f"model check file {f.name} written" for f in sorted(folder.glob("bsim*.out"))]
    if problems:
        more = f" (and {len(problems) - 3} more)" if len(problems) > 3 else ""
        raise CheckError(f"ngspice run {path}: " + "; ".join(problems[:3]) + more)
    values, levels, counts = parse_sim(p.stdout, plan, trans, f"ngspice output {folder / name}.out")
    counts = {(name,) + k: v for k, v in counts.items()}
    return SimResult(plan, [path], values, levels, counts, p.cpu, p.wall)


def merge_sims(plan: Plan, parts):
    """One SimResult of the plan from the results of its sessions."""
    out = SimResult(plan, [], {}, {}, {}, 0.0, 0.0)
    for r in parts:
        out.decks += r.decks
        for mine, theirs in ((out.values, r.values), (out.levels, r.levels), (out.counts, r.counts)):
            both = set(mine) & set(theirs)
            if both:
                raise CheckError(f"{r.decks}: values given by two sessions: {sorted(both)[:2]}")
            mine.update(theirs)
        out.cpu += r.cpu
        out.wall += r.wall
    return out


def run_sims(plans, folder, tag="g2"):
    """The plans' sessions (split_plan), at most two ngspice at once: [SimResult or
    CheckError], one per plan. Session names: <tag>_<kind>_<temp>C[_p<plan>]_s<session>."""
    subs = [(i, n, sp) for i, p in enumerate(plans) for n, sp in enumerate(split_plan(p))]
    names = {}
    for i, n, sp in subs:
        key = f"{tag}_{sp.kind}_{sp.temp:g}C"
        names[(i, n)] = key
    clash = len({names[(i, 0)] for i in range(len(plans))}) < len(plans)

    def one(item):
        i, n, sp = item
        name = names[(i, n)] + (f"_p{i}" if clash else "") + f"_s{n}"
        try:
            return run_sim(sp, folder, name)
        except CheckError as e:
            return e

    with ThreadPoolExecutor(max_workers=2) as ex:
        got = list(ex.map(one, subs))
    out = []
    for i, p in enumerate(plans):
        parts = [r for (j, _, _), r in zip(subs, got) if j == i]
        errs = [r for r in parts if isinstance(r, CheckError)]
        if errs:
            out.append(CheckError("; ".join(str(e) for e in errs)))
            continue
        try:
            out.append(merge_sims(p, parts))
        except CheckError as e:
            out.append(e)
    return out


# --------------------------------------------------------------------------------------------
# OpenSTA

_STA_NUM = r"(-?\d+\.\d+)"
# Every line form tcl/g2_dcalc.tcl's output holds (OpenSTA 3.1 report_dcalc with -digits 7, and
# the script's own markers). A line of no form here fails the parse.
_LINES = [(k, re.compile(rx.replace("{N}", _STA_NUM))) for k, rx in (
    ("blank", r"^$"),
    ("point", r"^SIMCHECK-POINT (\S+) (\d+) (\S+) (\S+)$"),
    ("from", r"^SIMCHECK-FROM (\S+) (\S+)$"),
    ("end", r"^SIMCHECK-END$"),
    ("library", r"^Library: (\S+)$"),
    ("cell", r"^Cell: (\S+)$"),
    ("sense", r"^Arc sense: (\S+)$"),
    ("type", r"^Arc type: (combinational|tristate enable|tristate disable)$"),
    ("arc", r"^(\w+) ([\^v]) -> (\w+) (\^|v|Z1|Z0|0Z|1Z)$"),
    ("pvt", r"^P = {N} V = {N} T = {N}$"),
    ("lookup", r"^------- (input_net_transition|total_output_net_capacitance) = {N}$"),
    ("lookup", r"^\|\s+(input_net_transition|total_output_net_capacitance) = {N}$"),
    ("axis2", r"^\|\s+{N}(?:\s+{N})?$"),
    ("rule", r"^v\s+-+$"),
    ("row", r"^{N} \|\s+{N}(?:\s+{N})?$"),
    ("table", r"^Table value = {N}$"),
    ("scale", r"^PVT scale factor = {N}$"),
    ("delay", r"^Delay = {N}$"),
    ("slew", r"^Slew = {N}$"),
    ("driver", r"^Driver waveform slew = {N}$"),
    ("sep", r"^\.{10,}$"),
)]
STA_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable",
             "tristate disable": "three_state_disable"}
# the output edge OpenSTA prints for each group kind -> the tables' edge
STA_OUT_EDGES = {"combinational": {"^": "rise", "v": "fall"},
                 "three_state_enable": {"Z1": "rise", "Z0": "fall"},
                 "three_state_disable": {"0Z": "rise", "1Z": "fall"}}


def sta_plan_text(cells):
    """The plan file tcl/g2_dcalc.tcl reads: one Tcl list per cell: cell, output, inputs,
    related pins (each once, in group order), points (slew ns, load pF, ...)."""
    lines = []
    for c in cells:
        rels = list(dict.fromkeys(g.related for g in c.groups))
        pts = " ".join(f"{s!r} {l!r}" for s, l in c.points)
        lines.append(f"{c.name} {c.output} {{{' '.join(c.inputs)}}} {{{' '.join(rels)}}} {{{pts}}}")
    return "\n".join(lines) + "\n"


def parse_dcalc(text, cells, where="sta output", temp=None, library=None):
    """{(cell, group index, table kind, k): s} from tcl/g2_dcalc.tcl's output (times in ns).

    Strict: every line of a form of _LINES; the cells' points printed in order, each with the
    slew and load asked for; each arc of the group its Arc type and Arc sense name (a group the
    cell does not have fails), from the pin asked for to the output, its input edge the one the
    sense gives and its output edge one the group kind has; the library and temperature (where
    given) and the supply of the lookup, a PVT scale factor of 1, each Delay and Slew the table
    value above it, looked up at the point's slew and load; every table kind of every group at
    every point exactly once."""
    cells = list(cells)
    byname = {c.name: c for c in cells}
    due = [(c.name, k) for c in cells for k in range(len(c.points))]
    seen = []
    out = {}
    cell = k = rel = group = None
    arc = stage = tval = scale = None
    looked = set()
    sense = ttype = None
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        kind, g = sta_line(line, _LINES, where, n)
        if kind == "blank":
            continue
        if ended:
            raise CheckError(f"{where}:{n}: output after SIMCHECK-END: {line!r}")
        if kind == "end":
            ended = True
            continue
        if kind == "point":
            pc, pk = g[0], int(g[1])
            if len(seen) >= len(due) or (pc, pk) != due[len(seen)]:
                raise CheckError(f"{where}:{n}: point {pc} {pk} printed where "
                                 f"{due[len(seen)] if len(seen) < len(due) else 'none'} was due")
            s, c = float(g[2]), float(g[3])
            ws, wc = byname[pc].points[pk]
            if abs(s - ws) > 1e-9 * max(1.0, ws) or abs(c - wc) > 1e-12 * max(1.0, wc):
                raise CheckError(f"{where}:{n}: point {pk} of {pc} printed as ({s}, {c}), asked for ({ws}, {wc})")
            seen.append((pc, pk))
            cell, k, rel, group, arc, stage = byname[pc], pk, None, None, None, None
            continue
        if cell is None:
            raise CheckError(f"{where}:{n}: {line.strip()!r} before any point line")
        if kind == "from":
            if g[0] != cell.name or g[1] not in cell.inputs:
                raise CheckError(f"{where}:{n}: {line.strip()!r} inside the point of {cell.name}")
            rel, group, arc, stage, sense, ttype = g[1], None, None, None, None, None
            continue
        if rel is None:
            raise CheckError(f"{where}:{n}: {line.strip()!r} before any SIMCHECK-FROM line")
        if kind == "library":
            if library is not None and g[0] != library:
                raise CheckError(f"{where}:{n}: sta used library {g[0]}, not {library}")
            sense = ttype = None
            continue
        if kind == "cell":
            if g[0] != cell.name:
                raise CheckError(f"{where}:{n}: sta reported cell {g[0]}, not {cell.name}")
            continue
        if kind == "sense":
            sense = g[0]
            continue
        if kind == "type":
            ttype = STA_TYPES[g[0]]
            continue
        if kind == "arc":
            fp, ein, tp, eout = g
            if sense is None or ttype is None:
                raise CheckError(f"{where}:{n}: arc {line.strip()} with no Arc sense and Arc type above it")
            group = cell.group((rel, ttype, sense))
            if group is None:
                raise CheckError(f"{where}:{n}: sta reported a {ttype} {sense} arc {line.strip()}: "
                                 f"{cell.name} has no such group from {rel}")
            if fp != rel or tp != cell.output:
                raise CheckError(f"{where}:{n}: arc {line.strip()} is not {rel} -> {cell.output}")
            want_in = "^" if sense == "positive_unate" else "v"
            if ttype == "combinational":
                want_in = eout if sense == "positive_unate" else {"^": "v", "v": "^"}.get(eout)
            if ein != want_in or eout not in STA_OUT_EDGES[ttype]:
                raise CheckError(f"{where}:{n}: arc {line.strip()} does not go as a {ttype} {sense} arc")
            arc = STA_OUT_EDGES[ttype][eout]
            for kd in (f"cell_{arc}", f"{arc}_transition"):
                if (cell.name, group.index, kd, k) in out:
                    raise CheckError(f"{where}:{n}: arc {line.strip()} printed twice at point {k}")
            stage, tval, scale, looked = "delay", None, None, set()
            continue
        if kind == "sep":
            arc = stage = None
            continue
        if arc is None:
            raise CheckError(f"{where}:{n}: {line.strip()!r} outside an arc")
        if kind == "lookup":
            v = float(g[1])
            s, c = cell.points[k]
            if g[0] == "input_net_transition" and not same_printed(v, s):
                raise CheckError(f"{where}:{n}: looked up at slew {v}, not the point's {s}")
            if g[0] == "total_output_net_capacitance" and not same_printed(v, c):
                raise CheckError(f"{where}:{n}: looked up at load {v}, not the point's {c}")
            looked.add(g[0])
            continue
        v = [float(x) for x in g if x is not None]
        if kind == "pvt":
            if abs(v[1] - VDD) > 1e-6 or (temp is not None and abs(v[2] - temp) > 1e-6):
                raise CheckError(f"{where}:{n}: sta looked up at {line.strip()!r}, not V = {VDD}"
                                 + ("" if temp is None else f" T = {temp:g}"))
        elif kind == "table":
            tval = v[0]
        elif kind == "scale":
            if v[0] != 1.0:
                raise CheckError(f"{where}:{n}: PVT scale factor {v[0]}, not 1")
            scale = v[0]
        elif kind in ("delay", "slew"):
            if stage != kind or tval is None or scale is None:
                raise CheckError(f"{where}:{n}: {line.strip()!r} out of its place in the arc")
            if looked != {"input_net_transition", "total_output_net_capacitance"}:
                raise CheckError(f"{where}:{n}: {line.strip()!r} with no lookup at the point's slew "
                                 f"and load above it")
            if not same_printed(v[0], tval):
                raise CheckError(f"{where}:{n}: {line.strip()!r} is not the table value {tval}")
            if not math.isfinite(v[0]) or (kind == "slew" and v[0] <= 0):
                raise CheckError(f"{where}:{n}: {line.strip()!r}: a slew not positive")
            kd = f"cell_{arc}" if kind == "delay" else f"{arc}_transition"
            out[(cell.name, group.index, kd, k)] = v[0] * 1e-9
            stage = "slew" if kind == "delay" else "done"
            tval = scale = None
            looked = set()
        elif kind == "driver":
            if stage != "done" or not same_printed(v[0], out[(cell.name, group.index, f"{arc}_transition", k)] * 1e9):
                raise CheckError(f"{where}:{n}: {line.strip()!r} is not the slew above it")
    if not ended:
        raise CheckError(f"{where}: no SIMCHECK-END line: the script did not finish")
    if len(seen) != len(due):
        raise CheckError(f"{where}: points {due[len(seen):][:3]} not printed")
    for c in cells:
        for gr in c.groups:
            for kd in KINDS:
                for kk in range(len(c.points)):
                    if (c.name, gr.index, kd, kk) not in out:
                        raise CheckError(f"{where}: sta reported no {kd} of {c.name} {gr.related}->"
                                         f"{c.output} {gr.ttype} {gr.sense} at point {kk}")
    return out


@dataclass
class StaResult:
    values: dict          # (cell, group index, table kind, k) -> s
    log: Path
    cpu: float
    wall: float


def run_sta(lib: Library, folder, cells=None):
    """OpenSTA's values of the library's cells at their points (tcl/g2_dcalc.tcl). Any Error or
    Warning line, anything on the error stream, a non-zero exit or no SIMCHECK-END fails."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = list(lib.cells.values()) if cells is None else list(cells)
    if not cells:
        raise CheckError(f"{lib.path}: no cell for sta")
    if not TCL.is_file():
        raise CheckError(f"Tcl script {TCL} is missing")
    plan = folder / "g2_plan.txt"
    plan.write_text(sta_plan_text(cells))
    env = dict(os.environ, SIMCHECK_LIB=str(Path(lib.path).resolve()), SIMCHECK_PLAN=str(plan),
               SIMCHECK_DIR=str(folder))
    p = run_process([tool("sta"), "-no_init", "-no_splash", "-exit", str(TCL)], folder, "g2_dcalc",
                    env=env, timeout=STA_TIMEOUT)
    where = f"sta run of {TCL.name} in {folder}"
    if p.returncode != 0:
        raise CheckError(f"{where} exited with {p.returncode}: {(p.stdout + p.stderr).strip()[-400:]}")
    for line in (p.stdout + "\n" + p.stderr).splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise CheckError(f"{where}: {line.strip()}")
    for line in p.stderr.splitlines():
        if line.strip():
            raise CheckError(f"{where}: error stream: {line.strip()}")
    vals = parse_dcalc(p.stdout, cells, f"sta output {folder / 'g2_dcalc.out'}", lib.temp, lib.name)
    return StaResult(vals, folder / "g2_dcalc.out", p.cpu, p.wall)


# --------------------------------------------------------------------------------------------
# The verdict

def g2_item(sim, sta):
    err = sta - sim
    limit = max(G2_REL * abs(sim), G2_ABS)
    return dict(sim=sim, sta=sta, err=err, rel=err / abs(sim), limit=limit, ratio=abs(err) / limit)


@dataclass
class Verdict:
    items: list = field(default_factory=list)       # dicts: g2_item + cell, group, kind, k, point, state
    problems: list = field(default_factory=list)    # the library cannot be judged in full

    @property
    def ok(self):
        return not self.problems and bool(self.items) and all(it["ratio"] <= 1.0 for it in self.items)

    def worst_by(self, keyfn):
        """{key: (worst item, passes)} over the items grouped by keyfn(item)."""
        groups = {}
        for it in self.items:
            groups.setdefault(keyfn(it), []).append(it)
        return {k: (worst(v, key=lambda it: it["ratio"]), all(it["ratio"] <= 1.0 for it in v))
                for k, v in groups.items()}

    def by_arc_kind(self):
        return self.worst_by(lambda it: (it["arc_kind"], it["kind"]))

    def by_table_kind(self):
        return self.worst_by(lambda it: it["kind"])

    def failures(self):
        bad = sorted((it for it in self.items if it["ratio"] > 1.0), key=lambda it: -it["ratio"])
        return self.problems + [describe(it) for it in bad]


def describe(it):
    s, c = it["point"]
    return (f"{it['kind']} of {it['cell']} {it['group']} at point {it['k']} ({s} ns, {c} pF): "
            f"sim {it['sim'] * 1e12:.2f} ps (state {it['state']}), sta {it['sta'] * 1e12:.2f} ps, "
            f"error {it['err'] * 1e12:+.2f} ps ({it['rel'] * 100:+.2f} %), limit {it['limit'] * 1e12:.2f} ps")


def judge(lib: Library, sta: dict, sim: SimResult):
    """The library's cells (OpenSTA's values sta) against a session's runs (sim): every cell,
    group, table kind and point. A cell the runs do not hold, a group they do not hold, points
    that differ or a value missing is a problem (the verdict fails)."""
    v = Verdict()
    for name, cell in lib.cells.items():
        rc = sim.plan.cell(name)
        if rc is None:
            v.problems.append(f"{lib.path}: {name} is not in the runs {', '.join(d.name for d in sim.decks)}")
            continue
        if rc.points != cell.points:
            v.problems.append(f"{lib.path}: {name}: points {cell.points} differ from the runs' {rc.points}")
            continue
        for g in cell.groups:
            rg = rc.group(g.key)
            if rg is None:
                v.problems.append(f"{g.where}: {name} {g.related} {g.ttype} {g.sense}: no such group in the runs")
                continue
            for kind in KINDS:
                for k, pt in enumerate(cell.points):
                    key = (name, g.index, kind, k)
                    if key not in sta:
                        v.problems.append(f"{lib.path}: no sta value of {name} {g.related} {g.ttype} "
                                          f"{g.sense} {kind} at point {k}")
                        continue
                    try:
                        ref, st, _ = sim.reference(name, rg.index, kind, k)
                    except CheckError as e:
                        v.problems.append(str(e))
                        continue
                    it = g2_item(ref, sta[key])
                    it.update(cell=name, short=cell.short, group=f"{g.related}->{cell.output} {g.ttype} {g.sense}",
                              gidx=g.index, arc_kind=g.arc_kind, kind=kind, k=k, point=pt, state=st)
                    v.items.append(it)
    if not v.items and not v.problems:
        v.problems.append(f"{lib.path}: nothing judged")
    return v


def arc_kinds_of(verdict):
    """The arc kinds judged, in a fixed order."""
    order = [f"{t} {s}" for t in TYPES for s in ("negative_unate", "positive_unate")]
    have = {it["arc_kind"] for it in verdict.items}
    return [a for a in order if a in have]


# --------------------------------------------------------------------------------------------
# A pytest session's libraries and runs

def corner_for_temp(temp):
    for c, (_, t, _) in CORNERS.items():
        if abs(t - temp) < 1e-9:
            return c
    raise CheckError(f"no corner at {temp:g} C")


class Session:
    """The libraries, ngspice sessions and OpenSTA runs of one pytest session, each made once.
    Run (kind, temperature) follows the written library of that kind at the corner of that
    temperature (its cells, groups, states and points); the four run at most two at a time."""

    def __init__(self, folder_fn, lib_path_fn):
        self.folder_fn = folder_fn
        self.lib_path_fn = lib_path_fn
        self.libs, self.sims, self.stas = {}, {}, {}

    def library(self, corner, kind):
        if (corner, kind) not in self.libs:
            try:
                self.libs[(corner, kind)] = read_library(self.lib_path_fn(corner, kind), corner, kind)
            except CheckError as e:
                self.libs[(corner, kind)] = e
        got = self.libs[(corner, kind)]
        if isinstance(got, CheckError):
            raise got
        return got

    def prefetch(self, combos):
        """The runs of every (netlist kind, temperature) of combos not made yet, all sessions in
        one pool of two."""
        todo, plans = [], []
        for kt in combos:
            if kt in self.sims or kt in todo:
                continue
            try:
                plans.append(make_plan(self.library(corner_for_temp(kt[1]), kt[0])))
                todo.append(kt)
            except CheckError as e:
                self.sims[kt] = e
        if todo:
            for kt, res in zip(todo, run_sims(plans, self.folder_fn())):
                self.sims[kt] = res

    def sim(self, kind, temp):
        self.prefetch([(kind, temp)])
        got = self.sims[(kind, temp)]
        if isinstance(got, CheckError):
            raise CheckError(f"the {kind} runs at {temp:g} C cannot be made: {got}")
        return got

    def sta(self, corner, kind):
        if (corner, kind) not in self.stas:
            try:
                lib = self.library(corner, kind)
                self.stas[(corner, kind)] = run_sta(lib, self.folder_fn() / f"sta-{corner}-{kind}")
            except CheckError as e:
                self.stas[(corner, kind)] = e
        got = self.stas[(corner, kind)]
        if isinstance(got, CheckError):
            raise got
        return got

    def judge(self, corner, kind, sim_kind=None, sim_temp=None):
        lib = self.library(corner, kind)
        sim = self.sim(sim_kind or kind, lib.temp if sim_temp is None else sim_temp)
        return judge(lib, self.sta(corner, kind).values, sim)


# --------------------------------------------------------------------------------------------
# Where a value fails: the check's own runs at the table points around it

def corners(cell, point):
    """The four written grid points (ns, pF) around a point, slew-major."""
    s, c = point
    i, _ = interval_position(cell.slews, s * 1e-9)
    j, _ = interval_position(cell.loads, c * 1e-12)
    return [(cell.slews[a] * 1e9, cell.loads[b] * 1e12) for a in (i, i + 1) for b in (j, j + 1)]


def explain_plans(lib: Library, items, sim_kind, most=3):
    """Plans of the check's own runs at the four table points around each of the worst `most`
    failing items: per session a copy of each cell concerned with those four points and the
    failing groups (a second point of one cell goes to another session). Returns (plans,
    [(item, plan index, copy's group index)])."""
    bad = sorted((it for it in items if it["ratio"] > 1.0), key=lambda it: -it["ratio"])[:most]
    sessions, where = [], []          # sessions: [{cell name: Cell copy}]
    for it in bad:
        cell = lib.cells[it["cell"]]
        g = cell.groups[it["gidx"]]
        pts = corners(cell, it["point"])
        for n, s in enumerate(sessions):
            c = s.get(cell.name)
            if c is None or c.points == pts:
                break
        else:
            sessions.append({})
            n = len(sessions) - 1
        s = sessions[n]
        if cell.name not in s:
            s[cell.name] = Cell(cell.name, cell.inputs, cell.output, cell.function, cell.three_state,
                                cell.ftree, cell.ttree, [], cell.slews, cell.loads, cell.where, pts)
        c = s[cell.name]
        gc = c.group(g.key)
        if gc is None:
            gc = Group(len(c.groups), g.related, g.ttype, g.sense, g.tables, g.where)
            c.groups.append(gc)
        where.append((it, n, gc.index))
    plans = []
    for s in sessions:
        cells = list(s.values())
        plans.append(Plan(sim_kind, lib.temp, lib.path, cells,
                          [j for c in cells for g in c.groups for j in group_jobs(c, g)]))
    return plans, where


def explain_lines(lib: Library, where, results):
    """Report lines of explain_plans' items from their runs (results: SimResult or CheckError
    per plan): the check's own values at the four table points beside the written ones, and
    the bilinear interpolation of each set at the point (OpenSTA's, in the table's own
    coordinates)."""
    lines = []
    for it, n, gi in where:
        cell = lib.cells[it["cell"]]
        g = cell.groups[it["gidx"]]
        pts = corners(cell, it["point"])
        r = results[n]
        head = (f"    {cell.short} {it['group']} {it['kind']} at point {it['k']} {it['point']}: "
                f"the check's own runs at the table points around it")
        if isinstance(r, CheckError):
            lines.append(f"{head}: cannot run: {r}")
            continue
        tb = g.tables[it["kind"]]
        own, wr = [], []
        for k, (s, c) in enumerate(pts):
            own.append(r.reference(cell.name, gi, it["kind"], k)[0])
            wr.append(tb.values[axis_index(tb.slews, s * 1e-9)][axis_index(tb.loads, c * 1e-12)])
        lines.append(f"{head} ({', '.join(d.name for d in r.decks)}):")
        for (s, c), a, b in zip(pts, own, wr):
            lines.append(f"      ({s:.7g} ns, {c:.7g} pF): own {a * 1e12:9.3f} ps, written {b * 1e12:9.3f} ps, "
                         f"{(b - a) * 1e12:+.3f} ps")
        s, c = it["point"]
        fs = (s - pts[0][0]) / (pts[2][0] - pts[0][0])
        fc = (c - pts[0][1]) / (pts[1][1] - pts[0][1])
        bil = lambda v: ((1 - fs) * (1 - fc) * v[0] + (1 - fs) * fc * v[1]        # noqa: E731
                         + fs * (1 - fc) * v[2] + fs * fc * v[3])
        lines.append(f"      at the point: run {it['sim'] * 1e12:.3f} ps; bilinear in the written values "
                     f"{bil(wr) * 1e12:.3f} ps (sta {it['sta'] * 1e12:.3f} ps), in the own corner values "
                     f"{bil(own) * 1e12:.3f} ps")
    return lines
