"""Where a value fails: the check's own runs at the table points around it (explain_plans,
explain_lines). Imports points, states, library, deck and the shared package.

A table point's load is total_output_net_capacitance; its run is at that load less the mean of
the output pin's rise and fall capacitance (points.external_load), as savt's own run of a
rising table is at the load less rise_capacitance and of a falling one less fall_capacitance
(section 4.4): the same where the two are equal, as in every library G2 has read so far.
"""
from __future__ import annotations

import dataclasses

from shared.liberty_tables import axis_index
from shared.tools import CheckError

from .deck import Plan
from .library import Cell, Group, Library
from .points import external_load, interval_position
from .states import group_jobs


def corners(cell, point):
    """The four written grid points (ns, total pF) around a point (slew ns, external load pF),
    slew-major."""
    s, c = point
    i, _ = interval_position(cell.slews, s * 1e-9)
    j, _ = interval_position(cell.loads, (c - external_load(cell, 0.0)) * 1e-12)
    return [(cell.slews[a] * 1e9, cell.loads[b] * 1e12) for a in (i, i + 1) for b in (j, j + 1)]


def run_points(cell, pts):
    """The corner points as the runs take them: (slew ns, external load pF)."""
    return [(s, external_load(cell, c)) for s, c in pts]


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
            if c is None or c.points == run_points(cell, pts):
                break
        else:
            sessions.append({})
            n = len(sessions) - 1
        s = sessions[n]
        if cell.name not in s:
            s[cell.name] = dataclasses.replace(cell, groups=[], points=run_points(cell, pts))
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
        shift = external_load(cell, 0.0)
        for (s, c), a, b in zip(pts, own, wr):
            ext = f" (run at {c + shift:.7g} pF)" if shift else ""
            lines.append(f"      ({s:.7g} ns, {c:.7g} pF{ext}): own {a * 1e12:9.3f} ps, written {b * 1e12:9.3f} ps, "
                         f"{(b - a) * 1e12:+.3f} ps")
        s, c = it["point"][0], it["point"][1] - shift
        fs = (s - pts[0][0]) / (pts[2][0] - pts[0][0])
        fc = (c - pts[0][1]) / (pts[1][1] - pts[0][1])
        bil = lambda v: ((1 - fs) * (1 - fc) * v[0] + (1 - fs) * fc * v[1]        # noqa: E731
                         + fs * (1 - fc) * v[2] + fs * fc * v[3])
        lines.append(f"      at the point: run {it['sim'] * 1e12:.3f} ps; bilinear in the written values "
                     f"{bil(wr) * 1e12:.3f} ps (sta {it['sta'] * 1e12:.3f} ps), in the own corner values "
                     f"{bil(own) * 1e12:.3f} ps")
    return lines
