"""The verdict (g2_item, Verdict, judge, arc_kinds_of): OpenSTA's values against the runs', per
cell, group, table kind and point. Imports settings, library, sim and the shared package.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from shared.stats import worst
from shared.tools import CheckError

from .library import Library
from .settings import TYPES
from .sim import SimResult

G2_REL = 0.05          # the specification, section 5.3
G2_ABS = 2e-12         # s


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
    group, table kind of the group (Group.kinds: a three_state_disable group's cell_rise and
    cell_fall) and point. A cell the runs do not hold, a group they do not hold, points that
    differ or a value missing is a problem (the verdict fails)."""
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
            for kind in g.kinds:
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
