"""The points of a cell (cell_points, interval_position, check_point, check_points,
lookup_load, external_load): off-grid (slew, load) pairs on the cell's own written axes. Imports the
standard library and the shared package.

A point's load is the EXTERNAL load X: the capacitor of the direct runs and OpenSTA's
`set_load -pin_load X`. The written load axis is total_output_net_capacitance, and OpenSTA adds
the driver pin's own capacitance to the net: it looks a table of a rising output (cell_rise,
rise_transition; a three_state_disable group's cell_rise, 0 -> Z) up at X + rise_capacitance
and one of a falling output at X + fall_capacitance (lookup_load); an output pin that writes no
capacitance adds nothing. The direct run's netlist holds the pin's own capacitance, so the run
at X and OpenSTA's lookup at X + C_rf describe the same net.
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


def _caps(cell):
    """(C_rise, C_fall) in F of the cell's output pin as written (0 where none is)."""
    return getattr(cell, "cap_rise", 0.0), getattr(cell, "cap_fall", 0.0)


def lookup_load(cell, x_pf, edge):
    """The total_output_net_capacitance (pF) OpenSTA looks a table of an output edge ('rise' or
    'fall') up at, given the external load x_pf: x + the pin's rise_ or fall_capacitance."""
    cr, cf = _caps(cell)
    return x_pf + (cr if edge == "rise" else cf) * 1e12


def external_load(cell, total_pf):
    """The external load (pF) whose lookups lie around total_pf: total_pf less the mean of the
    pin's rise and fall capacitance."""
    cr, cf = _caps(cell)
    return total_pf - 0.5 * (cr + cf) * 1e12


def first_reachable(loads, caps):
    """The index of the first load index value above the output pin's own capacitance (the
    greater of rise and fall, F): the load intervals from it on are the ones a net can be looked
    up in (OpenSTA adds the pin's capacitance to every net, and refuses a negative set_load); the
    ones below hold values savt does not run (MISSES.md, "load index values below Z's own
    capacitance"), and G2 places no point there."""
    top = max(caps)
    return next((k for k, c in enumerate(loads) if c > top), len(loads))


def cell_points(slews, loads, where="cell", caps=(0.0, 0.0)):
    """POINT_PICKS on the cell's axes (s, F): each point the geometric middle of its slew
    interval and the external load whose lookups lie around the geometric middle of its load
    interval (that middle less the mean of the output pin's rise and fall capacitance caps, F),
    in ns and pF to 4 significant digits. The load picks are fractions of the intervals a net
    can be looked up in (first_reachable on)."""
    j0 = first_reachable(loads, caps)
    if len(slews) < 3 or len(loads) - j0 < 3:
        raise CheckError(f"{where}: axes of {len(slews)} slews and {len(loads) - j0} loads above the "
                         f"output pin's own capacitance; G2 needs 3 of each")
    shift = 0.5 * (caps[0] + caps[1])
    pts = []
    for fs, fc in POINT_PICKS:
        i, j = _interval(len(slews), fs), j0 + _interval(len(loads) - j0, fc)
        pts.append((_sig4(math.sqrt(slews[i] * slews[i + 1]) * 1e9),
                    _sig4((math.sqrt(loads[j] * loads[j + 1]) - shift) * 1e12)))
    return pts


def interval_position(axis, x):
    """(i, f): x lies in axis[i]..axis[i+1] at fraction f of that interval on a log scale;
    None outside the axis."""
    for i in range(len(axis) - 1):
        if axis[i] <= x <= axis[i + 1]:
            return i, math.log(x / axis[i]) / math.log(axis[i + 1] / axis[i])
    return None


def check_point(cell, point):
    """The point's slew, and each load OpenSTA looks it up at (lookup_load, both output edges),
    off the cell's written axes and between G2_MID and 1 - G2_MID of its interval (log scale);
    its external load positive."""
    w = f"{cell.where}: {cell.name}"
    cr, cf = _caps(cell)
    s, c = point
    if not c > 0:
        raise CheckError(f"{w}: G2 point ({s} ns, {c} pF): an external load that is not positive "
                         f"(the output pin's capacitance {cr * 1e12:.7g}/{cf * 1e12:.7g} pF is "
                         f"added to it in the lookup)")
    looks = [("slew", cell.slews, s, "ns", 1e-9)]
    looks += [(f"load (lookup at {c} pF + the pin's {e}_capacitance)" if (cr or cf) else "load",
               cell.loads, lookup_load(cell, c, e), "pF", 1e-12) for e in ("rise", "fall")]
    for what, axis, x, unit, scale in looks:
        if axis_index(axis, x * scale, 1e-6) is not None:
            raise CheckError(f"{w}: G2 {what} {x:.7g} {unit} lies on the written grid")
        pos = interval_position(axis, x * scale)
        if pos is None:
            raise CheckError(f"{w}: G2 point ({s} ns, {c} pF) lies outside the grid")
        i, f = pos
        if not G2_MID <= f <= 1 - G2_MID:
            raise CheckError(f"{w}: G2 {what} {x:.7g} {unit} lies at {f * 100:.1f} % of the written "
                             f"interval {axis[i] / scale:.7g}-{axis[i + 1] / scale:.7g} {unit}, "
                             f"too near its end (within {G2_MID * 100:g} %)")


def check_points(cell, points):
    """Every point as check_point has it; a point in the last interval of each axis, and of
    both at once (all of its lookups there)."""
    w = f"{cell.where}: {cell.name}"
    for pt in points:
        check_point(cell, pt)
    last_s = lambda s: cell.slews[-2] < s * 1e-9 < cell.slews[-1]      # noqa: E731
    last_c = lambda c: all(cell.loads[-2] < lookup_load(cell, c, e) * 1e-12 < cell.loads[-1]  # noqa: E731
                           for e in ("rise", "fall"))
    if not any(last_s(s) for s, _ in points):
        raise CheckError(f"{w}: no G2 point in the last slew interval")
    if not any(last_c(c) for _, c in points):
        raise CheckError(f"{w}: no G2 point in the last load interval")
    if not any(last_s(s) and last_c(c) for s, c in points):
        raise CheckError(f"{w}: no G2 point in the last interval of both axes")
