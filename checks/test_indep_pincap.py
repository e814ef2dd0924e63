"""Independent pin capacitance (the specification, section 4.4) of every input pin of every cell
of every written library, and of every output the kit gives a capacitance (einvp_2's Z; its
presence rules, states, figure and planted cases: checks/test_indep_pincap_output.py).

Libraries: conftest's all_libraries() (the merged work/lib/hd_<corner>_<kind>.lib and every
per-cell work/lib/<corner>/<kind>/<cell>.lib). Every cell a library holds is judged; a cell the
cell list names (conftest.listed_cells(); for a per-cell library its own cell) missing from it
fails, except in an extracted library a cell that MISSES.md names on a row whose first cell
names the hd cell, the corner and 'extracted' (shared/misses.py, misses_row).

The checks' own figure (checks/judge_pincap.py, checks/decks/pincap.sp), on the netlist the
library was made from (plain: the kit's hd SPICE netlist; extracted: Magic's
work/layout/<cell>.spice with parasitic C, ports connected by name) at the temperature of the
library's operating_conditions, checked against its corner name (hot150 = 150 C, tt100 =
100 C; tt, 1.80 V): for each input pin, in every state of the other inputs in which the pin has
an arc (worked out by the checks' own code from the written function and three_state: the
output, 0, 1 or Z, differs between the pin low and high; einvp_2 TE at A=0 and A=1 with the
output pulled by 20 kOhm to the rail opposite the enabled level, as savt measures it), the
small-signal input capacitance of an AC analysis at 1 Hz at each input voltage from 0 to 1.8 V
in 2 mV steps, integrated over the input voltage and divided by the supply: the charge one full
swing moves between the two steady states, over the supply. One ngspice process per cell,
netlist kind and temperature (all the cell's pins and states as copies in it), at most two at
once. 150 C lies outside the models' -40 to 125 C range: the 150 C figures extrapolate them.

Judged: the written rise_capacitance and fall_capacitance of each pin each equal the GREATEST of
the pin's state figures within 0.5 %, and capacitance (their mean) the same. A measured output
(the kit's tt_100C_1v80 writes a capacitance on it) is judged on its settled edges, in every
state in which the written three_state releases it (checks/judge_pincap.py's docstring); an
output the kit writes none on must carry none.

Tolerances (judge_pincap.REL) and why: 0.5 % each.
- Each edge, once the cell has settled, moves the charge between the two steady states that
  this check integrates. The same process runs the same copies through a rising and a falling
  edge (the cell's fastest slew index and smallest load, each edge held 1048576 ns, the charge
  counted by ngspice on its own time points) and measures how each edge's charge approaches the
  AC figure with the time after the edge (test_tolerances_leave_room_for_the_edges, work/
  reports/pin-capacitance.txt). Some edges take long to settle (floating internal nodes of a
  stack recharge through sub-threshold current), and some first move away from the figure
  before they come back. In run work/checks/pincap-20261217-154446-25401 (the seven cells, the
  four pairings): xor2_1 B at A=1 rising, extracted netlist, 100 C, stood +0.80 % off at 2 ns,
  +1.27 % at 4 us, +0.46 % at 131 us, +0.07 % at 262 us and +0.002 % from 524 us on (at 150 C it
  settles from 16 us); xor2_1 B at A=0 falling, plain, 150 C: +2.3 % at 2 ns; einvp_2 TE at A=0
  falling, plain, 150 C: -1.9 % at 2 ns, -0.81 % at 64 ns. Settled, every edge of every copy lies
  within 0.005 % of the AC figure. The test requires every edge of every copy to stay, from
  some window on, within a third of the bound up to the longest window, and some edge at the
  shortest window (2 ns) outside the bound (the bound sees an edge measured without settling).
  The report gives, per pairing, the latest window from which an edge stays settled: the hold a
  transient measurement needs.
- capacitance is the mean of the other two: within 0.5 % whenever they are, and no tighter
  bound has a reason of its own.
- A rise/fall swap: once settled, both edges move the same charge, so savt's rise and fall
  agree to its settle fraction (in the libraries of that run within 0.005 % of the greatest on
  all 72 pins of the four merged libraries). Judged against the one steady-state figure with
  equal bounds, a swap on a library that passes changes no verdict: it is not observable, and
  the case "a swap on any pin fails the check" fails. It stays in as a listed miss (MISSES.md,
  "Pin capacitance rise/fall swap"): test_pincap_swap_on_the_written_libraries swaps each pin
  of every cell of every merged library, requires the row wherever a swap passes, and requires
  a swap to fail wherever the gap exceeds the sum of the bounds; test_pincap_swap_caught_where_
  observable plants one where rise and fall differ by more than the bound and shows it caught.

A library judged against the other netlist kind, or at the other corner's temperature, must
fail (test_pincap_wrong_netlist_kind_is_caught, test_pincap_wrong_temperature_is_caught; they
pair each merged library with the other runs of this session, on the cells both libraries
hold). Writes work/reports/pin-capacitance.txt (`make reports` copies it into reports/).
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shared import libraries, netlists  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.liberty_tables import lib_units  # noqa: E402
from shared.misses import listed_miss  # noqa: E402
from shared.tools import CheckError, REPORTS, session_folder  # noqa: E402
import judge_pincap as P  # noqa: E402
import planted  # noqa: E402
from conftest import CORNERS, KINDS, LIB, REPO, all_libraries, lib_id, listed_cells  # noqa: E402

REPORT = REPORTS / "pin-capacitance.txt"
MISSES = REPO / "MISSES.md"
TEMPS = {c: libraries.CORNERS[c][1] for c in CORNERS}
MERGED = [(c, k) for c in CORNERS for k in KINDS]
MERGED_IDS = [f"{c}-{k}" for c, k in MERGED]
COMBOS = [(k, TEMPS[c]) for c in CORNERS for k in KINDS]
COMBO_IDS = [f"{k}-{t:g}C" for k, t in COMBOS]
SWAP_MISS = "Pin capacitance rise/fall swap"


def folder():
    return session_folder("pincap")


FIG = P.Figures(folder)
_VERDICTS = {}


def merged_path(corner, kind):
    return LIB / f"hd_{corner}_{kind}.lib"


def where_of(path):
    """(corner, kind, required cells, per-cell name or None) from a library's path."""
    rel = Path(path).relative_to(LIB)
    if len(rel.parts) == 1:
        parts = rel.stem.split("_")
        if len(parts) != 3 or parts[0] != "hd" or parts[1] not in CORNERS or parts[2] not in KINDS:
            raise CheckError(f"{path}: not a merged library name hd_<corner>_<kind>.lib")
        return parts[1], parts[2], listed_cells(), None
    if len(rel.parts) != 3 or rel.parts[0] not in CORNERS or rel.parts[1] not in KINDS:
        raise CheckError(f"{path}: not work/lib/<corner>/<kind>/<cell>.lib")
    return rel.parts[0], rel.parts[1], [rel.stem], rel.stem


def _prefetch():
    """Every cell of the four merged libraries on its own netlist and temperature, and on the
    other pairings, in one pass (two ngspice at once)."""
    jobs = []
    for corner, kind in MERGED:
        try:
            _, cells, _ = P.read_library(merged_path(corner, kind), corner)
        except CheckError:
            continue
        for w in cells.values():
            if isinstance(w, CheckError):
                continue
            for k, t in COMBOS:
                jobs.append((k, t, w))
    FIG.prefetch(jobs)


def verdict(path, against=None, cells=None):
    """LibVerdict of a written library (cached); against: (kind, temp) of another pairing;
    cells: judge only these (the wrong pairings)."""
    key = (str(path), against, None if cells is None else tuple(cells))
    if key not in _VERDICTS:
        if not FIG.cache:
            _prefetch()
        corner, kind, required, percell = where_of(path)
        if against is not None:
            required = []
        v = P.judge_library(path, corner, kind, required, FIG, MISSES, percell, against)
        if cells is not None:
            v.cells = [c for c in v.cells if c.cell in cells]
        _VERDICTS[key] = v
    return _VERDICTS[key]


def _rel(p):
    return P._rel(p)


# ----------------------------------------------------------------------------- the libraries


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_pin_capacitance_against_own_measurement(lib):
    v = verdict(lib)
    lines = P.report_lines(v)
    print("\n".join(lines))
    assert v.ok, f"pin capacitance of {_rel(lib)} fails:\n" + "\n".join(v.failures()) + "\n\n" + "\n".join(lines)


def _other(seq, x):
    return next(y for y in seq if y != x)


def _held(path):
    try:
        _, cells, _ = P.read_library(path, where_of(path)[0])
    except CheckError:
        return set()
    return {n for n, w in cells.items() if not isinstance(w, CheckError)}


def wrong_pairing(corner, kind, against):
    """The merged library against another pairing, on the cells it and that pairing's library
    both hold: (verdict, [(cell, pin) whose rise_capacitance passes])."""
    path = merged_path(corner, kind)
    k, t = against
    other = merged_path(next(c for c in CORNERS if TEMPS[c] == t), k)
    both = _held(path) & _held(other)
    if not both:
        pytest.fail(f"{path.name} and {other.name} hold no cell in common (or cannot be read)", pytrace=False)
    v = verdict(path, against, sorted(both))
    if v.problems or any(c.own is None for c in v.cells):          # no own figure: cannot run
        pytest.fail(f"{path.name} against the {k} netlist at {t:g} C cannot run:\n"
                    + "\n".join(v.failures()), pytrace=False)
    passed = [(c.cell, r.pin) for c in v.cells for r in c.rows if r.key == "rise_capacitance" and r.ok]
    return v, passed


@pytest.mark.parametrize("corner,kind", MERGED, ids=MERGED_IDS)
def test_pincap_wrong_netlist_kind_is_caught(corner, kind):
    """The library against the other netlist kind at its own temperature fails on the
    rise_capacitance of every pin of every cell both libraries hold. In run
    work/checks/pincap-20261217-154446-25401 (savt runs hot-hot150-plain-20261217T150805Z-7802,
    hot-hot150-extracted-20261217T152844Z-20417, hot-tt100-plain-20261217T151521Z-14553,
    hot-tt100-extracted-20261217T152136Z-16852): 12.5-30.3 % off, 25 to 60 times the bound."""
    v, passed = wrong_pairing(corner, kind, (_other(KINDS, kind), TEMPS[corner]))
    lines = P.report_lines(v)
    print("\n".join(lines))
    assert not passed, f"passes on {passed}:\n" + "\n".join(lines)


@pytest.mark.parametrize("corner,kind", MERGED, ids=MERGED_IDS)
def test_pincap_wrong_temperature_is_caught(corner, kind):
    """The library against its own netlist kind at the other corner's temperature fails on the
    rise_capacitance of every pin of every cell both libraries hold. In run
    work/checks/pincap-20261217-154446-25401: 0.68-2.33 % off; the least, einvp_2 TE (0.68 % on
    the extracted netlist, 1.0 % on the plain one), 1.4 times the 0.5 % bound: the thinnest
    margin of any pin."""
    v, passed = wrong_pairing(corner, kind, (kind, TEMPS[_other(CORNERS, corner)]))
    lines = P.report_lines(v)
    print("\n".join(lines))
    assert not passed, f"passes on {passed}:\n" + "\n".join(lines)


def own_of(kind, temp):
    """[Own] of every cell the merged library of this pairing holds."""
    corner = next(c for c in CORNERS if TEMPS[c] == temp)
    v = verdict(merged_path(corner, kind))
    bad = v.problems + [f"{c.cell}: {p}" for c in v.cells for p in c.problems if c.own is None]
    if bad or not v.cells:
        pytest.fail(f"own figures of the {kind} netlist at {temp:g} C cannot be had:\n"
                    + "\n".join(bad or ["no cell"]), pytrace=False)
    return [c.own for c in v.cells]


def approach_lines(o):
    lines = [f"{o.cell}, {o.kind} netlist, {o.temp:g} C, run {_rel(o.run)} (slew {o.slew_ns:g} ns, "
             f"load {o.load_pf:g} pF; charge from each edge's start to the given time after its "
             f"ramp against the AC figure, rising / falling):"]
    for i, cp in enumerate(o.copies):
        lines.append(f"  {cp.pin} {cp.state_name()} (AC {o.ac[i] * 1e15:.5f} fF): " + ", ".join(
            f"{w:g} ns {(r / o.ac[i] - 1) * 100:+.3f}/{(f / o.ac[i] - 1) * 100:+.3f} %"
            for w, (r, f) in o.edges[i].items()))
    return lines


def settles(ws, d, lim):
    """The first window from which the deviation d stays within lim at every longer window,
    or None."""
    for k in range(len(ws)):
        if all(abs(x) < lim for x in d[k:]):
            return ws[k]
    return None


def edge_figures(owns):
    """[(cell, pin, state, edge, deviations by window, settle window)] of every copy: an input
    copy's against its AC figure, a released output's against its own settled edge (the figure
    judged; judge_pincap's docstring)."""
    out = []
    for o in owns:
        for i, cp in enumerate(o.copies):
            ws = sorted(o.edges[i])
            for e, (name, key) in enumerate((("rising", "rise_capacitance"), ("falling", "fall_capacitance"))):
                ref = o.edges[i][ws[-1]][e] if cp.output else o.ac[i]
                d = [o.edges[i][w][e] / ref - 1 for w in ws]
                out.append((o.cell, cp.pin, cp.state_name(), name, ws, d, settles(ws, d, P.REL[key] / 3)))
    return out


def edge_problems(owns):
    """The bound's reasons over every copy of every cell: each edge, from some window on, stays
    within a third of the bound up to the longest window; some edge at the shortest window lies
    outside the bound. Returns (problems, the worst shortest-window deviation, the latest
    settling edge)."""
    p, short, late = [], [], []
    for cell, pin, state, name, ws, d, at in edge_figures(owns):
        what = f"{cell} {pin} {state} {name}"
        if at is None:
            p.append(f"{what}: {d[-1] * 100:+.3f} % at {ws[-1]:g} ns, not within a third of the "
                     f"{P.REL['rise_capacitance'] * 100:g} % bound")
        else:
            late.append((at, f"{what} from {at:g} ns"))
        short.append((abs(d[0]), f"{what} {d[0] * 100:+.3f} % at {ws[0]:g} ns"))
    worst = max(short) if short else (0.0, "none")
    if worst[0] <= min(P.REL.values()):
        p.append(f"no edge at the shortest window lies outside the bound (worst: {worst[1]})")
    return p, worst, (max(late) if late else (None, "none"))


@pytest.mark.parametrize("kind,temp", COMBOS, ids=COMBO_IDS)
def test_tolerances_leave_room_for_the_edges(kind, temp):
    """The reason for the bounds, measured in this run for every copy (pin, state) of every
    cell of the pairing's library (module text)."""
    owns = own_of(kind, temp)
    lines = [x for o in owns for x in approach_lines(o)]
    print("\n".join(lines))
    p, worst, late = edge_problems(owns)
    print(f"worst at the shortest window: {worst[1]}; the latest to settle: {late[1]}")
    assert not p, "\n".join(p) + "\n\n" + "\n".join(lines)


def swap_gap(w, greatest):
    """|rise - fall| of a written pin over the own greatest."""
    return abs(w["rise_capacitance"] - w["fall_capacitance"]) / greatest


def swapped(caps, pin):
    w = {p: dict(v) for p, v in caps.items()}
    w[pin]["rise_capacitance"], w[pin]["fall_capacitance"] = (w[pin]["fall_capacitance"],
                                                              w[pin]["rise_capacitance"])
    return w


def swap_results(corner, kind):
    """[(cell, pin, gap, caught)] of the merged library: each pin's rise and fall swapped and
    judged again."""
    path = merged_path(corner, kind)
    v = verdict(path)
    _, cells, _ = P.read_library(path, corner)
    out = []
    for c in v.cells:
        if c.own is None or isinstance(cells.get(c.cell), CheckError):
            raise CheckError(f"{path.name} {c.cell}: " + "; ".join(c.problems))
        w = cells[c.cell]
        caps = dict(w.caps)
        own = {p: c.own.figures(p) for p in c.own.pins()}
        if w.output in own and all(k in w.out_caps for k in P.KEYS):
            caps[w.output] = w.out_caps                  # a measured output carrying all three
        own = {p: own[p] for p in caps}
        for pin in caps:
            g = P.greatest(own[pin]["rise_capacitance"] if isinstance(own[pin], P.KeyStates) else own[pin])[1]
            res = P.judge_values(c.cell, swapped(caps, pin), own)
            caught = not all(r.ok for r in res if r.pin == pin)
            out.append((c.cell, pin, swap_gap(caps[pin], g), caught))
    return out


@pytest.mark.parametrize("corner,kind", MERGED, ids=MERGED_IDS)
def test_pincap_swap_on_the_written_libraries(corner, kind):
    """Each pin of each cell of each merged library with its rise and fall swapped must fail
    the check. With one figure and equal bounds a swap shows only where rise or fall lies
    outside the bound; on a settled library rise and fall agree within it (REPORT), so the swap
    is caught on no pin. That failing case stays in as a listed miss: where a swap passes,
    MISSES.md must hold the row SWAP_MISS (it does not fail CI then), and where |rise - fall|
    exceeds the sum of the bounds the swap must be caught regardless; where every swap is
    caught, the row must go."""
    try:
        res = swap_results(corner, kind)
        row = listed_miss(SWAP_MISS)
    except CheckError as e:
        pytest.fail(f"swap check of hd_{corner}_{kind}.lib cannot run: {e}", pytrace=False)
    lines = [f"hd_{corner}_{kind}.lib {cell} {pin}: |rise - fall| {gap * 100:.3f} % of the greatest: swap "
             + ("caught" if caught else "passes (not observable within the bound)")
             for cell, pin, gap, caught in res]
    print("\n".join(lines))
    for cell, pin, gap, caught in res:
        if gap > P.REL["rise_capacitance"] + P.REL["fall_capacitance"]:
            assert caught, "\n".join(lines)
    missed = [f"{cell} {pin}" for cell, pin, _, caught in res if not caught]
    if missed:
        assert row is not None, ("\n".join(lines) + f"\na swap passes on {', '.join(missed)} and "
                                 f"MISSES.md has no row '{SWAP_MISS}'")


def test_pincap_swap_row_goes_once_every_swap_is_caught():
    """The other half of the listed miss: the row stands only while some swap passes. Judged
    over the four merged libraries together (a swap caught on one library alone does not clear
    it)."""
    try:
        row = listed_miss(SWAP_MISS)
        missed = [f"hd_{c}_{k}.lib {cell} {pin}" for c, k in MERGED
                  for cell, pin, _, caught in swap_results(c, k) if not caught]
    except CheckError as e:
        pytest.fail(f"swap check cannot run: {e}", pytrace=False)
    if not missed:
        assert row is None, f"every swap is caught; drop the MISSES.md row: {row}"


def test_pincap_report_written():
    """work/reports/pin-capacitance.txt: every library, cell and pin against its own netlist and
    temperature (with the savt runs and the ngspice run of each cell), the wrong pairings, the
    swap gaps and the edges."""
    lines = ["Independent pin capacitance (the specification, section 4.4): savt's written",
             "values of every input pin of every cell against the greatest over the pin's states of",
             "the checks' own AC figure (checks/judge_pincap.py, checks/decks/pincap.sp) of the",
             "netlist each library was made from, at the library's corner temperature; an output",
             "the kit's tt_100C_1v80 gives a capacitance (einvp_2's Z) against the greatest over the",
             "states that release it of its settled edges (rise, fall; capacitance their mean), its",
             "AC figure beside them, and the kit's value as a reference line (not a gate). Limits:",
             "rise 0.5 %, fall 0.5 %, capacitance 0.5 %. 150 C lies outside the models' -40 to",
             "125 C range: the 150 C figures extrapolate the models. Written by",
             "checks/test_indep_pincap.py.", f"ngspice runs: {_rel(folder())} (one per cell, netlist kind "
             "and temperature)"]
    try:
        for lib in all_libraries():
            lines += [""] + P.report_lines(verdict(lib))
        lines += ["", "Wrong pairings (each must fail on rise_capacitance; see the tests), per cell the "
                  "pins' rise_capacitance off the wrong figure:"]
        for corner, kind in MERGED:
            for against in ((_other(KINDS, kind), TEMPS[corner]), (kind, TEMPS[_other(CORNERS, corner)])):
                v, passed = wrong_pairing(corner, kind, against)
                for c in v.cells:
                    lines.append(f"hd_{corner}_{kind}.lib against the {against[0]} netlist at {against[1]:g} C, "
                                 f"{c.cell}: " + ", ".join(
                                     f"{r.pin} {r.rel * 100:+.2f} % {'pass' if r.ok else 'FAIL'}"
                                     for r in c.rows if r.key == "rise_capacitance"))
        lines += ["", "Rise/fall swap: |rise - fall| / own greatest of each pin (a swap is observable "
                  "only where it exceeds the 0.5 % bound):"]
        for corner, kind in MERGED:
            res = swap_results(corner, kind)
            for cell in dict.fromkeys(r[0] for r in res):
                lines.append(f"hd_{corner}_{kind}.lib {cell}: " + ", ".join(
                    f"{pin} {gap * 100:.3f} % {'caught' if caught else 'passes'}"
                    for c, pin, gap, caught in res if c == cell))
        lines += ["", f"Edges (the checks' own transient; each cell's fastest slew index and smallest "
                  f"load, each edge held {P.HOLD_NS:g} ns):"]
        for kind, temp in COMBOS:
            owns = own_of(kind, temp)
            p, worst, late = edge_problems(owns)
            lines.append(f"{kind} {temp:g} C: {'pass' if not p else 'FAIL'}; worst at the shortest window: "
                         f"{worst[1]}; the latest to settle within a third of the bound: {late[1]}")
            lines += [f"  FAIL {x}" for x in p]
            for o in owns:
                lines += approach_lines(o)
    except CheckError as e:
        pytest.fail(f"pin capacitance report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "pincap-summary.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------- the judge

OWN = {"A": {"B=1": 2.16e-15}, "B": {"A=0": 2.10e-15, "A=1": 2.14e-15},
       "C": {"A=0,B=0": 2.13e-15, "A=0,B=1": 2.05e-15, "A=1,B=0": 2.11e-15}}
GREATEST = {p: max(v.values()) for p, v in OWN.items()}


def _written(**change):
    w = {p: {"rise_capacitance": g, "fall_capacitance": g * 0.998, "capacitance": g * 0.999}
         for p, g in GREATEST.items()}
    for k, v in change.items():
        pin, key = k.split("__")
        w[pin][key] = v
    return w


def _ok(res, pin, key):
    return next(r.ok for r in res if r.pin == pin and r.key == key)


def test_pincap_base_passes():
    assert all(r.ok for r in P.judge_values("c", _written(), OWN))


@pytest.mark.parametrize("key", P.KEYS)
@pytest.mark.parametrize("f,passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_pincap_just_past_each_side_on_one_pin(key, f, passes):
    """One pin (B, two states) just past / just within the bound on each side; every other
    value passes: one pin failing among passing pins."""
    w = _written(**{f"B__{key}": GREATEST["B"] * (1 + f * P.REL[key])})
    res = P.judge_values("c", w, OWN)
    assert _ok(res, "B", key) is passes
    assert all(r.ok for r in res if not (r.pin == "B" and r.key == key))


def test_pincap_bounds_are_equal():
    """The fall bound is held to the rise bound, and the mean's to both."""
    assert P.REL == {"rise_capacitance": 0.005, "fall_capacitance": 0.005, "capacitance": 0.005}


def test_pincap_factor_two_caught():
    for key in P.KEYS:
        for f in (2.0, 0.5):
            w = _written(**{f"C__{key}": GREATEST["C"] * f})
            assert not _ok(P.judge_values("c", w, OWN), "C", key)


@pytest.mark.parametrize("order", ["least first", "greatest first"])
def test_pincap_greatest_not_least_in_both_orders(order):
    """A pin with two unequal states (2.0 and 2.2 fF, 10 % apart), in either order: written at
    the greatest passes, written at the least fails (min and max swapped must fail)."""
    lo, hi = 2.0e-15, 2.2e-15
    states = {"S=0": lo, "S=1": hi} if order == "least first" else {"S=0": hi, "S=1": lo}
    own = {"A": states}
    at = lambda x: {"A": {k: x for k in P.KEYS}}   # noqa: E731
    assert all(r.ok for r in P.judge_values("c", at(hi), own))
    res = P.judge_values("c", at(lo), own)
    assert not any(r.ok for r in res)
    assert {r.state for r in res} == {"S=1" if order == "least first" else "S=0"}
    assert all(r.greatest == hi and r.least == lo and r.nstates == 2 for r in res)


def test_pincap_greatest_of_three_states_in_every_order():
    """The greatest of three unequal states wherever it stands among them."""
    import itertools
    vals = (2.0e-15, 2.1e-15, 2.2e-15)
    for perm in itertools.permutations(vals):
        own = {"B1": {f"s{i}": v for i, v in enumerate(perm)}}
        for x in vals:
            res = P.judge_values("c", {"B1": {k: x for k in P.KEYS}}, own)
            assert all(r.ok for r in res) is (x == 2.2e-15), (perm, x)


@pytest.mark.parametrize("pin", list(OWN))
@pytest.mark.parametrize("gap", [1.001, 2.4, 3.0])
def test_pincap_swap_caught_where_observable(pin, gap):
    """Planted on each pin: rise at the greatest, fall short of it by `gap` times the bound (an
    unsettled fall). Such a library already fails on fall_capacitance; swapped, it fails on
    rise_capacitance: the swap shows."""
    w = _written(**{f"{pin}__fall_capacitance": GREATEST[pin] * (1 - gap * P.REL["fall_capacitance"])})
    assert not _ok(P.judge_values("c", w, OWN), pin, "fall_capacitance")
    res = P.judge_values("c", swapped(w, pin), OWN)
    assert not _ok(res, pin, "rise_capacitance")
    assert _ok(res, pin, "fall_capacitance")


@pytest.mark.parametrize("pin", list(OWN))
@pytest.mark.parametrize("f", [0.999, -0.999, 0.4])
def test_pincap_swap_of_values_within_the_bound_changes_no_verdict(pin, f):
    """Rise and fall each within the bound of the greatest: swapped, each is still within it.
    This is why a swap on a settled library is not observable by this check."""
    w = _written(**{f"{pin}__rise_capacitance": GREATEST[pin] * (1 + f * P.REL["rise_capacitance"]),
                    f"{pin}__fall_capacitance": GREATEST[pin] * (1 - f * P.REL["fall_capacitance"])})
    before = [r.ok for r in P.judge_values("c", w, OWN)]
    after = [r.ok for r in P.judge_values("c", swapped(w, pin), OWN)]
    assert before == after and all(before)


def test_pincap_missing_pin_fails():
    w = _written()
    del w["C"]
    with pytest.raises(CheckError):
        P.judge_values("c", w, OWN)
    own = {p: dict(v) for p, v in OWN.items()}
    del own["B"]
    with pytest.raises(CheckError):
        P.judge_values("c", _written(), own)
    w = _written()
    del w["A"]["capacitance"]
    with pytest.raises(CheckError):
        P.judge_values("c", w, OWN)


# ----------------------------------------------------------------------------- the states


def _cell(inputs, function, three_state=None, output="Y"):
    return P.WrittenCell("sky130_fd_sc_hd__x", "made-up:1", tuple(inputs), output, (function, "made-up:2"),
                         None if three_state is None else (three_state, "made-up:3"))


def _states(w):
    out = {}
    for cp in P.copies(w):
        out.setdefault(cp.pin, []).append((cp.state_name(), cp.low, cp.high, cp.pull))
    return out


def test_states_of_the_seven_functions():
    """The states worked out from the functions the kit writes (the data-flow contract's
    examples): each pin's arcs, with the enable pin's pulls."""
    s = _states(_cell("ABC", "(!A) | (!B) | (!C)"))
    assert s == {"A": [("B=1,C=1", "1", "0", None)], "B": [("A=1,C=1", "1", "0", None)],
                 "C": [("A=1,B=1", "1", "0", None)]}
    s = _states(_cell(["A1", "A2", "B1"], "(!A1&!B1) | (!A2&!B1)"))
    assert [x[0] for x in s["B1"]] == ["A1=0,A2=0", "A1=0,A2=1", "A1=1,A2=0"]
    assert [x[0] for x in s["A1"]] == ["A2=1,B1=0"]
    s = _states(_cell(["A1", "A2", "B1", "B2"], "(!B1&!B2) | (!A1&!A2)"))
    assert all(len(v) == 3 for v in s.values()) and len(s) == 4
    s = _states(_cell("AB", "(A&!B) | (!A&B)", output="X"))
    assert s == {"A": [("B=0", "0", "1", None), ("B=1", "1", "0", None)],
                 "B": [("A=0", "0", "1", None), ("A=1", "1", "0", None)]}
    s = _states(_cell(["A0", "A1", "S"], "(!A0&!S) | (!A1&S)"))
    assert [x[0] for x in s["A0"]] == ["A1=0,S=0", "A1=1,S=0"]
    assert [x[0] for x in s["S"]] == ["A0=0,A1=1", "A0=1,A1=0"]
    s = _states(_cell(["A", "TE"], "(!A)", "(TE')", output="Z"))
    assert s == {"A": [("TE=1", "1", "0", None)],
                 "TE": [("A=0", "Z", "1", "vgnd"), ("A=1", "Z", "0", "vpwr")]}
    s = _states(_cell("A", "(A)", output="X"))
    assert s == {"A": [("-", "0", "1", None)]}


def test_states_refuse_what_they_cannot_place():
    """A garbled function or three_state, or a pin with no arc (three_state removed from
    einvp_2: TE then moves nothing), is a CheckError naming the place."""
    for w in (_cell(["A", "TE"], "(!A", "(TE')"), _cell(["A", "TE"], "(!A)", "(TE''"),
              _cell(["A", "TE"], "(!A) & Q", "(TE')"), _cell(["A", "TE"], "(!A)")):
        with pytest.raises(CheckError, match="made-up:"):
            P.copies(w)


def test_copy_bounds_of_the_output():
    """Where each copy's output must stand at the ends of the sweep."""
    c = P.Copy("TE", (("A", 0),), "Z", "1", "vgnd")
    assert c.bounds("low") == (-P.math.inf, P.NEAR * P.VDD)
    assert c.bounds("high") == (0.5 * P.VDD, P.math.inf)
    c = P.Copy("A", (("B", 1),), "1", "0")
    assert c.bounds("low") == ((1 - P.NEAR) * P.VDD, P.math.inf)
    assert c.bounds("high") == (-P.math.inf, P.NEAR * P.VDD)


# ----------------------------------------------------------------------------- ngspice output

CPS = [P.Copy("A", (("TE", 1),), "1", "0"), P.Copy("TE", (("A", 0),), "Z", "1", "vgnd"),
       P.Copy("TE", (("A", 1),), "Z", "0", "vpwr")]


def _deck_output(nsteps=900, cs=(2.0, 3.0), low=(1.8, 0.0, 1.8), high=(0.0, 1.43, 0.17)):
    lines = ["SIMCHECK-OUT-LOW " + " ".join(str(x) for x in low)]
    for k in range(nsteps + 1):
        v = 1.8 * k / nsteps
        c = (cs[0] + (cs[1] - cs[0]) * k / nsteps) * 1e-15
        lines.append(f"SIMCHECK-C {v:.6e} " + " ".join(f"{c:.6e}" for _ in CPS))
    lines.append("SIMCHECK-OUT-HIGH " + " ".join(str(x) for x in high))
    return "\n".join(lines) + "\n"


def test_pincap_parse_integrates():
    caps, levels, vin = P.parse_ac(_deck_output(), CPS)
    assert caps[0] == pytest.approx(2.5e-15) and caps[2] == pytest.approx(2.5e-15)
    assert levels[1] == (0.0, 1.43) and len(vin) == 901
    caps, _, _ = P.parse_ac(_deck_output(cs=(2.0, -1.0)), CPS)   # C < 0 at some voltages: allowed
    assert caps[0] == pytest.approx(0.5e-15)


def test_pincap_garbled_output_fails():
    good = _deck_output()
    for bad in (good.replace("SIMCHECK-C 9.000000e-01", "SIMCHECK-C 9.00000x-01"),
                "\n".join(l for l in good.splitlines() if "SIMCHECK-C 1.800000e+00" not in l),
                "\n".join(l for l in good.splitlines() if "SIMCHECK-C 9.000000e-01" not in l),
                good.replace("SIMCHECK-OUT-HIGH", "SIMCHECK-OUT-HIHG"),
                good.replace("SIMCHECK-OUT-LOW 1.8 0.0 1.8", "SIMCHECK-OUT-LOW 1.8 0.0"),
                good + "SIMCHECK-OUT-LOW 1.8 0.0 1.8\n",
                good + "SIMCHECK-FORCED 0.8 0.800001 0.002\n",
                _deck_output(nsteps=4),                     # steps above HMAX
                _deck_output(high=(0.0, 0.8, 0.17)),      # TE A=0 driven high not above VDD / 2
                _deck_output(low=(1.8, 0.3, 1.8)),        # released, not at its pull's rail
                _deck_output(high=(0.3, 1.43, 0.17)),     # A driven low, 0.3 V off its rail
                _deck_output(cs=(-1.0, 0.5)),             # negative at 0 V
                _deck_output(cs=(1.0, -3.0))):            # integral negative
        with pytest.raises(CheckError):
            P.parse_ac(bad, CPS)


def test_pincap_missing_measurement_fails():
    names = ["q1r_at", "q1r0"]
    with pytest.raises(CheckError, match="missing"):
        P.parse_edges("q1r_at = 1e-3\n", CPS[:1], names)


# ----------------------------------------------------------------------------- the library input


def test_pincap_missing_library_fails(tmp_path):
    v = P.judge_library(tmp_path / "hd_hot150_plain.lib", "hot150", "plain", ["x"], FIG, MISSES)
    assert not v.ok and "not written" in v.problems[0]


def _base(corner="hot150", kind="plain"):
    p = merged_path(corner, kind)
    if not p.is_file():
        pytest.fail(f"{p}: library not written (run `make all` first)", pytrace=False)
    return p


def _span(text, kind, name, start=0):
    m = re.compile(rf'^\s*{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', re.M).search(text, start)
    assert m, f"no {kind} {name}"
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0 and text[i] == "}":
            return m.start(), i + 1
        i += 1


def _plant(tmp_path, base, fn, what):
    text = base.read_text()
    new = fn(text)
    assert new != text, "the plant changed nothing"
    return planted.write(tmp_path / base.name, new, what)


def _pin_span(text, cell, pin):
    a, b = _span(text, "cell", cell)
    return _span(text[:b], "pin", pin, a)


def _in_pin(text, cell, pin, name, fn):
    """The pin's `name : value;` with the value replaced by fn(old value)."""
    a, b = _pin_span(text, cell, pin)
    seg = re.sub(rf"(\n\s*{name}\s*:\s*)([^;]*);", lambda m: m.group(1) + fn(m.group(2)) + ";", text[a:b], count=1)
    return text[:a] + seg + text[b:]


def _drop_in_pin(text, cell, pin, name):
    a, b = _pin_span(text, cell, pin)
    return text[:a] + re.sub(rf"\n\s*{name}\s*:[^;]*;", "", text[a:b], count=1) + text[b:]


def _judge_copy(path, base=None):
    corner, kind, required, percell = where_of(base or _base())
    return P.judge_library(path, corner, kind, required, FIG, MISSES, percell)


def _failing(v):
    return [(c.cell, r.pin, r.key) for c in v.cells for r in c.rows if not r.ok] + \
           [(c.cell, "-", p) for c in v.cells for p in c.problems] + [("-", "-", p) for p in v.problems]


def test_pincap_one_pin_failing_among_passing_on_the_written_library(tmp_path):
    """A copy of the written hot150 plain library with one pin's rise_capacitance moved just
    past the bound (1.001 times it) above the session's greatest, in the middle cell: exactly
    that value fails, every other pin of every cell passes. Moved just within (0.999 times),
    nothing fails."""
    base = _base()
    v = verdict(base)
    assert v.ok, "\n".join(v.failures())
    c = v.cells[len(v.cells) // 2]
    r = next(r for r in c.rows if r.key == "rise_capacitance" and r.pin == c.own.pins()[-1])
    _, cunit = lib_units(parse_liberty(base))
    for f, fails in ((1.001, True), (0.999, False)):
        val = r.greatest * (1 + f * P.REL["rise_capacitance"]) / cunit
        p = _plant(tmp_path, base, lambda t: _in_pin(t, c.cell, r.pin, "rise_capacitance", lambda v: f"{val:.10f}"),
                   f"{c.cell} {r.pin} rise_capacitance {f} x the bound above the greatest")
        bad = _failing(_judge_copy(p))
        assert bad == ([(c.cell, r.pin, "rise_capacitance")] if fails else []), bad


def test_pincap_least_written_fails_on_the_written_library(tmp_path):
    """A copy with one pin of several unequal states written at its LEAST state (rise, fall and
    capacitance): that pin fails wherever its states differ by more than the bound, the rest
    pass."""
    base = _base()
    v = verdict(base)
    spread = [(max(c.own.states(p).values()) / min(c.own.states(p).values()) - 1, c, p)
              for c in v.cells if c.own for p in c.own.input_pins() if len(c.own.states(p)) > 1]
    if not spread:
        pytest.fail(f"{base.name}: no pin with several states", pytrace=False)
    s, c, pin = max(spread, key=lambda x: x[0])
    print(f"{c.cell} {pin}: states {c.own.states(pin)}, spread {s * 100:.3f} %")
    _, cunit = lib_units(parse_liberty(base))
    least = min(c.own.states(pin).values()) / cunit

    def plant(t):
        for key in P.KEYS:
            t = _in_pin(t, c.cell, pin, key, lambda v: f"{least:.10f}")
        return t
    p = _plant(tmp_path, base, plant, f"{c.cell} {pin} written at its least state")
    bad = _failing(_judge_copy(p))
    if s > P.REL["rise_capacitance"]:
        assert bad and all(b[:2] == (c.cell, pin) for b in bad), bad
    else:
        pytest.fail(f"no pin of {base.name} has states more than the bound apart (widest {c.cell} "
                    f"{pin}, {s * 100:.3f} %): the least/greatest swap cannot be shown on it", pytrace=False)


@pytest.mark.parametrize("what", ["removed", "garbled"])
def test_pincap_garbled_or_removed_pin_value_fails_alone(tmp_path, what):
    """One pin's fall_capacitance removed or garbled in one cell: that cell fails, naming the
    file and line; the other cells are still judged and pass."""
    base = _base()
    v = verdict(base)
    c = v.cells[0]
    pin = c.own.input_pins()[0]
    if what == "garbled":
        fn = lambda t: _in_pin(t, c.cell, pin, "fall_capacitance", lambda x: "0.00x21")  # noqa: E731
    else:
        fn = lambda t: _drop_in_pin(t, c.cell, pin, "fall_capacitance")  # noqa: E731
    p = _plant(tmp_path, base, fn, f"{c.cell} {pin} fall_capacitance {what}")
    w = _judge_copy(p)
    bad = _failing(w)
    assert bad and all(b[0] == c.cell for b in bad), bad
    assert re.search(rf"{re.escape(p.name)}:\d+", str(bad)), bad
    assert all(x.ok for x in w.cells if x.cell != c.cell)


def test_pincap_garbled_function_fails_alone(tmp_path):
    """einvp_2's three_state removed (TE then has an arc in no state) or a function garbled: that
    cell fails, the others pass."""
    base = _base()
    held = _held(base)
    cell = "sky130_fd_sc_hd__einvp_2" if "sky130_fd_sc_hd__einvp_2" in held else sorted(held)[0]

    def plant(t):
        a, b = _span(t, "cell", cell)
        seg = t[a:b]
        if "three_state :" in seg:
            seg = re.sub(r"\n\s*three_state\s*:[^;]*;", "", seg, count=1)
        else:
            seg = re.sub(r'(function\s*:\s*")', r"\1((", seg, count=1)
        return t[:a] + seg + t[b:]
    p = _plant(tmp_path, base, plant, f"{cell} three_state removed or function garbled")
    w = _judge_copy(p)
    bad = _failing(w)
    assert bad and all(b[0] == cell for b in bad), bad
    assert all(x.ok for x in w.cells if x.cell != cell)


def test_pincap_listed_cell_missing_fails(tmp_path):
    """A copy of the merged library with one listed cell removed fails, naming the cell."""
    base = _base()
    cell = sorted(_held(base))[0]
    p = _plant(tmp_path, base, lambda t: (lambda a, b: t[:a] + t[b:])(*_span(t, "cell", cell)), f"{cell} removed")
    w = _judge_copy(p)
    assert any(f"listed cell {cell} is missing" in x for x in w.problems), w.problems


def test_pincap_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlists, "LAYOUT", tmp_path)
    w = _cell("ABC", "(!A) | (!B) | (!C)")
    w.name = "sky130_fd_sc_hd__nand3_1"
    with pytest.raises(CheckError, match="extracted netlist of sky130_fd_sc_hd__nand3_1: .* is missing"):
        P.measure(tmp_path, "extracted", 150.0, w.name, w.inputs, w.output, P.copies(w))


def test_pincap_library_of_another_corner_fails(tmp_path):
    """The tt100 library standing where the hot150 one should be: refused by its operating
    conditions before any comparison, the message naming the file."""
    planted_lib = tmp_path / "hd_hot150_plain.lib"
    planted_lib.write_text(_base("tt100", "plain").read_text())
    v = P.judge_library(planted_lib, "hot150", "plain", [], FIG, MISSES)
    assert not v.ok and re.search(r"hd_hot150_plain\.lib:\d+: operating_conditions", v.problems[0]), v.problems
