"""What one ngspice session of a library runs and its deck (Plan, make_plan, split_plan,
make_deck): the copies, ramps, loads, holds, steps and lengths of checks/decks/g2_cells.sp.
Imports settings, states, library, devices and the shared package.

Each copy's load capacitor is the point's external load (points.py: OpenSTA is given the same
load and looks the tables up at it plus the output pin's capacitance). A three_state_disable
copy's output is held by an ideal source (states.HOLD), so its load carries no current there;
its driving devices are found from the netlist (devices.py) and their drain currents saved.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from shared.decks import fill_section
from shared.kit import pdk_root
from shared.netlists import netlist_file, port_order
from shared.tools import DECKS, CheckError

from .devices import current_name, driving_devices
from .library import Library
from .settings import VDD
from .states import group_jobs

DECK = DECKS / "g2_cells.sp"
POWER = ("VGND", "VNB", "VPB", "VPWR")

R_PULL = 20e3          # ohm, the enable copies' pull (the data-flow contract)
RELEASE = 0.1          # a disable copy is released when its driving current last falls through
                       # this fraction of its value when the input's ramp starts (section 4.4)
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
# A transient that measures a disable copy's release steps at most STEP_RELEASE whatever the
# load: the output, held by its source, makes the release a property of the input ramp and the cell's inner
# nodes, not of the load, so the load's bound says nothing of it (at a load of 0.1 pF that
# bound is 10 ps). That STEP_RELEASE is fine enough is checked on every test run too: with it
# halved no release of einvp_2 moves by more than STEP_CHECK
# (test_g2_three_state.test_release_step_halved_moves_no_value).
# Length after T1: SETTLE_T + SETTLE_RAMP x ramp + SETTLE_R x C over the cells. SETTLE_R =
# 60 kOhm: the slowest driven edge in the kit's tt_100C_1v80 tables (o22ai_1 rising, 1.42 ns
# 20-80 % at 77.8 fF, about 13 kOhm) reaches its last 2 % after about 4 time constants, 52 kOhm
# x C at 100 C. Each driven output's level at the end is checked (sim.py, parse_sim: END_TOL),
# and a released copy's driving current at the end (below RELEASE of its value before the
# edge): a transient too short fails, never passes.
STEP_FAST_T = 10e-12
STEP_FAST_R = 1e3
STEP_PER_EDGE = 12
STEP_FLOOR = 1e-12
STEP_RELEASE = 2e-12
STEP_CHECK = (0.002, 0.1e-12)   # relative, absolute (s): a value's change with the step halved
SETTLE_T = 1e-9
SETTLE_RAMP = 1.2
SETTLE_R = 60e3
# Cells whose largest written load exceeds LOAD_GROUP times the smallest largest load of a
# session's cells run in a session of their own: a transient lasts as long as its slowest
# output needs and steps as finely as its fastest, so clkbuf_8 (loads to 0.96 pF) beside cells
# with loads to 0.14 pF would lengthen every transient of theirs sevenfold.
LOAD_GROUP = 3.0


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


def point_times(plan, k, edge=None):
    """(maximum step, stop time) in s of the transients of point k; of its transient with the
    related pins' edge `edge`, the step at most STEP_RELEASE where a disable copy is measured."""
    loads = [c.points[k][1] * 1e-12 for c in plan.cells]
    ramps = [c.points[k][0] * 1e-9 / 0.6 for c in plan.cells]
    tmax = max(STEP_FLOOR, min(STEP_FAST_T + STEP_FAST_R * C for C in loads) / STEP_PER_EDGE)
    if any(j.role == "disable" and edge in j.edges for j in plan.jobs):
        tmax = min(tmax, STEP_RELEASE)
    tstop = T1 + max(SETTLE_T + SETTLE_RAMP * tr + SETTLE_R * C for tr, C in zip(ramps, loads))
    return tmax, tstop


def count_bound(tmax, tstop):
    """The time points a transient may take: twice its length over its maximum step, and 500
    (the steps ngspice cuts at the ramps' corners). ngspice stops the transient there (`stop
    after`), and a transient that reaches it fails."""
    return int(2 * tstop / tmax) + 500


def _netlist(kind, cell):
    return netlist_file(kind, cell)


def drive_currents(cell, job, inst, kind):
    """(ngspice current names, device names) of a disable copy: the drain currents of the
    devices of polarity job.drive with drain or source on the cell's output net."""
    devs = driving_devices(_netlist(kind, cell.name), cell.name, cell.output, job.drive)
    return [current_name(inst, d, m) for d, m in devs], [d for d, _ in devs]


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
        if job.role == "enable":
            vals.update(pull_rail=job.pull, r_pull=f"{R_PULL:g}")
        elif job.role == "disable":
            vals.update(hold_v=_f(job.hold))
        parts.append(section(job.role, **vals))
    parts.append(section("control"))
    drives = {j: drive_currents(cells[cidx[job.cell]], job, f"{cidx[job.cell]}_{j}", plan.kind)
              for j, job in enumerate(plan.jobs) if job.role == "disable"}
    trans = []
    for k in range(plan.npoints):
        for edge in ("rise", "fall"):
            tmax, tstop = point_times(plan, k, edge)
            parts.append(section("tran_start", k=k, edge=edge))
            for ci, c in enumerate(cells):
                v1, v2 = (0, VDD) if edge == "rise" else (VDD, 0)
                parts.append(section("alter_ramp", node=f"r{ci}", v1=v1, v2=v2, t1_s=_f(T1),
                                     tr_s=_f(c.points[k][0] * 1e-9 / 0.6)))
            for j, job in enumerate(plan.jobs):
                ci = cidx[job.cell]
                parts.append(section("alter_load", inst=f"{ci}_{j}", load_f=_f(cells[ci].points[k][1] * 1e-12)))
            bound = count_bound(tmax, tstop)
            parts.append(section("tran_save"))
            for j, (names, _) in drives.items():
                parts.append(section("save", label=job_label(cells[cidx[plan.jobs[j].cell]], plan.jobs[j]),
                                     currents=" ".join(names)))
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
                    names, devs = drives[j]
                    parts.append(section("meas_release", hold_v=_f(job.hold), drive=job.drive,
                                         devices=" ".join(devs), release=_f(RELEASE),
                                         current=" + ".join(f"abs({n})" for n in names), **common))
                else:
                    parts.append(section("meas_edge", v_from=_f(lo if out_edge == "rise" else hi),
                                         v_to=_f(hi if out_edge == "rise" else lo), **common))
                measured.append((j, f"m{inst}"))
            parts.append(section("tran_end", k=k, edge=edge))
            trans.append(((k, edge), bound, measured))
    parts.append(section("end"))
    return "".join(parts), trans
