"""G2, unseen points (the specification, section 5.3), on every cell and every timing group of
every written library.

Each merged library (conftest.merged_libraries(): work/lib/hd_<corner>_<kind>.lib), every cell
it holds, against direct transistor-level ngspice runs of the netlist it was made from (plain:
the kit's hd SPICE netlist; extracted: Magic's work/layout/<cell>.spice, ports connected by
name) at the library's temperature (its operating_conditions, checked against the corner name:
hot150 = tt, 150 C, 1.80 V; tt100 = tt, 100 C, 1.80 V), at POINTS_PER_CELL points per cell
that no table holds, on each cell's own axes, as OpenSTA interpolates the written tables
(report_dcalc). Per arc kind and table kind, the worst error (never the median) is at most 5 %
or 2 ps, whichever is larger. checks/judge_g2.py says how (the points and their external loads,
the sensitising states from the written function, the measurement of each arc kind: the
enable copies' pulls, the disable copies' output held by a source and the release of their driving
current, the cost bounds); checks/decks/g2_cells.sp is the deck and tcl/g2_dcalc.tcl the
OpenSTA script; checks/test_g2_three_state.py tests the three-state parts. A listed
cell (conftest.listed_cells()) missing from a library fails, except a cell of an extracted
library that MISSES.md names with the corner and 'extracted'.

Controls, with the runs of this session (no further ngspice run): each library against the
other netlist kind's runs at its own temperature, and against its own kind's runs at the other
corner's temperature, must fail. Writes work/reports/g2-unseen.txt (`make reports` copies it into
reports/): per library, arc kind and table kind the worst error and where, per cell, group and
table kind the same, the savt runs, the ngspice sessions and the CPU time the check took; where
values fail, the check's own runs at the four table points around each of the worst three
(g2.explain.explain_plans), beside the written values there: equal values there put the error in
the interpolation, unequal ones in the measurement.

Planted cases on copies of the written tt100 plain library in section 4.4's form
(g2_testlibs.new_form, no change where the library has that form; each copy's first line says
it is a deliberate test bug): einvp_2's enable and disable timing types swapped on their
delays, its disable cell_rise and cell_fall swapped, its disable delays doubled. Each fails by
value in the groups it changes, at points where the control copy passes; the control passes.
150 C lies outside the models' -40 to 125 C range: the hot150 runs extrapolate the models.
"""
import dataclasses
import re
import resource
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_g2 as G  # noqa: E402
from g2 import deck as g2_deck  # noqa: E402
from madeup import KIT_LOADS_PF, KIT_SLEWS_NS  # noqa: E402
from g2.settings import group_kinds  # noqa: E402
import g2_testlibs as TL  # noqa: E402
from g2_testlibs import GRID13_LOADS, GRID13_SLEWS, MADEUP_CELLS, table_span, write_madeup  # noqa: E402
from g2_testlibs import bilinear as _bilinear  # noqa: E402
from shared import libraries, netlists, stats  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.liberty_tables import axis_index, lib_units  # noqa: E402
from shared.libraries import library_corner, savt_runs  # noqa: E402
from shared.ngspice import ngspice_problems  # noqa: E402
from shared.tools import CheckError, REPORTS, session_folder, sha256_file, tool  # noqa: E402
import planted  # noqa: E402
from conftest import CORNERS, KINDS, REPO, listed_cells, merged_libraries  # noqa: E402

REPORT = REPORTS / "g2-unseen.txt"
MISSES = REPO / "MISSES.md"
P = G.PREFIX


def _corner_kind(path):
    m = re.match(r"^hd_([a-z0-9]+)_([a-z]+)\.lib$", Path(path).name)
    if not m:
        raise ValueError(f"{path}: not a merged library name hd_<corner>_<kind>.lib")
    return m.group(1), m.group(2)


LIBS = [(p,) + _corner_kind(p) for p in merged_libraries()]
LIB_IDS = [p.name for p, _, _ in LIBS]
PATHS = {(c, k): p for p, c, k in LIBS}
COMBOS = [(k, libraries.CORNERS[c][1]) for _, c, k in LIBS]
T0 = {}


def folder():
    return session_folder("g2")


SESSION = G.Session(folder, lambda c, k: PATHS[(c, k)])


def _start():
    """All runs of the session at once (at most two ngspice at a time), timed."""
    if "wall" not in T0:
        T0["wall"] = time.monotonic()
        SESSION.prefetch(COMBOS)
        T0["prefetch"] = time.monotonic() - T0["wall"]


def _rel(p):
    try:
        return str(Path(p).relative_to(REPO))
    except ValueError:
        return str(p)


def _other(seq, x):
    return next(y for y in seq if y != x)


def arc_lines(v, indent="  "):
    """One line per arc kind and table kind: the worst item and the verdict."""
    out = []
    by = v.by_arc_kind()
    for arc in G.arc_kinds_of(v):
        for kind in G.KINDS:
            if (arc, kind) in by:
                w, ok = by[(arc, kind)]
                out.append(f"{indent}{arc:36s} {kind:16s} worst {w['rel'] * 100:+7.2f} % "
                           f"({w['err'] * 1e12:+8.2f} ps, limit {w['limit'] * 1e12:6.2f} ps) "
                           f"{'pass' if ok else 'FAIL'}: {w['short']} {w['group'].split(' ')[0]} "
                           f"point {w['k']} ({w['point'][0]} ns, {w['point'][1]} pF), state {w['state']}")
    return out


def gate(path, corner, kind):
    """(verdict, failures, left out) of the library of (corner, kind) against its own runs."""
    _start()
    lib = SESSION.library(corner, kind)
    bad, left = G.missing_cells(lib, listed_cells(), MISSES)
    bad += [f"{n}: {why}" for n, why in lib.problems.items()]
    v = SESSION.judge(corner, kind)
    return v, bad + v.failures(), left


# --------------------------------------------------------------------------------------------
# The written libraries


@pytest.mark.parametrize("path,corner,kind", LIBS, ids=LIB_IDS)
def test_g2_gate_on_written_library(path, corner, kind):
    try:
        v, bad, left = gate(path, corner, kind)
    except CheckError as e:
        pytest.fail(f"G2 on {_rel(path)} cannot run: {e}", pytrace=False)
    head = f"G2 {_rel(path)}: {len(v.items)} values of {len({it['cell'] for it in v.items})} cells"
    print("\n".join([head] + arc_lines(v)))
    assert not bad, (f"G2 fails on {_rel(path)} at {len(bad)} item(s):\n  " + "\n  ".join(bad[:40])
                     + "\n" + "\n".join([head] + arc_lines(v)))


def _control(corner, kind, sim_kind, sim_temp):
    _start()
    return SESSION.judge(corner, kind, sim_kind, sim_temp)


def caught_kinds(v):
    """The table kinds in which the values fail (problems aside)."""
    return sorted({it["kind"] for it in v.items if it["ratio"] > 1.0})


@pytest.mark.parametrize("path,corner,kind", LIBS, ids=LIB_IDS)
def test_g2_wrong_netlist_kind_is_caught(path, corner, kind):
    """The library against the other netlist kind's runs at its own temperature fails by its
    values, in every table kind."""
    wrong = _other(KINDS, kind)
    try:
        temp = SESSION.library(corner, kind).temp
        v = _control(corner, kind, wrong, temp)
    except CheckError as e:
        pytest.fail(f"G2 on {path.name} against the {wrong} netlist cannot run: {e}", pytrace=False)
    got = caught_kinds(v)
    assert got == sorted(G.KINDS), (f"{path.name} against the {wrong} netlist at {temp:g} C fails only "
                                    f"in {got or 'no table kind'}:\n" + "\n".join(arc_lines(v)))


@pytest.mark.parametrize("path,corner,kind", LIBS, ids=LIB_IDS)
def test_g2_wrong_temperature_is_caught(path, corner, kind):
    """The library against its own netlist kind's runs at the other corner's temperature fails
    by its values, in both delay table kinds."""
    wt = libraries.CORNERS[_other(CORNERS, corner)][1]
    try:
        v = _control(corner, kind, kind, wt)
    except CheckError as e:
        pytest.fail(f"G2 on {path.name} at {wt:g} C cannot run: {e}", pytrace=False)
    got = caught_kinds(v)
    assert {"cell_rise", "cell_fall"} <= set(got), (
        f"{path.name} against the {kind} netlist at {wt:g} C fails only in {got or 'no table kind'}:\n"
        + "\n".join(arc_lines(v)))


# --------------------------------------------------------------------------------------------
# Planted cases on copies of a written library: einvp_2's three-state groups (section 4.4)

PLANT_CORNER, PLANT_KIND = "tt100", "plain"
PLANTS = {   # name: (change of the copy's text, its first line, the timing types it changes)
    "enable-disable-swapped": (TL.swap_timing_types, "einvp_2's three_state_enable and three_state_disable "
                               "timing types swapped on their delays: each group's cell_rise and cell_fall "
                               "hold the other's values", ("three_state_enable", "three_state_disable")),
    "disable-rise-fall-swapped": (TL.swap_disable_rise_fall, "einvp_2's three_state_disable cell_rise values "
                                  "swapped with its cell_fall values", ("three_state_disable",)),
    "disable-doubled": (lambda t: TL.scale_disable(t, 2.0), "einvp_2's three_state_disable delays doubled",
                        ("three_state_disable",)),
}
PLANTED = {}


def _plant_sim(lib):
    """einvp_2's runs for a copy: the session's (plain, its temperature) runs where their einvp_2
    points are the copy's, else one ngspice session of einvp_2 alone, made once."""
    cell = lib.cells[TL.EINVP]
    s = SESSION.sims.get((PLANT_KIND, lib.temp))
    if isinstance(s, G.SimResult) and s.plan.cell(TL.EINVP) and s.plan.cell(TL.EINVP).points == cell.points:
        return s
    if "sim" not in PLANTED:
        PLANTED["sim"] = G.run_sims([G.make_plan(lib)], folder(), "g2_planted")[0]
    if isinstance(PLANTED["sim"], CheckError):
        raise PLANTED["sim"]
    return PLANTED["sim"]


def _planted_verdict(name):
    base = PATHS[(PLANT_CORNER, PLANT_KIND)]
    if not base.is_file():
        raise CheckError(f"{base}: the written library is missing")
    text = TL.new_form(base.read_text())
    d = folder() / "planted"
    d.mkdir(exist_ok=True)
    if name is None:
        path = planted.write_control(d / "control.lib", text, f"control copy of {base.name} in the three-state "
                                     "form of section 4.4 (g2_testlibs.new_form), its values unchanged")
    else:
        change, what, _ = PLANTS[name]
        bad = change(text)
        if bad == text:
            raise CheckError(f"the plant {name} changes nothing in {base.name}")
        path = planted.write(d / f"{name}.lib", bad, what)
    lib = G.read_library(path, PLANT_CORNER, PLANT_KIND)
    if TL.EINVP not in lib.cells:
        raise CheckError(f"{path}: einvp_2 cannot be judged: {lib.problems.get(TL.EINVP, 'not in the copy')}")
    one = dataclasses.replace(lib, cells={TL.EINVP: lib.cells[TL.EINVP]})
    v = G.judge(one, G.run_sta(one, d / f"sta-{name or 'control'}").values, _plant_sim(one))
    if v.problems:
        raise CheckError(f"{path}: G2 cannot judge einvp_2: {v.problems[:3]}")
    return v, one


def planted_verdict(name=None):
    """(verdict, library of einvp_2 alone) of G2 on einvp_2 of a copy of the written tt100 plain
    library in the form of section 4.4 (g2_testlibs.new_form: unchanged where it is already),
    changed by the plant `name` (None: the control copy)."""
    if name not in PLANTED:
        try:
            PLANTED[name] = _planted_verdict(name)
        except CheckError as e:
            PLANTED[name] = e
    if isinstance(PLANTED[name], CheckError):
        pytest.fail(f"G2 on the {name or 'control'} copy cannot run: {PLANTED[name]}", pytrace=False)
    return PLANTED[name]


@pytest.mark.parametrize("name", sorted(PLANTS))
def test_planted_three_state_case_fails_by_value(name):
    """Each plant is caught by values beyond G2's tolerance in each group it changes, at points
    where the control copy passes (no reading, running or judging problem); it changes the delay
    tables of those groups and no other table of einvp_2."""
    v, lib = planted_verdict(name)
    control, clib = planted_verdict(None)
    _, what, ttypes = PLANTS[name]
    for g, cg in zip(lib.cells[TL.EINVP].groups, clib.cells[TL.EINVP].groups):
        for kd in g.kinds:
            same = g.tables[kd].values == cg.tables[kd].values
            want = g.ttype in ttypes and kd in ("cell_rise", "cell_fall")      # every plant changes delays only
            assert same is not want, (name, g.key, kd, "changed" if not same else "unchanged")
    passing = {(it["gidx"], it["kind"], it["k"]) for it in control.items if it["ratio"] <= 1.0}
    caught = [it for it in v.items if it["ratio"] > 1.0 and (it["gidx"], it["kind"], it["k"]) in passing]
    lines = arc_lines(v)
    for tt in ttypes:
        assert any(it["group"].split()[1] == tt for it in caught), (f"{what}: not caught in {tt} at a point where the control "
                                                        f"copy passes:\n" + "\n".join(lines))
    if name == "disable-rise-fall-swapped":
        assert {it["kind"] for it in caught} == {"cell_rise", "cell_fall"}, "\n".join(lines)
    assert all(it["group"].split()[1] in ttypes for it in caught), "\n".join(lines)


def test_planted_control_copy_passes():
    """The control copy (the written library in the form of section 4.4, values unchanged) passes
    G2 on einvp_2, as the written library does."""
    v, _ = planted_verdict(None)
    assert v.ok, "the control copy fails G2 on einvp_2:\n  " + "\n  ".join(v.failures()[:20] + arc_lines(v))


def _cpu_lines():
    sims = [s for s in SESSION.sims.values() if isinstance(s, G.SimResult)]
    stas = [s for s in SESSION.stas.values() if isinstance(s, G.StaResult)]
    ng_cpu = sum(s.cpu for s in sims)
    sta_cpu = sum(s.cpu for s in stas)
    me = resource.getrusage(resource.RUSAGE_SELF)
    lines = [f"CPU time of this check in this session: ngspice {ng_cpu:.1f} s over "
             f"{sum(len(s.decks) for s in sims)} sessions, sta {sta_cpu:.1f} s over {len(stas)} runs, "
             f"and the pytest process {me.ru_utime + me.ru_stime:.1f} s (all tests of the session "
             f"that ran in it); wall time of the runs {T0.get('prefetch', 0):.1f} s with at most "
             f"two ngspice at once. The runs around failing values (below): ngspice "
             f"{T0.get('explain_cpu', 0):.1f} s, wall {T0.get('explain', 0):.1f} s."]
    return lines


EXPLAINED = {}


def explain_all():
    """The check's own runs at the table points around each library's worst failing values
    (g2.explain.explain_plans), all in one pool of two: report lines per library."""
    todo = []
    for p, corner, kind in LIBS:
        try:
            lib = SESSION.library(corner, kind)
            v = SESSION.judge(corner, kind)
        except CheckError:
            continue
        plans, where = G.explain_plans(lib, v.items, kind)
        if plans:
            todo.append(((corner, kind), lib, plans, where))
    t = time.monotonic()
    results = G.run_sims([pl for *_, plans, _ in todo for pl in plans], folder(), "g2_explain")
    T0["explain"] = time.monotonic() - t
    T0["explain_cpu"] = sum(r.cpu for r in results if isinstance(r, G.SimResult))
    for key, lib, plans, where in todo:
        mine, results = results[:len(plans)], results[len(plans):]
        EXPLAINED[key] = G.explain_lines(lib, where, mine)


def test_g2_report_written():
    """work/reports/g2-unseen.txt: per library, arc kind and table kind the worst error and where;
    per cell, group and table kind the same; the controls; the runs and their CPU time."""
    lines = ["G2 unseen points (the specification, section 5.3): OpenSTA's interpolation (report_dcalc)",
             "of each written library against direct ngspice runs of the netlist it was made from, at the",
             "library's corner temperature, at points no table holds (per cell, on its own axes: the",
             "geometric middle of a slew and a load interval; the last interval of each axis held).",
             "Every cell, timing group and table kind; the reference value at a point is the greatest",
             "over the sensitising states the check works out from the written function. Limit: 5 % or",
             "2 ps, whichever is larger, on the worst value (never a median).",
             "How each kind is measured (checks/decks/g2_cells.sp): a linear input ramp (20-80 % time = the",
             "slew) from the DC operating point; combinational: delay 50 % to 50 %, transition 20-80 % of",
             "VDD, ideal load capacitor; three_state_enable: the output held at the rail opposite its",
             "enabled level by 20 kohm through a switch that opens before the edge, then as combinational;",
             "three_state_disable (cell_rise 0->Z, cell_fall 1->Z; no transition table, section 4.4): the",
             "output held by an ideal source at 10 % of VDD from its enabled level, the driving current the",
             "sum of |drain current| of the devices of the enabled level's polarity with drain or source on",
             "the output net (found from the netlist), delay from the input's 50 % to the last time that",
             "current falls through 10 % of its value when the input's ramp starts (flat in load).",
             "Loads: each point's load is the external load X, the runs' capacitor and OpenSTA's set_load;",
             "OpenSTA looks a rising output's table up at X + the pin's rise_capacitance and a falling one's",
             "at X + fall_capacitance (X alone where the pin writes no capacitance); X is chosen so that",
             "both lookups lie mid-interval. OpenSTA's report_dcalc gives every table kind of every group,",
             "three-state ones included (three_state_enable: TE ^ -> Z Z1 / Z0, delay and slew each;",
             "three_state_disable: TE v -> Z 0Z / 1Z, delay only): no table is interpolated by the check's",
             "own code.",
             "150 C lies outside the models' -40 to 125 C range: every 150 C run extrapolates the models.",
             "Written by checks/test_g2_unseen.py (checks/judge_g2.py, checks/decks/g2_cells.sp,",
             "tcl/g2_dcalc.tcl)."]
    try:
        _start()
        explain_all()
        lines.append(f"Run folder: {_rel(folder())}")
        lines += _cpu_lines()
        for (kind, temp), s in SESSION.sims.items():
            if isinstance(s, G.SimResult):
                for d in s.decks:
                    cnt = [v for k, v in s.counts.items() if k[0] == d.stem]
                    lines.append(f"  ngspice {_rel(d)} ({kind}, {temp:g} C): "
                                 f"{len(cnt)} transients, time points {min(c for c, _ in cnt)}-"
                                 f"{max(c for c, _ in cnt)} (bounds {min(b for _, b in cnt)}-"
                                 f"{max(b for _, b in cnt)})")
                lines.append(f"    ({kind}, {temp:g} C): {len(s.decks)} sessions, CPU {s.cpu:.1f} s, "
                             f"wall {s.wall:.1f} s summed over the sessions")
            else:
                lines.append(f"  ngspice ({kind}, {temp:g} C): cannot run: {s}")
        for p, corner, kind in LIBS:
            lines += [""]
            try:
                lib = SESSION.library(corner, kind)
            except CheckError as e:
                lines.append(f"{corner} {kind}: {_rel(p)}: FAIL, cannot be read: {e}")
                continue
            net = "Magic's work/layout/<cell>.spice" if kind == "extracted" else "the kit's hd SPICE netlist"
            lines.append(f"{corner} {kind}: {_rel(p)} (sha256 {sha256_file(p)[:12]}, library {lib.name}, "
                         f"savt run {savt_runs(p)})")
            lines.append(f"  against the {kind} netlist ({net}) at {lib.temp:g} C")
            try:
                v, bad, left = gate(p, corner, kind)
            except CheckError as e:
                lines.append(f"  FAIL, cannot run: {e}")
                continue
            sta = SESSION.sta(corner, kind)
            lines.append(f"  sta: {_rel(sta.log)} (CPU {sta.cpu:.1f} s)")
            lines += [f"  sta warning let pass (a three_state_disable group's missing transition table, "
                      f"section 4.4): {w.replace(str(REPO) + '/', '')}" for w in sta.warnings]
            lines.append(f"  verdict: {'pass' if not bad else 'FAIL'} ({len(v.items)} values, "
                         f"{sum(1 for it in v.items if it['ratio'] > 1)} past the limit)")
            for n, row in left:
                lines.append(f"  {n}: left out, MISSES.md: {row[:140]}")
            lines += [f"  FAIL {b}" for b in bad[:30]]
            if (corner, kind) in EXPLAINED:
                lines.append("  where values fail, the check's own runs at the table points around the worst:")
                lines += EXPLAINED[(corner, kind)]
            lines.append("  worst per arc kind and table kind:")
            lines += arc_lines(v, "    ")
            lines.append("  per cell, group and table kind (worst over the points; states run):")
            by = v.worst_by(lambda it: (it["cell"], it["gidx"], it["kind"]))
            sim = SESSION.sim(kind, lib.temp)
            for name, cell in lib.cells.items():
                lines.append(f"    {cell.short}: points " + ", ".join(f"({s} ns, {c} pF)" for s, c in cell.points))
                if cell.cap_rise or cell.cap_fall:
                    lines.append(f"      (external loads; {cell.output} writes rise_capacitance "
                                 f"{cell.cap_rise * 1e12:.7g} pF and fall_capacitance {cell.cap_fall * 1e12:.7g} pF, "
                                 f"which OpenSTA adds in its lookups)")
                for g in cell.groups:
                    states = [j.state_label for j in G.group_jobs(cell, g)]
                    lines.append(f"      {g.related}->{cell.output} {g.ttype} {g.sense} "
                                 f"(states {' '.join(states)}):")
                    for kd in g.kinds:
                        if (name, g.index, kd) in by:
                            w, ok = by[(name, g.index, kd)]
                            lines.append(f"        {kd:16s} {w['rel'] * 100:+7.2f} % ({w['err'] * 1e12:+8.2f} ps) "
                                         f"at point {w['k']}: sim {w['sim'] * 1e12:.2f} ps, sta "
                                         f"{w['sta'] * 1e12:.2f} ps {'pass' if ok else 'FAIL'}")
                    if g.ttype == "three_state_disable":
                        cur = [lv for key, lv in sim.levels.items() if key[0] == name and key[1] == g.index]
                        lines.append(f"        driving current when the input's ramp starts "
                                     f"{min(a for a, _ in cur) * 1e6:.2f}-{max(a for a, _ in cur) * 1e6:.2f} uA, "
                                     f"at the end at most {max(b / a for a, b in cur) * 100:.2g} % of it")
        lines += ["", "Controls: against the other netlist kind each library must fail in every table kind;",
                  "against its own kind at the other corner's temperature, in cell_rise and cell_fall:"]
        for p, corner, kind in LIBS:
            try:
                temp = SESSION.library(corner, kind).temp
            except CheckError as e:
                lines.append(f"{p.name}: cannot be read: {e}")
                continue
            wrong = _other(KINDS, kind)
            wt = libraries.CORNERS[_other(CORNERS, corner)][1]
            for label, sk, st in ((f"against the {wrong} netlist at {temp:g} C", wrong, temp),
                                  (f"against the {kind} netlist at {wt:g} C", kind, wt)):
                try:
                    v = _control(corner, kind, sk, st)
                    lines.append(f"{p.name} {label}: fails in {', '.join(caught_kinds(v)) or 'no table kind'}")
                    lines += arc_lines(v, "    ")
                except CheckError as e:
                    lines.append(f"{p.name} {label}: cannot run: {e}")
    except CheckError as e:
        pytest.fail(f"G2 report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "g2-summary.txt").write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------------------------
# Made-up test input: a library of three cells, each arc kind, tables exact under bilinear
# interpolation (g2_testlibs.write_madeup)


def madeup_lib(tmp_path, name="m.lib", **kw):
    p = write_madeup(tmp_path / name, **kw)
    return G.read_library(p, "hot150", "plain")


@pytest.fixture(scope="module")
def madeup_sta(tmp_path_factory):
    d = tmp_path_factory.mktemp("g2sta")
    lib = G.read_library(write_madeup(d / "m.lib"), "hot150", "plain")
    res = G.run_sta(lib, d / "sta")
    return lib, res, G.disable_warnings(res.log.read_text(), lib)[0]


# --------------------------------------------------------------------------------------------
# The points


def test_points_of_a_13_value_axis_lie_mid_interval_and_reach_the_last_intervals(tmp_path):
    lib = madeup_lib(tmp_path)
    for cell in lib.cells.values():
        assert len(cell.points) == G.POINTS_PER_CELL
        G.check_points(cell, cell.points)
        for s, c in cell.points:
            for axis, x in ((cell.slews, s * 1e-9), (cell.loads, c * 1e-12)):
                _, f = G.interval_position(axis, x)
                assert 0.4 < f < 0.6
        assert any(s * 1e-9 > cell.slews[-2] and c * 1e-12 > cell.loads[-2] for s, c in cell.points)


def _cell(tmp_path):
    return next(iter(madeup_lib(tmp_path).cells.values()))


def test_point_check_catches_a_point_on_the_grid_outside_or_no_last_interval(tmp_path):
    cell = _cell(tmp_path)
    pts = list(cell.points)
    for bad in ((KIT_SLEWS_NS[3], pts[0][1]), (pts[0][0], KIT_LOADS_PF[2]), (GRID13_SLEWS[5], pts[0][1])):
        with pytest.raises(CheckError, match="lies on the written grid"):
            G.check_points(cell, pts + [bad])
    with pytest.raises(CheckError, match="outside the grid"):
        G.check_points(cell, pts + [(1.6, pts[0][1])])
    with pytest.raises(CheckError, match="last slew interval"):
        G.check_points(cell, [p for p in pts if p[0] < 1.0])
    with pytest.raises(CheckError, match="last load interval"):
        G.check_points(cell, [p for p in pts if p[1] < 0.06])
    with pytest.raises(CheckError, match="last interval of both axes"):
        G.check_points(cell, [p for p in pts if not (p[0] > 1.0 and p[1] > 0.06)])


def _at(axis, i, f):
    return axis[i] * (axis[i + 1] / axis[i]) ** f


@pytest.mark.parametrize("f,passes", [(0.24, False), (0.76, False), (0.26, True), (0.74, True)])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_point_near_a_grid_value_is_caught_on_each_side(tmp_path, f, passes, axis):
    """A point within a quarter of its interval of either end, in either axis, is refused."""
    cell = _cell(tmp_path)
    pt = (_at(GRID13_SLEWS, 4, f), 0.004) if axis == "slew" else (0.065, _at(GRID13_LOADS, 4, f))
    if passes:
        G.check_points(cell, cell.points + [pt])
    else:
        with pytest.raises(CheckError, match=f"G2 {axis} .* too near"):
            G.check_points(cell, cell.points + [pt])


def test_interval_position_in_both_axes_and_the_last_interval():
    ax = (1.0, 2.0, 8.0)
    assert G.interval_position(ax, 1.0) == (0, 0.0)
    assert G.interval_position(ax, 2.0 ** 0.5) == (0, pytest.approx(0.5))
    assert G.interval_position(ax, 4.0) == (1, pytest.approx(0.5))
    assert G.interval_position(ax, 8.0) == (1, pytest.approx(1.0))
    assert G.interval_position(ax, 0.9) is None and G.interval_position(ax, 8.1) is None


def test_points_follow_each_cells_own_axes(tmp_path):
    loads = tuple(x * 7.5 for x in GRID13_LOADS)          # a load axis like clkbuf_8's
    cells = {P + "clkbuf_8": dict(inputs=("A",), out="X", function="(A)",
                                  groups=[("A", "combinational", "positive_unate")])}
    cell = next(iter(madeup_lib(tmp_path, "c.lib", cells=cells, loads=loads).cells.values()))
    assert cell.points[-1][1] > 0.128 * 5
    G.check_points(cell, cell.points)
    base = _cell(tmp_path)
    with pytest.raises(CheckError):
        G.check_points(cell, base.points)


# --------------------------------------------------------------------------------------------
# Sensitising states (the check's own, from the written function)


def jobs_of(tmp_path, function, inputs, groups, three_state=None):
    spec = {P + "x": dict(inputs=inputs, out="Y", function=function, three_state=three_state, groups=groups)}
    p = write_madeup(tmp_path / "s.lib", cells=spec)
    lib = parse_liberty(p)
    tu, cu = lib_units(lib)
    tm = {g.name(): g for g in lib.sub("lu_table_template")}
    cell = G.read_cell(lib.sub("cell")[0], lib, tm, tu, cu)
    return {g.key: G.group_jobs(cell, g) for g in cell.groups}


def _labels(jobs):
    return sorted(j.state_label for j in jobs)


def test_states_of_the_seven_cells_functions(tmp_path):
    neg, pos = "negative_unate", "positive_unate"
    c = "combinational"
    got = jobs_of(tmp_path, "(!A) | (!B) | (!C)", ("A", "B", "C"), [(p, c, neg) for p in "ABC"])
    assert _labels(got[("A", c, neg)]) == ["B=1,C=1"]
    got = jobs_of(tmp_path, "(!A1&!B1) | (!A2&!B1)", ("A1", "A2", "B1"), [(p, c, neg) for p in ("A1", "A2", "B1")])
    assert _labels(got[("B1", c, neg)]) == ["A1=0,A2=0", "A1=0,A2=1", "A1=1,A2=0"]
    assert _labels(got[("A1", c, neg)]) == ["A2=1,B1=0"]
    got = jobs_of(tmp_path, "(!B1&!B2) | (!A1&!A2)", ("A1", "A2", "B1", "B2"),
                  [(p, c, neg) for p in ("A1", "A2", "B1", "B2")])
    assert all(len(v) == 3 for v in got.values())
    assert _labels(got[("A1", c, neg)]) == ["A2=0,B1=0,B2=1", "A2=0,B1=1,B2=0", "A2=0,B1=1,B2=1"]
    got = jobs_of(tmp_path, "(A&!B) | (!A&B)", ("A", "B"), [("A", c, pos), ("A", c, neg)])
    assert _labels(got[("A", c, pos)]) == ["B=0"] and _labels(got[("A", c, neg)]) == ["B=1"]
    assert got[("A", c, pos)][0].edges["rise"][0] == "rise"
    assert got[("A", c, neg)][0].edges["rise"][0] == "fall"
    got = jobs_of(tmp_path, "(!A0&!S) | (!A1&S)", ("A0", "A1", "S"),
                  [("A0", c, neg), ("A1", c, neg), ("S", c, neg), ("S", c, pos)])
    assert _labels(got[("A0", c, neg)]) == ["A1=0,S=0", "A1=1,S=0"]
    assert _labels(got[("S", c, neg)]) == ["A0=0,A1=1"] and _labels(got[("S", c, pos)]) == ["A0=1,A1=0"]
    got = jobs_of(tmp_path, "(A)", ("A",), [("A", c, pos)])
    assert _labels(got[("A", c, pos)]) == ["-"]


def test_states_of_the_three_state_groups(tmp_path):
    got = jobs_of(tmp_path, "(!A)", ("A", "TE"),
                  [("A", "combinational", "negative_unate"), ("TE", "three_state_enable", "positive_unate"),
                   ("TE", "three_state_disable", "negative_unate")], three_state="(TE')")
    assert _labels(got[("A", "combinational", "negative_unate")]) == ["TE=1"]
    en = {j.state_label: j for j in got[("TE", "three_state_enable", "positive_unate")]}
    assert en["A=0"].edges == {"rise": ("rise", "cell_rise", "rise_transition")} and en["A=0"].pull == "vgnd"
    assert en["A=1"].edges == {"rise": ("fall", "cell_fall", "fall_transition")} and en["A=1"].pull == "vpwr"
    dis = {j.state_label: j for j in got[("TE", "three_state_disable", "negative_unate")]}
    # A=1: driven low by the nfets, held at 10 % of VDD: 0 -> Z, cell_rise; A=0: 1 -> Z, cell_fall
    assert dis["A=1"].edges == {"fall": ("rise", "cell_rise", None)} and dis["A=1"].drive == "nfet"
    assert dis["A=0"].edges == {"fall": ("fall", "cell_fall", None)} and dis["A=0"].drive == "pfet"
    assert dis["A=1"].hold == pytest.approx(0.18) and dis["A=0"].hold == pytest.approx(1.62)
    assert dis["A=1"].pull is None and dis["A=0"].pull is None


@pytest.mark.parametrize("groups,three_state,match", [
    ([("A", "combinational", "positive_unate")], None, "no state of the other inputs sensitises"),
    ([("C", "combinational", "negative_unate")], None, "no state of the other inputs sensitises"),
    ([("TE", "three_state_enable", "negative_unate")], "(TE')", "rising edge does what the group.s sense says its falling"),
    ([("TE", "three_state_disable", "positive_unate")], "(TE')", "falling edge does what the group.s sense says its rising"),
    ([("TE", "three_state_enable", "positive_unate")], "(TE') | A", "no state gives cell_fall, fall_transition"),
    ([("TE", "three_state_disable", "negative_unate")], "(TE') | A", "no state gives cell_rise$"),
])
def test_a_group_the_function_does_not_sensitise_fails(tmp_path, groups, three_state, match):
    inputs = ("A", "B", "C", "TE") if three_state else ("A", "B", "C")
    func = "(!A&!B)" if not three_state else "(!A)"
    with pytest.raises(CheckError, match=match):
        jobs_of(tmp_path, func, inputs, groups, three_state)


def _sim_with(values):
    plan = G.Plan("plain", 150.0, Path("x.lib"), [], [])
    return G.SimResult(plan, [Path("x.sp")], values, {}, {}, 0.0, 0.0)


def test_reference_is_the_greatest_over_the_states_in_both_orders():
    for order in ((1.0e-11, 3.0e-11, 2.0e-11), (3.0e-11, 1.0e-11, 2.0e-11), (2.0e-11, 1.0e-11, 3.0e-11)):
        vals = {("c", 0, f"A={i}", "cell_rise", 0): v for i, v in enumerate(order)}
        ref, st, allv = _sim_with(vals).reference("c", 0, "cell_rise", 0)
        assert ref == 3.0e-11 and allv[st] == 3.0e-11 and len(allv) == 3
    # negative delays (a release before the input's 50 %): still the greatest
    vals = {("c", 0, "A=0", "cell_fall", 0): -4e-11, ("c", 0, "A=1", "cell_fall", 0): -1e-11}
    assert _sim_with(vals).reference("c", 0, "cell_fall", 0)[0] == -1e-11
    with pytest.raises(CheckError, match="no run value"):
        _sim_with(vals).reference("c", 0, "cell_rise", 0)


# --------------------------------------------------------------------------------------------
# The verdict


def _verdict_base():
    """Made-up items: two cells, each arc kind; sim over 10 ps to 1.5 ns, sta within 2 %."""
    v = G.Verdict()
    n = 0
    for cell, arcs in (("c1", ("combinational negative_unate", "combinational positive_unate")),
                       ("c2", ("three_state_enable positive_unate", "three_state_disable negative_unate"))):
        for gi, arc in enumerate(arcs):
            for kind in group_kinds(arc.split()[0]):
                for k in range(G.POINTS_PER_CELL):
                    sim = (10 + 37 * n) * 1e-12
                    n += 1
                    it = G.g2_item(sim, sim * (1 + 0.02 * ((n % 3) - 1)))
                    it.update(cell=cell, short=cell, group=arc, gidx=gi, arc_kind=arc, kind=kind, k=k,
                              point=(0.1, 0.01), state="-")
                    v.items.append(it)
    return v


def _set(v, pick, sta):
    it = next(i for i in v.items if pick(i))
    it.update(G.g2_item(it["sim"], sta(it["sim"])))
    return it


PCT = lambda i: i["sim"] > 1e-9 and i["arc_kind"] == "three_state_disable negative_unate" and i["kind"] == "cell_fall"  # noqa: E731
PS = lambda i: i["sim"] < 20e-12                                                                # noqa: E731


def test_verdict_base_passes():
    v = _verdict_base()
    assert v.ok and not v.failures()
    assert next(i for i in v.items if PCT(i))["sim"] * G.G2_REL > G.G2_ABS
    assert next(i for i in v.items if PS(i))["sim"] * G.G2_REL < G.G2_ABS


@pytest.mark.parametrize("factor,passes", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)])
def test_percent_term_just_past_each_side_fails_one_arc_and_table_kind(factor, passes):
    v = _verdict_base()
    it = _set(v, PCT, lambda s: s * factor)
    assert v.ok is passes
    by = v.by_arc_kind()
    for key, (w, ok) in by.items():
        if key == ("three_state_disable negative_unate", "cell_fall"):
            assert ok is passes
            if not passes:
                assert w is it
        else:
            assert ok, f"{key} should pass: only one value is planted"


@pytest.mark.parametrize("delta_ps,passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_ps_term_just_past_each_side(delta_ps, passes):
    v = _verdict_base()
    it = _set(v, PS, lambda s: s + delta_ps * 1e-12)
    assert abs(delta_ps * 1e-12) / it["sim"] > G.G2_REL     # the % term alone would fail it
    assert v.ok is passes
    assert len(v.failures()) == (0 if passes else 1)
    bad = [k for k, (_, ok) in v.by_arc_kind().items() if not ok]
    assert bad == ([] if passes else [(it["arc_kind"], it["kind"])])


def test_worst_in_both_orders():
    small, big = dict(ratio=0.3, name="small"), dict(ratio=0.9, name="big")
    assert stats.worst([small, big], key=lambda x: x["ratio"])["name"] == "big"
    assert stats.worst([big, small], key=lambda x: x["ratio"])["name"] == "big"
    for first in (True, False):
        v = _verdict_base()
        items = [i for i in v.items if i["arc_kind"] == "combinational negative_unate" and i["kind"] == "cell_rise"]
        target = items[0] if first else items[-1]
        target.update(G.g2_item(target["sim"], target["sim"] + 0.95 * max(G.G2_REL * target["sim"], G.G2_ABS)))
        w, ok = v.by_arc_kind()[("combinational negative_unate", "cell_rise")]
        assert ok and w is target


def test_verdict_with_a_problem_or_no_item_fails():
    v = _verdict_base()
    v.problems.append("a cell could not be judged")
    assert not v.ok
    assert not G.Verdict().ok


# --------------------------------------------------------------------------------------------
# The library: removed, garbled, a cell missing


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        G.read_library(tmp_path / "nothere.lib", "hot150", "plain")


def test_garbled_library_fails(tmp_path):
    text = write_madeup(tmp_path / "m.lib").read_text()
    cut = planted.write(tmp_path / "cut.lib", text[: len(text) // 2], "the library cut at half its length")
    with pytest.raises(CheckError):
        G.read_library(cut, "hot150", "plain")
    bad = planted.write(tmp_path / "bad.lib", text.replace('values ("', 'values ("0.1x, ', 1),
                        "a table value garbled to 0.1x")
    lib = G.read_library(bad, "hot150", "plain")
    assert list(lib.problems) == [P + "nand3_1"] and "not a number" in lib.problems[P + "nand3_1"]
    assert list(lib.cells) == [P + "xor2_1", P + "einvp_2"]


def test_one_table_kind_removed_from_one_group_fails_that_cell(tmp_path):
    text = write_madeup(tmp_path / "m.lib").read_text()
    for ttype, kind in (("three_state_disable", "cell_fall"), ("three_state_enable", "fall_transition")):
        a, b = table_span(text, ttype, kind)
        bad = planted.write(tmp_path / "bad.lib", text[:a] + text[b:], f"{kind} of einvp_2's {ttype} group removed")
        lib = G.read_library(bad, "hot150", "plain")
        assert list(lib.problems) == [P + "einvp_2"] and f"0 {kind} tables" in lib.problems[P + "einvp_2"]


def test_tables_of_one_cell_on_two_grids_fail(tmp_path):
    text = write_madeup(tmp_path / "m.lib").read_text()
    first = f'index_2 ("{", ".join(f"{x:.10g}" for x in GRID13_LOADS)}")'
    i = text.index("cell_fall (", text.index(P + "xor2_1"))
    j = text.index(first, i)
    bad = text[:j] + first.replace("0.0005,", "0.00051,") + text[j + len(first):]
    p = planted.write(tmp_path / "bad.lib", bad, "one table of xor2_1 on another load axis")
    lib = G.read_library(p, "hot150", "plain")
    assert list(lib.problems) == [P + "xor2_1"] and "axes differ" in lib.problems[P + "xor2_1"]


def test_listed_cell_missing_fails_unless_misses_names_it_for_extracted(tmp_path):
    lib = madeup_lib(tmp_path)
    need = [P + "nand3_1", P + "a21oi_2"]
    misses = tmp_path / "MISSES.md"
    misses.write_text("| what | value | limit | reason |\n|---|---|---|---|\n"
                      "| C-hd-a21oi_2-hot150 extracted | 12 % | 10 % | G1 missed |\n")
    bad, left = G.missing_cells(lib, need, misses)
    assert len(bad) == 1 and "a21oi_2 is missing" in bad[0] and not left
    lib.kind = "extracted"
    bad, left = G.missing_cells(lib, need, misses)
    assert not bad and [n for n, _ in left] == [P + "a21oi_2"]
    misses.write_text("| what | value | limit | reason |\n|---|---|---|---|\n")
    bad, left = G.missing_cells(lib, need, misses)
    assert len(bad) == 1 and "no MISSES.md row" in bad[0]


def test_judge_finds_a_cell_or_group_the_runs_do_not_hold(tmp_path):
    lib = madeup_lib(tmp_path)
    plan = G.make_plan(lib)
    vals = {}
    for j in plan.jobs:
        for e, (_, dk, tk) in j.edges.items():
            for k in range(G.POINTS_PER_CELL):
                for kd in (dk, tk) if tk else (dk,):
                    vals[(j.cell, j.group, j.state_label, kd, k)] = 1e-10
    sim = G.SimResult(plan, [Path("x.sp")], vals, {}, {}, 0, 0)
    sta = {(c.name, g.index, kd, k): 1e-10 for c in lib.cells.values() for g in c.groups
           for kd in G.KINDS for k in range(G.POINTS_PER_CELL)}
    assert G.judge(lib, sta, sim).ok
    short = G.SimResult(G.Plan("plain", 150.0, lib.path, plan.cells[:2], plan.jobs), [Path("x.sp")], vals, {}, {}, 0, 0)
    v = G.judge(lib, sta, short)
    assert not v.ok and any("einvp_2 is not in the runs" in p for p in v.problems)
    sta2 = dict(sta)
    del sta2[(P + "xor2_1", 1, "cell_fall", 3)]
    v = G.judge(lib, sta2, sim)
    assert not v.ok and len(v.problems) == 1 and "no sta value" in v.problems[0]


# --------------------------------------------------------------------------------------------
# OpenSTA: its values of a made-up library, and its output removed or garbled


def test_sta_reads_every_group_and_table_kind_of_a_madeup_library_exactly(madeup_sta):
    lib, res, _ = madeup_sta
    names = list(lib.cells)
    n = 0
    for c in lib.cells.values():
        ci = names.index(c.name)
        for g in c.groups:
            for ki, kind in enumerate(G.KINDS):
                if kind not in g.kinds:
                    assert not any(key[:3] == (c.name, g.index, kind) for key in res.values)
                    continue
                for k, (s, cl) in enumerate(c.points):
                    got = res.values[(c.name, g.index, kind, k)]
                    assert abs(got * 1e9 - _bilinear(ci, g.index, ki, s, cl)) < 2e-6, (c.name, g.key, kind, k)
                    n += 1
    assert n == len(res.values) == ((3 + 4 + 3) * 4 - 2) * G.POINTS_PER_CELL
    # OpenSTA 3.1 warns of the disable group's missing transition tables, at its line, and of
    # nothing else (run_sta let those two lines pass)
    line = next(g for g in lib.cells[P + "einvp_2"].groups if g.ttype == "three_state_disable").where
    assert [w.split(":", 1)[1] for w in res.warnings] == [
        f" {lib.path} line {line.rsplit(':', 1)[1]}, missing {e}_transition." for e in ("rise", "fall")]


def test_sta_run_of_a_missing_library_fails(tmp_path, madeup_sta):
    lib, _, _ = madeup_sta
    gone = G.Library(tmp_path / "nothere.lib", "hot150", "plain", 150.0, lib.name, lib.cells)
    with pytest.raises(CheckError):
        G.run_sta(gone, tmp_path / "sta")


def _first_line_with(text, start, new):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(start))
    lines[k] = new(lines[k]) if callable(new) else new
    return "\n".join(lines) + "\n"


def _drop_arc(text, arc):
    """The output with the block of the first arc line `arc` removed (up to its separator)."""
    i = text.index(arc + "\n")
    j = text.index("....", i)
    j = text.index("\n", j) + 1
    return text[:i] + text[j:]


DCALC_GARBLES = {
    "delay garbled": (lambda t: t.replace("Delay = ", "Delay = x", 1), "not understood"),
    "slew label garbled": (lambda t: t.replace("Slew = ", "Slow = ", 1), "not understood"),
    "cut short": (lambda t: t[: len(t) // 2], ""),
    "removed": (lambda t: "", "SIMCHECK-END"),
    "a warning line": (lambda t: t.replace("Arc type: combinational", "Arc type: combinational\n"
                                           "Warning: something sta might say", 1), "not understood"),
    "an unknown line": (lambda t: t.replace("PVT scale factor", "Some new line\nPVT scale factor", 1),
                        "not understood"),
    "no end line": (lambda t: t.replace("SIMCHECK-END", ""), "SIMCHECK-END"),
    "a line after the end": (lambda t: t + "Cell: sky130_fd_sc_hd__nand3_1\n", "after SIMCHECK-END"),
    "looked up at another slew": (lambda t: _first_line_with(t, "------- input_net_transition",
                                                             "------- input_net_transition = 0.0290000"),
                                  "not the point's"),
    "looked up at another load": (lambda t: _first_line_with(t, "|       total_output_net_capacitance",
                                                             "|       total_output_net_capacitance = 0.0011000"),
                                  "not the point's"),
    "another temperature": (lambda t: t.replace("T = 150.0000000", "T = 100.0000000", 1), "T = 150"),
    "another library": (lambda t: t.replace("Library: savt_hd__tt_150C_1v80", "Library: other", 1), "library other"),
    "another cell": (lambda t: t.replace("Cell: sky130_fd_sc_hd__nand3_1", "Cell: sky130_fd_sc_hd__nand2_1", 1),
                     "nand2_1"),
    "a sense the cell lacks": (lambda t: t.replace("Arc sense: negative_unate", "Arc sense: positive_unate", 1),
                               "no such group"),
    "an arc not inverting": (lambda t: t.replace("A ^ -> Y v", "A ^ -> Y ^", 1), "does not go as"),
    "an enable edge swapped": (lambda t: t.replace("TE ^ -> Z Z1", "TE v -> Z Z1", 1), "does not go as"),
    "a disable arc as an enable": (lambda t: t.replace("Arc type: tristate disable", "Arc type: tristate enable", 1),
                                   "no such group"),
    "a disable arc removed": (lambda t: _drop_arc(t, "TE v -> Z 1Z"), "reported no cell_fall of .*three_state_disable"),
    "an enable arc removed": (lambda t: _drop_arc(t, "TE ^ -> Z Z1"), "reported no cell_rise of .*three_state_enable"),
    "a positive arc removed": (lambda t: _drop_arc(t, "A v -> X v"), "reported no cell_fall of .*xor2_1 A->X combinational positive"),
    "PVT scale not 1": (lambda t: t.replace("PVT scale factor = 1.0000000", "PVT scale factor = 1.1000000", 1),
                        "PVT scale"),
    "a lookup line removed": (lambda t: _first_line_with(t, "|       total_output_net_capacitance", ""),
                              "no lookup"),
    "delay not the table value": (lambda t: _first_line_with(t, "Delay = ", "Delay = 0.9999999"), "table value"),
    "a point printed twice": (lambda t: t.replace("SIMCHECK-POINT sky130_fd_sc_hd__nand3_1 1 ",
                                                  "SIMCHECK-POINT sky130_fd_sc_hd__nand3_1 0 ", 1), "printed where"),
    "a point echoed at another slew": (lambda t: re.sub(r"SIMCHECK-POINT (\S+) 1 (\S+) ",
                                                        r"SIMCHECK-POINT \1 1 0.999 ", t, count=1), "asked for"),
    "an arc printed twice": (lambda t: t.replace("B ^ -> Y v", "A ^ -> Y v", 1), "is not B -> Y|twice"),
}


def test_sta_output_of_madeup_library_reads(madeup_sta):
    lib, res, text = madeup_sta
    got = G.parse_dcalc(text, lib.cells.values(), temp=150, library=lib.name)
    assert got == res.values


@pytest.mark.parametrize("how", sorted(DCALC_GARBLES))
def test_garbled_sta_output_fails(madeup_sta, how):
    """Every line the parser does not know, every line that says something other than the
    lookup asked for, and every table kind missing, fails."""
    lib, _, text = madeup_sta
    change, match = DCALC_GARBLES[how]
    bad = change(text)
    assert bad != text
    with pytest.raises(CheckError, match=match):
        G.parse_dcalc(bad, lib.cells.values(), temp=150, library=lib.name)


# --------------------------------------------------------------------------------------------
# ngspice: its output removed or garbled, a failed run, another temperature


def _plan(tmp_path):
    return G.make_plan(madeup_lib(tmp_path))


def made_up_output(plan, trans, skew=None):
    """ngspice output as the deck prints it, with made-up values: each transient's block, its
    count and every measurement. skew(job, q, value) may change a value."""
    out = ["Circuit: made-up"]
    cidx = {c.name: i for i, c in enumerate(plan.cells)}
    for (k, edge), bound, measured in trans:
        out.append(f"G2-TRAN {k} {edge}")
        for j, job in enumerate(plan.jobs):
            ci = cidx[job.cell]
            out.append(f"G2-LOAD {ci}_{j} {plan.cells[ci].points[k][1] * 1e-12:e}")
        out.append("Doing analysis at TEMP = 150.000000 and TNOM = 27.000000")
        out.append(f"G2-COUNT {bound // 3}")
        for ci, c in enumerate(plan.cells):
            out.append(f"g2slew_r{ci}           =  {c.points[k][0] * 1e-9:e} targ=  1e-10 trig=  2e-10")
        for j, m in measured:
            job = plan.jobs[j]
            up = job.edges[edge][0] == "rise"
            if job.role == "disable":
                vals = {"start": 5e-5, "delay": (20 + j + k) * 1e-12, "end": 3e-12}
            else:
                start, end = (0.0, 1.8) if up else (1.8, 0.0)
                vals = {"start": start, "delay": (20 + j + k) * 1e-12, "trans": (30 + j) * 1e-12, "end": end}
            for q, x in vals.items():
                if skew:
                    x = skew(job, q, x)
                out.append(f"{m}_{q:10s} =  {x:e}" + (" targ=  1e-10 trig=  2e-10" if q in ("delay", "trans") else ""))
        out.append(f"G2-TRAN-END {k} {edge}")
    out.append("SIMCHECK-END")
    return "\n".join(out) + "\n"


def test_sim_output_is_read_per_transient(tmp_path):
    plan = _plan(tmp_path)
    _, trans = G.make_deck(plan)
    values, levels, counts = G.parse_sim(made_up_output(plan, trans), plan, trans)
    # every job, table kind and point once
    assert len(values) == sum(len(j.edges) * (1 if j.role == "disable" else 2) for j in plan.jobs) * G.POINTS_PER_CELL
    assert len(counts) == 2 * G.POINTS_PER_CELL


def _garble_first(text, start):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(start))
    lines[k] = lines[k].replace("=  ", "=  x", 1)
    return "\n".join(lines) + "\n"


def test_garbled_or_removed_sim_output_fails(tmp_path):
    plan = _plan(tmp_path)
    _, trans = G.make_deck(plan)
    good = made_up_output(plan, trans)
    first_m = trans[0][2][0][1]
    bads = {
        "removed": "",
        "no end line": good.replace("G2-TRAN-END 1 rise\n", ""),
        "a transient missing": good.replace("G2-TRAN 2 fall\n", "G2-TRANX 2 fall\n"),
        "printed twice": good.replace("G2-TRAN 1 rise", "G2-TRAN 0 rise").replace("G2-TRAN-END 1 rise", "G2-TRAN-END 0 rise"),
        "no count": good.replace("G2-COUNT", "G2-CONT", 1),
        "a measurement missing": good.replace(f"{first_m}_delay", f"{first_m}_dlay", 1),
        "a garbled value": _garble_first(good, f"{first_m}_trans"),
        "cut short": good[: len(good) // 2],
        "a load as it ran not the point's": re.sub(r"G2-LOAD (1_\d+) \S+", r"G2-LOAD \1 9.9e-15", good, count=1),
        "a load line missing": re.sub(r"G2-LOAD 1_\d+ \S+\n", "", good, count=1),
        "a ramp not the point's slew": re.sub(r"g2slew_r2(\s+)=  \S+", r"g2slew_r2\1=  3.0e-11", good, count=1),
    }
    for what, text in bads.items():
        with pytest.raises(CheckError):
            G.parse_sim(text, plan, trans)
            pytest.fail(f"read despite {what}")


@pytest.mark.parametrize("role,q,value,match", [
    ("comb", "start", 0.05, "when the edge starts"),
    ("comb", "end", 1.0, "did not settle"),
    ("enable", "end", 0.9, "did not settle"),
    ("disable", "start", 0.9e-6, "less than 1e-06 A"),
    ("disable", "end", 0.5e-5, "not released"),
    ("comb", "trans", -1e-12, "not positive"),
])
def test_sim_output_of_an_output_that_did_not_settle_fails(tmp_path, role, q, value, match):
    plan = _plan(tmp_path)
    _, trans = G.make_deck(plan)
    done = []

    def skew(job, qq, x):
        if job.role == role and qq == q and not done:
            done.append(1)
            return value
        return x
    with pytest.raises(CheckError, match=match):
        G.parse_sim(made_up_output(plan, trans, skew), plan, trans)


def test_sim_output_past_its_count_bound_fails(tmp_path):
    plan = _plan(tmp_path)
    _, trans = G.make_deck(plan)
    good = made_up_output(plan, trans)
    bound = trans[3][1]
    bad = good.replace(f"G2-COUNT {bound // 3}", f"G2-COUNT {bound}", 4)
    with pytest.raises(CheckError, match="at its bound"):
        G.parse_sim(bad, plan, trans)
    G.parse_sim(good.replace(f"G2-COUNT {bound // 3}", f"G2-COUNT {bound - 1}", 4), plan, trans)


@pytest.fixture(scope="module")
def small_run(tmp_path_factory):
    """One real ngspice session of nand3_1 alone (the plain netlist, 150 C), its five points."""
    d = tmp_path_factory.mktemp("g2sim")
    spec = {P + "nand3_1": MADEUP_CELLS[P + "nand3_1"]}
    lib = G.read_library(write_madeup(d / "n.lib", cells=spec), "hot150", "plain")
    plan = G.make_plan(lib)
    return d, plan, G.run_sim(plan, d, "control")


def test_a_clean_run_reads_and_its_temperature_is_checked(small_run):
    d, plan, res = small_run
    assert len(res.values) == 3 * 4 * G.POINTS_PER_CELL
    assert all(c <= b for c, b in res.counts.values())
    out, err = (d / "control.out").read_text(), (d / "control.err").read_text()
    assert not ngspice_problems(0, out, err, 150)
    assert any("TEMP = 150" in p for p in ngspice_problems(0, out, err, 100))


def test_a_failed_ngspice_run_fails(small_run, tmp_path):
    """The deck with its cell named as one the netlist lacks: ngspice's error is a failed
    check (the same deck unchanged ran clean above)."""
    d, plan, _ = small_run
    deck = (d / "control.sp").read_text()
    assert deck.count(f" {P}nand3_1\n") == 3
    bad = deck.replace(f" {P}nand3_1\n", f" {P}nokit_nand3_1\n", 1)
    path = planted.write(tmp_path / "broken.sp", bad, "instance names sky130_fd_sc_hd__nokit_nand3_1")
    p = G.run_process([tool("ngspice"), "-b", path.name], tmp_path, "broken", timeout=120)
    assert ngspice_problems(p.returncode, p.stdout, p.stderr, 150)


def test_a_transient_stopped_at_its_count_bound_fails(small_run, tmp_path):
    """The clean deck with one transient's bound cut to 100 time points: ngspice stops it there
    and the run fails."""
    d, plan, _ = small_run
    deck = (d / "control.sp").read_text()
    bad = re.sub(r"stop after \d+", "stop after 100", deck, count=1)
    path = planted.write(tmp_path / "bound.sp", bad, "the first transient's count bound cut to 100")
    p = G.run_process([tool("ngspice"), "-b", path.name], tmp_path, "bound", timeout=120)
    assert any("interrupted" in x or "stop" in x for x in ngspice_problems(p.returncode, p.stdout, p.stderr, 150))
    _, trans = G.make_deck(plan)
    trans = [(t[0], 100 if i == 0 else t[1], t[2]) for i, t in enumerate(trans)]
    with pytest.raises(CheckError):
        G.parse_sim(p.stdout, plan, trans)


def test_a_session_past_its_time_out_is_stopped(tmp_path):
    with pytest.raises(CheckError, match="time-out"):
        G.run_process(["sleep", "5"], tmp_path, "sleep", timeout=0.5)


# --------------------------------------------------------------------------------------------
# Netlists: ports connected by name, sessions by load scale


def test_ports_are_connected_by_name(tmp_path, monkeypatch):
    net = tmp_path / f"{P}nand3_1.spice"
    net.write_text(f"* made-up\n.subckt {P}nand3_1 Y VPWR C\n+ B VNB A VGND VPB\n"
                   "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    monkeypatch.setattr(netlists, "LAYOUT", tmp_path)
    lib = madeup_lib(tmp_path)
    cell = lib.cells[P + "nand3_1"]
    job = G.group_jobs(cell, cell.groups[1])[0]          # B driven, A and C high
    nodes = G.instance_nodes(cell, job, 0, "0_1", "extracted").split()
    assert dict(zip(["Y", "VPWR", "C", "B", "VNB", "A", "VGND", "VPB"], nodes)) == {
        "A": "vpwr", "B": "r0", "C": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Y": "o0_1"}
    net.write_text(f".subckt {P}nand3_1 A B C VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(CheckError, match="are not the pins"):
        G.instance_nodes(cell, job, 0, "0_1", "extracted")
    net.unlink()
    with pytest.raises(CheckError, match="missing"):
        G.instance_nodes(cell, job, 0, "0_1", "extracted")


def test_cells_of_another_load_scale_run_in_a_session_of_their_own(tmp_path):
    cells = dict(MADEUP_CELLS)
    cells[P + "clkbuf_8"] = dict(inputs=("A",), out="X", function="(A)", groups=[("A", "combinational", "positive_unate")])
    p = write_madeup(tmp_path / "m.lib", cells=cells)
    text = p.read_text()
    i = text.index(f'cell ("{P}clkbuf_8")')
    scaled = re.sub(r'index_2 \("([^"]*)"\)',
                    lambda m: 'index_2 ("' + ", ".join(f"{float(x) * 7.5:.10g}" for x in m.group(1).split(",")) + '")',
                    text[i:])
    p.write_text(text[:i] + scaled)
    lib = G.read_library(p, "hot150", "plain")
    parts = G.split_plan(G.make_plan(lib))
    assert [[c.short for c in sp.cells] for sp in parts] == [["nand3_1", "xor2_1", "einvp_2"], ["clkbuf_8"]]
    assert sum(len(sp.jobs) for sp in parts) == len(G.make_plan(lib).jobs)


# --------------------------------------------------------------------------------------------
# Corner of a library


def _header(name="savt_hd__tt_150C_1v80", oc="tt_150C_1v80", temp=150, volt=1.8, nom_t=150,
            nom_v=1.8, default="tt_150C_1v80", extra=""):
    return (f'library ("{name}") {{\n  nom_temperature : {nom_t};\n  nom_voltage : {nom_v};\n'
            f'  operating_conditions ("{oc}") {{\n    process : 1.0;\n    temperature : {temp};\n'
            f'    voltage : {volt};\n  }}\n{extra}  default_operating_conditions : "{default}";\n}}\n')


def test_library_corner_catches_a_library_of_another_temperature(tmp_path):
    def check(text, corner="hot150"):
        p = tmp_path / "h.lib"
        p.write_text(text)
        return library_corner(parse_liberty(p), corner)

    assert check(_header()) == 150.0
    assert check(_header("savt_hd__tt_100C_1v80", "tt_100C_1v80", 100, 1.8, 100, 1.8, "tt_100C_1v80"), "tt100") == 100.0
    bads = {
        "operating_conditions temperature": _header(temp=100),
        "operating_conditions voltage": _header(volt=1.6),
        "operating_conditions name": _header(oc="tt_100C_1v80", default="tt_100C_1v80"),
        "nom_temperature": _header(nom_t=100),
        "nom_voltage": _header(nom_v=1.6),
        "default": _header(default="tt_100C_1v80"),
        "library name": _header(name="savt_hd__tt_100C_1v80"),
        "two groups": _header(extra='  operating_conditions ("x") {\n    temperature : 150;\n  }\n'),
        "no temperature": _header().replace("    temperature : 150;\n", ""),
        "garbled temperature": _header().replace("temperature : 150;", "temperature : 1x50;"),
    }
    for what, text in bads.items():
        with pytest.raises(CheckError, match="h.lib"):
            check(text)
            pytest.fail(f"accepted despite {what}")
    with pytest.raises(CheckError, match="tt100"):
        check(_header(), "tt100")
    with pytest.raises(CheckError, match="nokit"):
        check(_header(), "nokit")


@pytest.mark.parametrize("path,corner,kind", LIBS, ids=LIB_IDS)
def test_written_library_read_as_the_other_corner_fails(path, corner, kind):
    """Each written library named for the other corner: its operating_conditions give it away,
    and the message names the library."""
    other = _other(CORNERS, corner)
    with pytest.raises(CheckError, match=path.name):
        G.read_library(path, other, kind)


def test_runs_around_failing_values_share_sessions_where_they_can(tmp_path):
    lib = madeup_lib(tmp_path)
    v = G.Verdict()
    xor = lib.cells[P + "xor2_1"]
    for gidx, k, ratio in ((0, 0, 3.0), (2, 0, 2.5), (1, 4, 2.0), (0, 1, 0.5)):
        it = dict(cell=xor.name, gidx=gidx, k=k, point=xor.points[k], ratio=ratio, kind="cell_rise")
        v.items.append(it)
    plans, where = G.explain_plans(lib, v.items, "plain")
    assert len(plans) == 2                      # point 0 (two groups) and point 4
    assert [len(c.groups) for c in plans[0].cells] == [2] and [len(c.groups) for c in plans[1].cells] == [1]
    assert all(len(c.points) == 4 for p in plans for c in p.cells)
    for c in plans[0].cells + plans[1].cells:
        for s, cl in c.points:
            assert axis_index(c.slews, s * 1e-9) is not None and axis_index(c.loads, cl * 1e-12) is not None
    assert [(n, gi) for _, n, gi in where] == [(0, 0), (0, 1), (1, 0)]
    assert G.explain_plans(lib, [dict(v.items[3])], "plain") == ([], [])


def test_step_halved_moves_no_value(small_run, tmp_path, monkeypatch):
    """The check's own step is fine enough: nand3_1's session (small_run) again with every
    transient's maximum step halved moves no value by more than g2.deck.STEP_CHECK."""
    _, plan, base = small_run
    monkeypatch.setattr(g2_deck, "STEP_PER_EDGE", 2 * g2_deck.STEP_PER_EDGE)
    monkeypatch.setattr(g2_deck, "STEP_FLOOR", g2_deck.STEP_FLOOR / 2)
    monkeypatch.setattr(g2_deck, "STEP_RELEASE", g2_deck.STEP_RELEASE / 2)
    fine = G.run_sim(plan, tmp_path, "half_step")
    assert set(fine.values) == set(base.values)
    rel, ab = G.STEP_CHECK
    worst = stats.worst(list(base.values), key=lambda k: abs(fine.values[k] - base.values[k])
                    / max(rel * abs(fine.values[k]), ab))
    d = fine.values[worst] - base.values[worst]
    assert abs(d) <= max(rel * abs(fine.values[worst]), ab), (
        f"{worst}: {base.values[worst] * 1e12:.4f} ps at the check's step, {fine.values[worst] * 1e12:.4f} ps at half")
