"""The points of a cell (cell_points, interval_position, check_points): off-grid (slew, load)
pairs on the cell's own written axes. Imports the standard library and the shared package.
"""
from __future__ import annotations

import math

from shared.liberty_tables import axis_index
from shared.tools import CheckError

G2_MID = 0.25          # each point lies between this and 1 - this of its interval (log scale)

# The points: (slew interval, load interval) as a fraction of the axis' intervals (None: the
# last interval). For 13 written values: slew intervals 2, 6, last, 4, last; load intervals
# 1, 5, 3, last, last.
POINT_PICKS = ((0.17, 0.09), (0.5, 0.42), (None, 0.25), (0.33, None), (None, None))
POINTS_PER_CELL = len(POINT_PICKS)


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
