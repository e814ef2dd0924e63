"""The ngspice sessions of the plans and what they measured (SimResult, parse_sim, run_sim,
merge_sims, run_sims). Imports settings, process, deck and the shared package.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from shared.decimals import NUM
from shared.ngspice import ngspice_problems, parse_meas
from shared.stats import worst
from shared.tools import CheckError, tool

from .deck import RELEASE, Plan, job_label, make_deck, split_plan
from .process import run_process
from .settings import VDD

START_TOL = 0.01       # x VDD: a combinational output at its rail when the edge starts
ECHO_REL = 5e-6        # the relative precision of a load ngspice echoes (6 significant digits)
FLOAT_TOL = 0.05       # x VDD: an enable copy's floating output at its pull's rail then
END_TOL = 0.02         # x VDD: a driven output at its new rail at the end of the transient
DRIVE_MIN = 1e-6       # A: a disable copy's driving current before the edge at least this (its
                       # devices hold the output 10 % of VDD off their rail: 38 and 95 uA in the
                       # kit's einvp_2 at 100 C, run work/checks/g2-release-20261218-011833-30487);
                       # less says the devices found do not drive the output
NGSPICE_TIMEOUT = 1800.0   # s, one session


@dataclass
class SimResult:
    plan: Plan
    decks: list            # the deck of each session
    values: dict           # (cell, group index, state label, table kind, k) -> s
    levels: dict           # (cell, group index, state label, k, edge) -> (start V, end V) of a
                           # driven output; of a disable copy (start A, end A) of its driving current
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
    cell's point k; every measurement of every job measured there exactly once; each driven
    output at its start level when the edge starts and at its end level at the end (START_TOL,
    FLOAT_TOL, END_TOL); each disable copy's driving current at least DRIVE_MIN when the edge
    starts and below RELEASE of that at the end (released for good)."""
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
            # ngspice echoes the load with 6 significant digits: half a unit of the last is at
            # most 5e-6 of the value (a point's own load has 4 digits and comes back exact; an
            # explain run's corner load, a table index less the pin's capacitance, does not)
            if got is None or abs(got - want) > ECHO_REL * want:
                raise CheckError(f"{here}: {job_label(plan.cells[ci], job)}: load {got} F as it ran, "
                                 f"not the point's {want:g} F")
        if loads:
            raise CheckError(f"{here}: loads of copies the plan does not hold: {sorted(loads)}")
        names = [f"g2slew_r{ci}" for ci in range(len(plan.cells))]
        for j, m in measured:
            qs = ("start", "delay", "end") if plan.jobs[j].role == "disable" else ("start", "delay", "trans", "end")
            names += [f"{m}_{q}" for q in qs]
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
                if not start >= DRIVE_MIN:
                    raise CheckError(f"{here}: {lab}: driving current {start:.4g} A when the edge "
                                     f"starts, less than {DRIVE_MIN:g} A: the {job.drive}s found on the "
                                     f"output do not drive it")
                if not end < RELEASE * start:
                    raise CheckError(f"{here}: {lab}: driving current {end:.4g} A at the end, not "
                                     f"below {RELEASE:g} of its {start:.4g} A before the edge: not released")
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
                if kind is None:
                    continue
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
