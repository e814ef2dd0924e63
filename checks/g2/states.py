"""Sensitising states, from the written function and three_state (the checks' own): the copies
of a timing group (Job, output_value, group_jobs). Imports settings and the shared package.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from shared.expressions import eval_expr
from shared.tools import CheckError

from .settings import VDD, group_kinds

HOLD = 0.1             # x VDD: a disable copy's output is held this far from its enabled level


@dataclass
class Job:
    """One copy of a cell in the deck: a timing group at one state of the other inputs.
    edges: {edge of the related pin ('rise'/'fall'): (output edge, delay kind, transition kind
    or None)}, the transients it is measured in; pull: an enable copy's pull rail (vpwr/vgnd);
    hold: the level a disable copy's output is held at (V); drive: the polarity of the devices that drive
    a disable copy's enabled level ('nfet' for a low one, 'pfet' for a high one)."""
    cell: str
    group: int
    role: str            # comb, enable, disable
    state: tuple         # ((pin, 0 or 1), ...) of the other inputs
    edges: dict
    pull: str | None = None
    hold: float | None = None
    drive: str | None = None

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
      output from a driven level to Z: level 0 is 0 -> Z, cell_rise (held at HOLD x VDD, the nfets
      drive it); level 1 is 1 -> Z, cell_fall (held at (1 - HOLD) x VDD, the pfets drive it); no
      transition kind (section 4.4).
    CheckError where no state sensitises the group, where the three-state pin's edges do the
    opposite of the sense, or a group has no state for one of its table kinds."""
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
                jobs.append(Job(cell.name, g.index, "disable", state,
                                {edge: (out_edge, f"cell_{out_edge}", None)},
                                hold=(HOLD if before == 0 else 1 - HOLD) * VDD,
                                drive="nfet" if before == 0 else "pfet"))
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
    kinds = {k for j in jobs for e in j.edges.values() for k in e[1:] if k is not None}
    want = group_kinds(g.ttype)
    if kinds != set(want):
        raise CheckError(f"{what}: no state gives {', '.join(k for k in want if k not in kinds)}")
    return jobs
