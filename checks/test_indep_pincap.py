"""Independent input pin capacitance (the specification, section 4.4).

savt's written capacitance, rise_capacitance and fall_capacitance of A, B, C of
sky130_fd_sc_hd__nand3_1 in each of the four written libraries against the checks' own figure
by another method, on the netlist the library was made from (plain: the kit's hd SPICE netlist;
extracted: Magic's work/layout/sky130_fd_sc_hd__nand3_1.spice with parasitic C, ports
connected by name) at the temperature of the library's operating_conditions, checked against
its corner name (hot150 = 150 C, tt100 = 100 C; tt, 1.80 V). The checks' own figure
(checks/decks/pincap_ac.sp): the small-signal input capacitance from an AC analysis at 1 Hz at
each input voltage from 0 to 1.8 V in 2 mV steps (other inputs high), integrated over the
input voltage and divided by the supply. That is the charge one full input swing moves between
the two steady states, over the supply. 150 C lies outside the models' -40 to 125 C range: the
150 C figures extrapolate the models.

Tolerances (judge_sim.PINCAP_REL_*) and why: rise_capacitance, fall_capacitance and
capacitance each within 0.5 %.
- Each edge, once the cell has settled, moves the charge between the two steady states that
  this check integrates; savt holds each edge until less than 0.2 % of its charge is left in
  the cell after a whole cycle (the tables' settle fraction). The checks' own transient
  (checks/decks/pincap_tran.sp, fastest grid slew 0.01 ns, lightest load 0.0005 pF, each edge
  held 4096 ns, the charge counted by ngspice on its own time points) measures in every run how
  each edge approaches the AC figure with the time after it (test_tolerances_leave_room_for_the_
  edges, reports/pin-capacitance.txt; run work/checks/pincap-20261217-103456-6106): the rising
  edge is within 0.01 % of it from 2 ns on; the falling edge of B and C creeps (their stack's
  floating internal nodes recharge through sub-threshold current), 0.09-0.15 % per doubling of
  the time from 2 to 64 ns: 0.7-1.2 % short at 2 ns, 0.08-0.36 % at 256 ns, under 0.04 % at
  4096 ns. The test requires the rising edge within a
  third of the bound at every window, the falling edge within a third of it at the longest,
  and the falling edge 2 ns after it outside the bound on some pin (the bound sees a fall
  measured without settling, as savt's was before).
- capacitance is the mean of the other two: within 0.5 % whenever they are, and no tighter
  bound has a reason of its own.
- A rise/fall swap: once settled, both edges move the same charge (the charge of each node is
  a function of the node voltages, and a whole cycle returns to the same steady state), so
  savt's rise and fall agree to the settle fraction (reports/pin-capacitance.txt gives the
  figures: within 0.2 % on every pin). Judged against the one steady-state figure with equal
  bounds, a swap on a library that passes changes no verdict: it is not observable, and the
  case "a swap on any pin fails the check" fails. It stays in as a listed miss (MISSES.md,
  "Pin capacitance rise/fall swap"): test_pincap_swap_on_the_written_libraries swaps each pin
  of every library, requires the row wherever a swap passes, and requires a swap to fail
  wherever the gap exceeds the sum of the bounds; test_pincap_swap_caught_where_observable
  plants one where rise and fall differ by more than the bound (as savt's unsettled fall did,
  1.2-1.5 % on B and C) and shows it caught on rise_capacitance.

A library judged against the other netlist kind, or at the other corner's temperature, must
fail (test_pincap_wrong_netlist_kind_is_caught, test_pincap_wrong_temperature_is_caught; they
pair each library with the other runs of this session). Writes work/reports/pin-capacitance.txt
(`make reports` copies it into reports/).
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402

REPORT = J.REPORTS / "pin-capacitance.txt"
LIB_IDS = [f"{c}-{k}" for c, k in J.LIBRARIES]
COMBOS = [(k, J.CORNERS[c][1]) for c in J.CORNERS for k in J.NETLIST_KINDS]
COMBO_IDS = [f"{k}-{t:g}C" for k, t in COMBOS]

_OWN = {}    # (netlist kind, temperature) -> {pin: F} or the CheckError that stopped it
_EDGES = {}  # (netlist kind, temperature) -> {pin: (rise, fall)} or the CheckError


def folder():
    return J.session_folder("pincap")


def _all(cache, fn):
    """Runs fn(kind, temp) for every combination not yet in the cache, two ngspice at once;
    a combination that cannot run keeps its CheckError for the tests that need it."""
    todo = [kt for kt in COMBOS if kt not in cache]

    def one(kt):
        try:
            return kt, fn(*kt)
        except J.CheckError as e:
            return kt, e

    if todo:
        folder()  # made here, before the threads that use it
        with ThreadPoolExecutor(max_workers=2) as ex:
            for kt, v in ex.map(one, todo):
                cache[kt] = v


def _get(cache, fn, kind, temp):
    if (kind, temp) not in cache:
        if (kind, temp) in COMBOS:
            _all(cache, fn)
        else:
            try:
                cache[(kind, temp)] = fn(kind, temp)
            except J.CheckError as e:
                cache[(kind, temp)] = e
    v = cache[(kind, temp)]
    if isinstance(v, J.CheckError):
        raise v
    return v


def own_ac(kind, temp):
    """The checks' own AC figure of the netlist kind at temp, run once per session."""
    return _get(_OWN, lambda k, t: J.pincap_sim(folder(), t, k), kind, temp)


def edges(kind, temp):
    """The checks' own transient edge charges against the time after each edge (hold
    J.PINCAP_HOLD_NS), run once per session."""
    return _get(_EDGES, lambda k, t: J.pincap_tran(folder(), t, J.PINCAP_HOLD_NS, k), kind, temp)


def written(corner, kind):
    """(path, temperature, {pin: {key: F}}) of the written library, its corner checked."""
    path = J.library_path(corner, kind)
    lib = J.parse_liberty(path)
    temp = J.library_corner(lib, corner)
    return path, temp, J.pin_caps(lib)


def _rel(path):
    return path.relative_to(J.REPO)


def judge_lines(res):
    return [f"  {pin} {key:17s} savt {w * 1e15:.5f} fF, own {m * 1e15:.5f} fF, "
            f"{rel * 100:+.3f} % (limit {lim * 100:.1f} %) -> {'pass' if ok else 'FAIL'}"
            for pin, key, w, m, rel, lim, ok in res]


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_pin_capacitance_against_own_measurement(corner, kind):
    path = J.library_path(corner, kind)
    try:
        path, temp, caps = written(corner, kind)
        mine = own_ac(kind, temp)
        res = J.pincap_judge(caps, mine)
    except J.CheckError as e:
        pytest.fail(f"pin capacitance check of {_rel(path)} cannot run: {e}", pytrace=False)
    lines = [f"pin capacitance of {_rel(path)} (sha256 {J.sha256_file(path)[:12]}, savt run "
             f"{J.savt_runs(path)}) against the {kind} netlist at {temp:g} C, own run {_rel(folder())}"]
    lines += judge_lines(res)
    print("\n".join(lines))
    bad = [l for l, r in zip(lines[1:], res) if not r[6]]
    assert not bad, f"pin capacitance of {_rel(path)} fails:\n" + "\n".join(bad) + "\n" + "\n".join(lines)


def _other(seq, x):
    return next(y for y in seq if y != x)


def assert_rise_caught(res, what):
    """A wrong pairing must fail on every pin's rise_capacitance."""
    passed = [r[0] for r in res if r[1] == "rise_capacitance" and r[6]]
    assert not passed, (f"{what} passes on the rise_capacitance of {', '.join(passed)}:\n"
                        + "\n".join(judge_lines(res)))


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_pincap_wrong_netlist_kind_is_caught(corner, kind):
    """The library against the other netlist kind at its own temperature fails on every pin's
    rise_capacitance. Measured in run work/checks/pincap-20261217-103456-6106
    (reports/pin-capacitance.txt; libraries of savt runs hot-hot150-plain-20261217T102812Z-3479,
    hot-hot150-extracted-20261217T102850Z-3496, hot-tt100-plain-20261217T103002Z-3783,
    hot-tt100-extracted-20261217T103124Z-4085): the extracted netlist's pins are 0.44-0.56 fF
    (20-27 %) larger than the plain one's: the written rise_capacitance lies 16.9-26.7 % off the
    wrong netlist's figure, 30 to 55 times the 0.5 % bound."""
    wrong = _other(J.NETLIST_KINDS, kind)
    try:
        path, temp, caps = written(corner, kind)
        res = J.pincap_judge(caps, own_ac(wrong, temp))
    except J.CheckError as e:
        pytest.fail(f"{J.library_path(corner, kind).name} against the {wrong} netlist cannot run: {e}",
                    pytrace=False)
    assert_rise_caught(res, f"{path.name} judged against the {wrong} netlist at {temp:g} C")


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_pincap_wrong_temperature_is_caught(corner, kind):
    """The library against its own netlist kind at the other corner's temperature fails on every
    pin's rise_capacitance. Measured in run work/checks/pincap-20261217-103456-6106
    (reports/pin-capacitance.txt): the written pins lie 1.55-2.08 % off the figure at the other
    corner's temperature (plain netlist 1.97-2.08 %, extracted 1.55-1.67 %), 3 to 4 times the
    0.5 % bound."""
    wrong_temp = J.CORNERS[_other(J.CORNERS, corner)][1]
    try:
        path, temp, caps = written(corner, kind)
        res = J.pincap_judge(caps, own_ac(kind, wrong_temp))
    except J.CheckError as e:
        pytest.fail(f"{J.library_path(corner, kind).name} at {wrong_temp:g} C cannot run: {e}",
                    pytrace=False)
    assert_rise_caught(res, f"{path.name} judged against the {kind} netlist at {wrong_temp:g} C")


def approach_lines(kind, temp, mine, tran):
    lines = [f"edges against the AC figure, {kind} netlist, {temp:g} C, run {_rel(folder())} "
             f"(charge from each edge's start to the given time after its ramp; rising / falling):"]
    for pin in J.PINS:
        lines.append(f"  {pin} (AC {mine[pin] * 1e15:.5f} fF): " + ", ".join(
            f"{w:g} ns {(r / mine[pin] - 1) * 100:+.3f}/{(f / mine[pin] - 1) * 100:+.3f} %"
            for w, (r, f) in tran[pin].items()))
    return lines


@pytest.mark.parametrize("kind,temp", COMBOS, ids=COMBO_IDS)
def test_tolerances_leave_room_for_the_edges(kind, temp):
    """The reason for the bounds, measured in this run for each netlist kind and temperature
    with the checks' own transient deck (checks/decks/pincap_tran.sp; fastest grid slew
    0.01 ns, lightest load 0.0005 pF, each edge held J.PINCAP_HOLD_NS): the rising edge's charge
    agrees with the AC figure within a third of the rise bound at every window; the falling
    edge approaches it (never further off at a longer window, beyond 0.001 %) and ends within
    a third of the fall bound; 2 ns after the edge some pin's falling charge is still outside
    the fall bound (a fall measured without settling is seen)."""
    try:
        mine = own_ac(kind, temp)
        tran = edges(kind, temp)
    except J.CheckError as e:
        pytest.fail(f"edges of the {kind} netlist at {temp:g} C cannot run: {e}", pytrace=False)
    lines = approach_lines(kind, temp, mine, tran)
    print("\n".join(lines))
    msg = "\n".join(lines)
    for pin in J.PINS:
        ws = sorted(tran[pin])
        dr = [tran[pin][w][0] / mine[pin] - 1 for w in ws]
        df = [tran[pin][w][1] / mine[pin] - 1 for w in ws]
        assert max(abs(x) for x in dr) < J.PINCAP_REL_RISE / 3, msg
        assert all(abs(b) <= abs(a) + 1e-5 for a, b in zip(df, df[1:])), msg
        assert abs(df[-1]) < J.PINCAP_REL_FALL / 3, msg
    short = [tran[pin][min(tran[pin])][1] / mine[pin] - 1 for pin in J.PINS]
    assert min(short) < -J.PINCAP_REL_FALL, msg


def test_pincap_report_written():
    """work/reports/pin-capacitance.txt: each library against its own netlist and temperature, the
    wrong pairings, and the edges, with the runs."""
    lines = ["Independent input pin capacitance (the specification, section 4.4): savt's written",
             "values against the checks' own AC figure (checks/decks/pincap_ac.sp) of the netlist",
             "each library was made from, at the library's corner temperature. Limits: rise 0.5 %,",
             "fall 0.5 %, capacitance 0.5 %. 150 C lies outside the models' -40 to 125 C range: the",
             "150 C figures extrapolate the models. Written by checks/test_indep_pincap.py."]
    try:
        lines.append(f"ngspice run: {_rel(folder())}")
        for corner, kind in J.LIBRARIES:
            path, temp, caps = written(corner, kind)
            lines += ["", f"{corner} {kind}: {_rel(path)} (sha256 {J.sha256_file(path)[:12]}, savt run "
                          f"{J.savt_runs(path)}) against the {kind} netlist at {temp:g} C:"]
            lines += judge_lines(J.pincap_judge(caps, own_ac(kind, temp)))
        lines += ["", "Wrong pairings (each must fail on rise_capacitance; see the tests):"]
        for corner, kind in J.LIBRARIES:
            path, temp, caps = written(corner, kind)
            wrong = _other(J.NETLIST_KINDS, kind)
            wt = J.CORNERS[_other(J.CORNERS, corner)][1]
            for k, t in ((wrong, temp), (kind, wt)):
                res = [r for r in J.pincap_judge(caps, own_ac(k, t)) if r[1] == "rise_capacitance"]
                lines.append(f"{corner} {kind} against the {k} netlist at {t:g} C, rise_capacitance: "
                             + ", ".join(f"{r[0]} {r[4] * 100:+.2f} % {'pass' if r[6] else 'FAIL'}" for r in res))
        lines += ["", "Rise/fall swap: |rise - fall| / AC figure of each pin (a swap is observable only "
                  "where it exceeds the 0.5 % bound):"]
        for corner, kind in J.LIBRARIES:
            path, temp, caps = written(corner, kind)
            mine = own_ac(kind, temp)
            lines.append(f"{corner} {kind}: " + ", ".join(
                f"{p} {swap_gap(caps, mine, p) * 100:.3f} %" for p in J.PINS))
        lines += ["", "Edges (the checks' own transient; 0.01 ns, 0.0005 pF, each edge held "
                  f"{J.PINCAP_HOLD_NS:g} ns):"]
        for kind, temp in COMBOS:
            lines += approach_lines(kind, temp, own_ac(kind, temp), edges(kind, temp))
    except J.CheckError as e:
        pytest.fail(f"pin capacitance report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "pincap-summary.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------- the judge

MINE = {"A": 2.16e-15, "B": 2.14e-15, "C": 2.13e-15}


def _written(**change):
    w = {p: {"rise_capacitance": MINE[p], "fall_capacitance": MINE[p] * 0.998,
             "capacitance": MINE[p] * 0.999} for p in J.PINS}
    for k, v in change.items():
        pin, key = k.split("__")
        w[pin][key] = v
    return w


def _ok(res, pin, key):
    return next(r[6] for r in res if r[0] == pin and r[1] == key)


def swap_gap(caps, mine, pin):
    """|rise - fall| of a written pin over the AC figure."""
    return abs(caps[pin]["rise_capacitance"] - caps[pin]["fall_capacitance"]) / mine[pin]


def swapped(caps, pin):
    w = {p: dict(v) for p, v in caps.items()}
    w[pin]["rise_capacitance"], w[pin]["fall_capacitance"] = (w[pin]["fall_capacitance"],
                                                              w[pin]["rise_capacitance"])
    return w


def test_pincap_base_passes():
    assert all(r[6] for r in J.pincap_judge(_written(), MINE))


@pytest.mark.parametrize("key,lim", [("rise_capacitance", J.PINCAP_REL_RISE),
                                     ("fall_capacitance", J.PINCAP_REL_FALL),
                                     ("capacitance", J.PINCAP_REL_CAP)])
@pytest.mark.parametrize("f,passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_pincap_just_past_each_side_on_one_pin(key, lim, f, passes):
    w = _written(**{f"B__{key}": MINE["B"] * (1 + f * lim)})
    res = J.pincap_judge(w, MINE)
    assert _ok(res, "B", key) is passes
    assert all(r[6] for r in res if not (r[0] == "B" and r[1] == key))


def test_pincap_bounds_are_equal():
    """The fall bound is held to the rise bound, and the mean's to both."""
    assert J.PINCAP_REL_FALL == J.PINCAP_REL_RISE == J.PINCAP_REL_CAP == 0.005


def test_pincap_factor_two_caught():
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        for f in (2.0, 0.5):
            w = _written(**{f"C__{key}": MINE["C"] * f})
            assert not _ok(J.pincap_judge(w, MINE), "C", key)


@pytest.mark.parametrize("pin", J.PINS)
@pytest.mark.parametrize("gap", [1.001, 2.4, 3.0])
def test_pincap_swap_caught_where_observable(pin, gap):
    """Planted on each pin: rise at the AC figure, fall short of it by `gap` times the bound
    (2.4 and 3.0: savt's unsettled falls on B and C, 1.2 and 1.5 % short). Such a library
    already fails on fall_capacitance; swapped, it fails on rise_capacitance: the swap shows."""
    w = _written(**{f"{pin}__fall_capacitance": MINE[pin] * (1 - gap * J.PINCAP_REL_FALL)})
    assert not _ok(J.pincap_judge(w, MINE), pin, "fall_capacitance")
    res = J.pincap_judge(swapped(w, pin), MINE)
    assert not _ok(res, pin, "rise_capacitance")
    assert _ok(res, pin, "fall_capacitance")


@pytest.mark.parametrize("pin", J.PINS)
@pytest.mark.parametrize("f", [0.999, -0.999, 0.4])
def test_pincap_swap_of_values_within_the_bound_changes_no_verdict(pin, f):
    """Rise and fall each within the bound of the one figure: swapped, each is still within it.
    This is why a swap on a settled library, whose rise and fall agree to 0.2 %, is not
    observable by this check."""
    w = _written(**{f"{pin}__rise_capacitance": MINE[pin] * (1 + f * J.PINCAP_REL_RISE),
                    f"{pin}__fall_capacitance": MINE[pin] * (1 - f * J.PINCAP_REL_FALL)})
    before = [r[6] for r in J.pincap_judge(w, MINE)]
    after = [r[6] for r in J.pincap_judge(swapped(w, pin), MINE)]
    assert before == after and all(before)


SWAP_MISS = "Pin capacitance rise/fall swap"


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_pincap_swap_on_the_written_libraries(corner, kind):
    """Each pin of each written library with its rise and fall swapped must fail the check. With
    one figure and equal bounds a swap shows only where rise or fall lies outside the bound; on
    a settled library rise and fall agree to about 0.2 % (REPORT), so the swap is caught on no
    pin. That failing case stays in as a listed miss: where a swap passes, MISSES.md must hold
    the row SWAP_MISS (it does not fail CI then), and where |rise - fall| exceeds the sum of the
    bounds the swap must be caught regardless; where every swap is caught, the row must go."""
    try:
        path, temp, caps = written(corner, kind)
        mine = own_ac(kind, temp)
        row = J.listed_miss(SWAP_MISS)
    except J.CheckError as e:
        pytest.fail(f"swap check of {J.library_path(corner, kind).name} cannot run: {e}", pytrace=False)
    lines, missed = [], []
    for pin in J.PINS:
        gap = swap_gap(caps, mine, pin)
        res = J.pincap_judge(swapped(caps, pin), mine)
        caught = not all(r[6] for r in res if r[0] == pin)
        lines.append(f"{path.name} {pin}: |rise - fall| {gap * 100:.3f} % of the AC figure: swap "
                     + ("caught" if caught else "passes (not observable within the bound)"))
        if gap > J.PINCAP_REL_RISE + J.PINCAP_REL_FALL:
            assert caught, "\n".join(lines)
        if not caught:
            missed.append(pin)
    print("\n".join(lines))
    if missed:
        assert row is not None, ("\n".join(lines) + f"\na swap passes on {', '.join(missed)} and "
                                 f"MISSES.md has no row '{SWAP_MISS}'")


def test_pincap_swap_row_goes_once_every_swap_is_caught():
    """The other half of the listed miss: the row stands only while some swap passes. Judged
    over the four libraries together (a swap caught on one library alone does not clear it)."""
    try:
        row = J.listed_miss(SWAP_MISS)
        missed = []
        for corner, kind in J.LIBRARIES:
            path, temp, caps = written(corner, kind)
            mine = own_ac(kind, temp)
            for pin in J.PINS:
                if all(r[6] for r in J.pincap_judge(swapped(caps, pin), mine) if r[0] == pin):
                    missed.append(f"{path.name} {pin}")
    except J.CheckError as e:
        pytest.fail(f"swap check cannot run: {e}", pytrace=False)
    if not missed:
        assert row is None, f"every swap is caught; drop the MISSES.md row: {row}"


def test_pincap_missing_pin_fails():
    w = _written()
    del w["C"]
    with pytest.raises(J.CheckError):
        J.pincap_judge(w, MINE)


# ----------------------------------------------------------------------------- input


def _deck_output(nsteps=4, cs=(2.0, 3.0), low=1.8, high=0.0):
    lines = [f"SIMCHECK-Y-LOW {low} {low} {low}"]
    for k in range(nsteps + 1):
        v = 1.8 * k / nsteps
        c = (cs[0] + (cs[1] - cs[0]) * k / nsteps) * 1e-15
        lines.append(f"SIMCHECK-C {v:.6e} {c:.6e} {c:.6e} {c:.6e}")
    lines.append(f"SIMCHECK-Y-HIGH {high} {high} {high}")
    return "\n".join(lines) + "\n"


def test_pincap_parse_integrates():
    caps = J.parse_pincap(_deck_output(), 4)
    assert caps["A"] == pytest.approx(2.5e-15)  # a straight line from 2 to 3 fF


def test_pincap_garbled_output_fails():
    good = _deck_output()
    for bad in (good.replace("SIMCHECK-C 9.000000e-01", "SIMCHECK-C 9.00000x-01"),
                "\n".join(l for l in good.splitlines() if "SIMCHECK-C 1.800000e+00" not in l),
                good.replace("SIMCHECK-Y-HIGH", "SIMCHECK-Y-HIHG"),
                _deck_output(high=0.9),
                _deck_output(cs=(2.0, -1.0))):
        with pytest.raises(J.CheckError):
            J.parse_pincap(bad, 4)


def test_pincap_missing_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.pin_caps(J.parse_liberty(tmp_path / "hd_hot150_plain.lib"))


def test_pincap_garbled_library_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", lambda p, k, s, c: 0.1)
    text = lib.read_text()
    for n, bad in enumerate((text.replace("rise_capacitance", "rise_capacitence", 1),
                             text.replace("fall_capacitance : ", "fall_capacitance : x", 1),
                             text.replace("capacitive_load_unit (1.0, \"pf\");", ""))):
        p = tmp_path / f"b{n}.lib"
        p.write_text(bad)
        with pytest.raises(J.CheckError):
            J.pin_caps(J.parse_liberty(p))


def test_pincap_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(J, "EXTRACTED_NETLIST", tmp_path / "gone.spice")
    with pytest.raises(J.CheckError, match="extracted netlist .*gone.spice is missing"):
        J.pincap_sim(tmp_path, 150, "extracted")
    with pytest.raises(J.CheckError, match="extracted netlist .*gone.spice is missing"):
        J.pincap_tran(tmp_path, 150, J.PINCAP_HOLD_NS, "extracted")


def test_pincap_library_of_another_corner_fails(tmp_path, monkeypatch):
    """The tt100 library standing where the hot150 one should be: refused by its operating
    conditions before any comparison, the message naming the file."""
    planted = tmp_path / "hd_hot150_plain.lib"
    planted.write_text(J.library_path("tt100", "plain").read_text())
    monkeypatch.setattr(J, "library_path", lambda c, k: planted)
    with pytest.raises(J.CheckError, match=r"hd_hot150_plain\.lib:\d+: operating_conditions"):
        written("hot150", "plain")

