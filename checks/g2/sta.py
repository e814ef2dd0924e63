"""OpenSTA's values at the points (tcl/g2_dcalc.tcl: sta_plan_text, parse_dcalc, StaResult,
run_sta, disable_warnings). Imports settings, points, process, library and the shared package.

OpenSTA is given each point's external load (set_load -pin_load) and looks every table up at
that load plus the output pin's capacitance for the arc's output edge (points.lookup_load:
rise_capacitance for ^, Z1 and 0Z; fall_capacitance for v, Z0 and 1Z); the parser checks each
lookup's load against that sum. A three_state_disable arc (0Z, 1Z) has no transition table
(section 4.4): report_dcalc prints its Delay and no Slew, and a Driver waveform slew of 0;
OpenSTA 3.1 warns on reading such a group (Warning 1210, "missing rise_transition." and
"missing fall_transition.", at the group's line). That warning, at the line of a
three_state_disable group of the library read and nowhere else, is the one message run_sta
lets pass; the report lists it (StaResult.warnings).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from shared import tools
from shared.sta import let_disable_warnings, same_printed, sta_line
from shared.tools import CheckError, tool

from .library import Library
from .points import lookup_load
from .process import run_process
from .settings import VDD

TCL = tools.TCL / "g2_dcalc.tcl"
STA_TIMEOUT = 300.0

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
    value above it, looked up at the point's slew and at its external load plus the output
    pin's capacitance for the arc's output edge (points.lookup_load); a three_state_disable arc
    with a Delay and no Slew, its driver waveform slew 0; every table kind of every group (its
    kinds: settings.group_kinds) at every point exactly once."""
    cells = list(cells)
    byname = {c.name: c for c in cells}
    due = [(c.name, k) for c in cells for k in range(len(c.points))]
    seen = []
    out = {}
    cell = k = rel = group = None
    arc = stage = tval = scale = None
    released = False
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
            released = ttype == "three_state_disable"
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
            want = lookup_load(cell, c, arc)
            if g[0] == "total_output_net_capacitance" and not same_printed(v, want, 2):
                raise CheckError(f"{where}:{n}: looked up at load {v}, not the point's {c} + the "
                                 f"output's {arc}_capacitance, {want:.7f}")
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
            if kind == "slew" and released:
                raise CheckError(f"{where}:{n}: {line.strip()!r}: a slew of a three_state_disable arc, "
                                 f"which has no transition table (section 4.4)")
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
            stage = "slew" if kind == "delay" and not released else "done"
            tval = scale = None
            looked = set()
        elif kind == "driver":
            if released:
                if stage != "done" or v[0] != 0.0:
                    raise CheckError(f"{where}:{n}: {line.strip()!r}: a three_state_disable arc's "
                                     f"driver waveform slew is not 0 after its delay")
            elif stage != "done" or not same_printed(v[0], out[(cell.name, group.index, f"{arc}_transition", k)] * 1e9):
                raise CheckError(f"{where}:{n}: {line.strip()!r} is not the slew above it")
            stage = "driven"
    if not ended:
        raise CheckError(f"{where}: no SIMCHECK-END line: the script did not finish")
    if len(seen) != len(due):
        raise CheckError(f"{where}: points {due[len(seen):][:3]} not printed")
    for c in cells:
        for gr in c.groups:
            for kd in gr.kinds:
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
    warnings: tuple = ()  # the Warning 1210 lines let pass (disable_warnings)


def disable_warnings(text, lib: Library):
    """(text without them, the lines) of OpenSTA's Warning 1210 lines at the line of one of the
    library's three_state_disable groups (lib.disable_lines): shared.sta.let_disable_warnings,
    the one message section 4.4's form draws from OpenSTA 3.1. Any other line is left in the
    text (and fails there)."""
    return let_disable_warnings(text, {lib.path: lib.disable_lines})


def run_sta(lib: Library, folder, cells=None):
    """OpenSTA's values of the library's cells at their points (tcl/g2_dcalc.tcl). Any Error or
    Warning line but disable_warnings', anything on the error stream, a non-zero exit or no
    SIMCHECK-END fails."""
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
    stdout, passed = disable_warnings(p.stdout, lib)
    for line in (stdout + "\n" + p.stderr).splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise CheckError(f"{where}: {line.strip()}")
    for line in p.stderr.splitlines():
        if line.strip():
            raise CheckError(f"{where}: error stream: {line.strip()}")
    vals = parse_dcalc(stdout, cells, f"sta output {folder / 'g2_dcalc.out'}", lib.temp, lib.name)
    return StaResult(vals, folder / "g2_dcalc.out", p.cpu, p.wall, passed)
