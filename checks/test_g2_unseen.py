"""G2, unseen points (the specification, section 5.3).

Each written library against direct transistor-level ngspice runs of the netlist it was made
from, at the library's own corner temperature: work/lib/hd_hot150_plain.lib and
work/lib/hd_tt100_plain.lib against the kit's hd SPICE netlist, work/lib/hd_hot150_extracted.lib and
work/lib/hd_tt100_extracted.lib against Magic's work/layout/sky130_fd_sc_hd__nand3_1.spice (ports
connected by name), at the temperature of the library's operating_conditions, checked against
its corner name (hot150 = tt, 150 C, 1.80 V; tt100 = tt, 100 C, 1.80 V). The runs
(checks/decks/g2_nand3_points.sp, tt models) loop the fixed points judge_sim.G2_POINTS in two
ngspice sessions; none lies on the written grid, each near the middle of its interval, and the
last interval of each axis is held. OpenSTA's report_dcalc of the library (tcl/g2_dcalc.tcl)
interpolates the written tables there. Per table kind, the worst error over arcs A, B, C -> Y
and every point is at most 5 % or 2 ps, whichever is larger.

A library judged against the other netlist kind, or at the other corner's temperature, must
fail: test_g2_wrong_netlist_kind_is_caught and test_g2_wrong_temperature_is_caught pair each
library with the other runs of this session (no further ngspice run). Writes
work/reports/g2-unseen.txt (`make reports` copies it into reports/). 150 C lies outside the models' -40 to 125 C range: the hot150 runs
extrapolate the models.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402
import planted  # noqa: E402

REPORT = J.REPORTS / "g2-unseen.txt"
LIB_IDS = [f"{c}-{k}" for c, k in J.LIBRARIES]


def _bilinear(pin, kind, s, c):
    """A made-up table value (ns) exact under bilinear interpolation, distinct per arc and kind."""
    return 0.01 + (1 + J.PINS.index(pin)) * 0.1 * s + (1 + J.KINDS.index(kind)) * 2.0 * c + 0.3 * s * c


def _with_midpoints(axis):
    """Test input: an axis with the geometric mean inserted between neighbours."""
    out = [axis[0]]
    for a, b in zip(axis, axis[1:]):
        out += [(a * b) ** 0.5, b]
    return tuple(out)


GRID13_SLEWS = _with_midpoints(J.KIT_SLEWS_NS)
GRID13_LOADS = _with_midpoints(J.KIT_LOADS_PF)

# ----------------------------------------------------------------------------- this session's runs

_SIM = {}     # (netlist kind, temperature) -> {(point, pin, kind): seconds}
_STA = {}     # (corner, netlist kind) -> (library path, temperature, {(point, pin, kind): seconds})


def folder():
    return J.session_folder("g2")


def sim_for(kind, temp):
    """ngspice of the netlist kind at temp at every G2 point, once per session."""
    if (kind, temp) not in _SIM:
        _SIM[(kind, temp)] = J.g2_sim(kind, temp, folder())
    return _SIM[(kind, temp)]


def sta_for(corner, kind):
    """The written library of (corner, kind): corner checked, points checked against its grid,
    OpenSTA's values at the points; once per session."""
    if (corner, kind) not in _STA:
        path = J.library_path(corner, kind)
        lib = J.parse_liberty(path)
        temp = J.library_corner(lib, corner)
        tables = J.nand3_tables(lib)
        if tables is None:
            raise J.CheckError(f"{path}: no cell {J.CELL}")
        J.g2_check_points(tables)
        sub = folder() / f"sta-{corner}-{kind}"
        sub.mkdir(exist_ok=True)
        _STA[(corner, kind)] = (path, temp, J.g2_sta(path, sub, temp=temp,
                                                     library=f"savt_hd__{J.corner_condition_name(corner)}"))
    return _STA[(corner, kind)]


def _rel(path):
    return path.relative_to(J.REPO)


def judge_lines(corner, kind, sim_kind, sim_temp):
    """(results, lines) of the library of (corner, kind) against ngspice of sim_kind at sim_temp."""
    path, _, sta = sta_for(corner, kind)
    sim = sim_for(sim_kind, sim_temp)
    res = J.g2_judge(sim, sta)
    lines = []
    for k in J.KINDS:
        w, ok = res[k]
        p, pin, _ = w["key"]
        s, c = J.G2_POINTS[p]
        lines.append(f"  {k}: worst {pin}->Y at ({s} ns, {c} pF): sim {w['sim'] * 1e12:.2f} ps, "
                     f"sta {w['sta'] * 1e12:.2f} ps, error {w['err'] * 1e12:+.2f} ps "
                     f"({w['rel'] * 100:+.2f} %), limit {w['limit'] * 1e12:.2f} ps -> "
                     f"{'pass' if ok else 'FAIL'}")
    return res, lines


def library_header(corner, kind):
    path, temp, _ = sta_for(corner, kind)
    return (f"{_rel(path)} (sha256 {J.sha256_file(path)[:12]}, savt run {J.savt_runs(path)}), "
            f"operating conditions {J.corner_condition_name(corner)}")


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g2_gate_on_written_library(corner, kind):
    path = J.library_path(corner, kind)
    try:
        _, temp, _ = sta_for(corner, kind)
        res, lines = judge_lines(corner, kind, kind, temp)
        bad = J.g2_failures(sim_for(kind, temp), sta_for(corner, kind)[2])
    except J.CheckError as e:
        pytest.fail(f"G2 on {_rel(path)} cannot run: {e}", pytrace=False)
    head = (f"G2 {_rel(path)} against ngspice of the {kind} netlist at {temp:g} C "
            f"(run {_rel(folder())}):")
    print("\n".join([head] + lines))
    assert not bad, (f"G2 fails on {_rel(path)} at {len(bad)} item(s):\n  " + "\n  ".join(bad)
                     + "\n" + "\n".join([head] + lines))


def _other(seq, x):
    return next(y for y in seq if y != x)


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g2_wrong_netlist_kind_is_caught(corner, kind):
    """The library against the other netlist kind at its own temperature fails in every table
    kind. Measured in run work/checks/g2-20261217-075233-13067 (reports/g2-unseen.txt; libraries
    of savt runs hot-hot150-plain-20261217T072547Z-5466, hot-hot150-extracted-20261217T073330Z-9417,
    hot-tt100-plain-20261217T073356Z-9648, hot-tt100-extracted-20261217T073424Z-9847): worst
    errors 6 to 12 times the limit, at the lightest loads: the plain libraries' values lie
    32-45 % below the extracted netlist's runs, the extracted libraries' 42-60 % above the plain
    netlist's."""
    wrong = _other(J.NETLIST_KINDS, kind)
    try:
        _, temp, _ = sta_for(corner, kind)
        res, lines = judge_lines(corner, kind, wrong, temp)
    except J.CheckError as e:
        pytest.fail(f"G2 on {J.library_path(corner, kind).name} against the {wrong} netlist cannot run: {e}",
                    pytrace=False)
    passed = [k for k, (_, ok) in res.items() if ok]
    assert not passed, (f"{J.library_path(corner, kind).name} judged against the {wrong} netlist at "
                        f"{temp:g} C passes G2 in {', '.join(passed)}:\n" + "\n".join(lines))


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g2_wrong_temperature_is_caught(corner, kind):
    """The library against its own netlist kind at the other corner's temperature (150 C for a
    tt100 library, 100 C for a hot150 one) fails G2 in both delay tables. Measured in run
    work/checks/g2-20261217-075233-13067 (reports/g2-unseen.txt): cell_rise and cell_fall worst
    errors 16-32 % (3 to 6 times the limit, at 1.22 ns and 0.0016 pF); fall_transition also
    fails (9-11 %). rise_transition differs by only 3.5-3.6 % between 100 and 150 C, within its
    5 % bound: there the wrong temperature is not caught, and the test does not require it."""
    other = _other(J.CORNERS, corner)
    wrong_temp = J.CORNERS[other][1]
    try:
        res, lines = judge_lines(corner, kind, kind, wrong_temp)
    except J.CheckError as e:
        pytest.fail(f"G2 on {J.library_path(corner, kind).name} at {wrong_temp:g} C cannot run: {e}",
                    pytrace=False)
    for k in ("cell_rise", "cell_fall"):
        assert not res[k][1], (f"{J.library_path(corner, kind).name} judged against the {kind} netlist "
                               f"at {wrong_temp:g} C passes G2 in {k}:\n" + "\n".join(lines))


def test_g2_report_written():
    """work/reports/g2-unseen.txt: each library's figures and the wrong pairings, with the runs."""
    lines = ["G2 unseen points (the specification, section 5.3): OpenSTA's interpolation of each",
             "written library against direct ngspice runs of the netlist it was made from, at the",
             "library's corner temperature, at judge_sim.G2_POINTS:",
             "  " + ", ".join(f"({s} ns, {c} pF)" for s, c in J.G2_POINTS),
             "Worst error per table kind over arcs A, B, C -> Y; limit 5 % or 2 ps, whichever is larger.",
             "150 C lies outside the models' -40 to 125 C range: every 150 C run extrapolates the models.",
             "Written by checks/test_g2_unseen.py."]
    try:
        lines.append(f"ngspice and sta run: {_rel(folder())}")
        for corner, kind in J.LIBRARIES:
            _, temp, _ = sta_for(corner, kind)
            net = _rel(J.netlist_path(kind)) if kind == "extracted" else "the kit's hd SPICE netlist"
            lines += ["", f"{corner} {kind}: {library_header(corner, kind)}",
                      f" against the {kind} netlist ({net}) at {temp:g} C:"]
            lines += judge_lines(corner, kind, kind, temp)[1]
        lines += ["", "Wrong pairings: against the other netlist kind each library must fail in every table",
                  "kind; at the other corner's temperature, in cell_rise and cell_fall (the tests say why):"]
        for corner, kind in J.LIBRARIES:
            _, temp, _ = sta_for(corner, kind)
            wrong = _other(J.NETLIST_KINDS, kind)
            lines.append(f"{corner} {kind} against the {wrong} netlist at {temp:g} C:")
            lines += judge_lines(corner, kind, wrong, temp)[1]
            wt = J.CORNERS[_other(J.CORNERS, corner)][1]
            lines.append(f"{corner} {kind} against the {kind} netlist at {wt:g} C:")
            lines += judge_lines(corner, kind, kind, wt)[1]
    except J.CheckError as e:
        pytest.fail(f"G2 report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "g2-summary.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g2_points_that_ran_are_off_the_written_grid_and_reach_the_last_intervals(corner, kind):
    """On what ran: the points at which this session's ngspice runs (each point's slew and load
    as the deck echoed them) and OpenSTA's lookups (each at the slew and load it reported) gave
    values, for every arc and table kind, lie off the library's written grid and reach the last
    interval of each axis and of both."""
    path = J.library_path(corner, kind)
    try:
        tables = J.nand3_tables(J.parse_liberty(path))
        assert tables is not None, f"{path}: no {J.CELL}"
        _, temp, sta = sta_for(corner, kind)
        sim = sim_for(kind, temp)
        ran_sim = sorted({k[0] for k in sim})
        ran_sta = sorted({k[0] for k in sta})
        assert ran_sim == ran_sta, f"ngspice ran points {ran_sim}, sta looked up {ran_sta}"
        for i in ran_sim:
            for pin in J.PINS:
                for kd in J.KINDS:
                    assert (i, pin, kd) in sim and (i, pin, kd) in sta, (i, pin, kd)
        J.g2_check_points(tables, [J.G2_POINTS[i] for i in ran_sim])  # raises on a bad set
    except J.CheckError as e:
        pytest.fail(f"{path}: {e}", pytrace=False)


def _madeup13(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m13.lib", _bilinear, slews=GRID13_SLEWS, loads=GRID13_LOADS)
    return J.nand3_tables(J.parse_liberty(lib))


def test_g2_point_list_check_catches_a_point_on_the_grid_and_a_missing_last_interval(tmp_path):
    tables = _madeup13(tmp_path)
    J.g2_check_points(tables)
    for bad in ((J.KIT_SLEWS_NS[3], 0.0016), (0.028, J.KIT_LOADS_PF[2]), (GRID13_SLEWS[5], 0.0016)):
        with pytest.raises(J.CheckError, match="lies on the written grid"):
            J.g2_check_points(tables, J.G2_POINTS[:-1] + [bad])
    no_last = [(s, c) for s, c in J.G2_POINTS if s < 1.0]
    with pytest.raises(J.CheckError, match="last slew interval"):
        J.g2_check_points(tables, no_last)
    no_last = [(s, c) for s, c in J.G2_POINTS if c < 0.06]
    with pytest.raises(J.CheckError, match="last load interval"):
        J.g2_check_points(tables, no_last)
    no_both = [(s, c) for s, c in J.G2_POINTS if not (s > 1.0 and c > 0.06)]
    with pytest.raises(J.CheckError, match="last interval of both axes"):
        J.g2_check_points(tables, no_both)
    with pytest.raises(J.CheckError, match="outside the grid"):
        J.g2_check_points(tables, J.G2_POINTS + [(1.6, 0.0016)])


def _at(axis, i, f):
    """The value at fraction f of axis interval i on a log scale."""
    return axis[i] * (axis[i + 1] / axis[i]) ** f


@pytest.mark.parametrize("f,passes", [(0.24, False), (0.76, False), (0.26, True), (0.74, True)])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_g2_point_near_a_grid_value_is_caught_on_each_side(tmp_path, f, passes, axis):
    """A point within a quarter of its interval of either end, in either axis, is refused: there
    the table value is read almost directly and the interpolation is not tested."""
    tables = _madeup13(tmp_path)
    if axis == "slew":
        pt = (_at(GRID13_SLEWS, 4, f), 0.004)
    else:
        pt = (0.065, _at(GRID13_LOADS, 4, f))
    pts = J.G2_POINTS + [pt]
    if passes:
        J.g2_check_points(tables, pts)
    else:
        with pytest.raises(J.CheckError, match=f"G2 {axis} .* too near"):
            J.g2_check_points(tables, pts)


def test_interval_position_in_both_axes_and_the_last_interval():
    ax = (1.0, 2.0, 8.0)
    assert J.interval_position(ax, 1.0) == (0, 0.0)
    assert J.interval_position(ax, 2.0 ** 0.5) == (0, pytest.approx(0.5))
    assert J.interval_position(ax, 4.0) == (1, pytest.approx(0.5))   # the last interval
    assert J.interval_position(ax, 8.0) == (1, pytest.approx(1.0))
    assert J.interval_position(ax, 0.9) is None and J.interval_position(ax, 8.1) is None


# ----------------------------------------------------------------------------- the judge


def _base():
    """Made-up passing data: sim over 10 ps to 1.5 ns, sta within 2 % of it."""
    sim, sta = {}, {}
    for k in range(len(J.G2_POINTS)):
        for a, pin in enumerate(J.PINS):
            for b, kind in enumerate(J.KINDS):
                v = (10 + 187 * k + 13 * a + 7 * b) * 1e-12
                sim[(k, pin, kind)] = v
                sta[(k, pin, kind)] = v * (1 + 0.02 * ((k + a + b) % 3 - 1))
    return sim, sta


PCT_KEY = (5, "B", "rise_transition")   # sim 958 ps: the 5 % term (47.9 ps) decides
PS_KEY = (0, "A", "cell_fall")          # sim 17 ps: the 2 ps term decides


def test_g2_base_case_passes():
    sim, sta = _base()
    assert sim[PCT_KEY] * J.G2_REL > J.G2_ABS
    assert sim[PS_KEY] * J.G2_REL < J.G2_ABS
    assert all(ok for _, ok in J.g2_judge(sim, sta).values())


@pytest.mark.parametrize("factor,passes", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)])
def test_g2_percent_term_just_past_each_side(factor, passes):
    sim, sta = _base()
    sta[PCT_KEY] = sim[PCT_KEY] * factor
    res = J.g2_judge(sim, sta)
    assert res["rise_transition"][1] is passes
    for kind in J.KINDS:
        if kind != "rise_transition":
            assert res[kind][1], f"{kind} should pass: only one point is planted"
    if not passes:
        assert res["rise_transition"][0]["key"] == PCT_KEY


@pytest.mark.parametrize("delta_ps,passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_g2_ps_term_just_past_each_side(delta_ps, passes):
    sim, sta = _base()
    sta[PS_KEY] = sim[PS_KEY] + delta_ps * 1e-12
    assert abs(delta_ps * 1e-12) / sim[PS_KEY] > J.G2_REL  # the % term alone would fail it
    res = J.g2_judge(sim, sta)
    assert res["cell_fall"][1] is passes
    for kind in J.KINDS:
        if kind != "cell_fall":
            assert res[kind][1]
    if not passes:
        assert res["cell_fall"][0]["key"] == PS_KEY


def test_g2_worst_in_both_orders():
    small = dict(ratio=0.3, name="small")
    big = dict(ratio=0.9, name="big")
    assert J.worst([small, big], key=lambda x: x["ratio"])["name"] == "big"
    assert J.worst([big, small], key=lambda x: x["ratio"])["name"] == "big"
    # through the judge: the worst item is reported wherever it sits in the key order
    for key in ((0, "A", "cell_rise"), (len(J.G2_POINTS) - 1, "C", "cell_rise")):
        sim, sta = _base()
        sta[key] = sim[key] + 0.95 * max(J.G2_REL * sim[key], J.G2_ABS)
        w, ok = J.g2_judge(sim, sta)["cell_rise"]
        assert ok and w["key"] == key


# ----------------------------------------------------------------------------- removed or garbled input


def test_g2_sta_parse_reads_a_madeup_library_exactly(tmp_path):
    """The dcalc parse maps every point, arc and table kind: made-up tables exact under
    bilinear interpolation, read back through sta at the G2 points."""
    for swap in (False, True):
        lib = J.write_madeup_lib(tmp_path / f"m{int(swap)}.lib", _bilinear, swap_axes=swap)
        got = J.g2_sta(lib, tmp_path)
        for (k, pin, kind), v in got.items():
            s, c = J.G2_POINTS[k]
            assert abs(v * 1e9 - _bilinear(pin, kind, s, c)) < 1e-6, (k, pin, kind)


def test_g2_missing_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.g2_sta(tmp_path / "nothere.lib", tmp_path)
    with pytest.raises(J.CheckError, match="missing"):
        J.parse_liberty(tmp_path / "nothere.lib")


def test_g2_garbled_library_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    text = lib.read_text()
    cut = planted.write(tmp_path / "cut.lib", text[: len(text) // 2], "the library cut at half its length")
    with pytest.raises(J.CheckError):
        J.g2_sta(cut, tmp_path)
    with pytest.raises(J.CheckError):
        J.parse_liberty(cut)
    bad = planted.write(tmp_path / "bad.lib", text.replace('values ("', 'values ("0.1x, ', 1),
                        "a table value garbled to 0.1x")
    with pytest.raises(J.CheckError, match="not a number"):
        J.nand3_tables(J.parse_liberty(bad))


@pytest.fixture(scope="module")
def madeup_dcalc_text(tmp_path_factory):
    d = tmp_path_factory.mktemp("g2sta")
    lib = J.write_madeup_lib(d / "m.lib", _bilinear)
    J.g2_sta(lib, d, temp=150, library="madeup")
    return (d / "g2_dcalc.log").read_text()


def _first_line_with(text, start, new):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(start))
    lines[k] = new(lines[k]) if callable(new) else new
    return "\n".join(lines) + "\n"


DCALC_GARBLES = {
    "delay garbled": (lambda t: t.replace("Delay = ", "Delay = x", 1), "not understood"),
    "slew label garbled": (lambda t: t.replace("Slew = ", "Slow = ", 1), "not understood"),
    "cut short": (lambda t: t[: len(t) // 2], ""),
    "arc not inverting": (lambda t: t.replace("A ^ -> Y v", "A ^ -> Y ^", 1), "not inverting"),
    "a warning line": (lambda t: t.replace("Arc type: combinational", "Arc type: combinational\n"
                                           "Warning: something sta might say", 1), "not understood"),
    "an unknown line": (lambda t: t.replace("PVT scale factor", "Some new line\nPVT scale factor", 1),
                        "not understood"),
    "no end line": (lambda t: t.replace("SIMCHECK-END", ""), "SIMCHECK-END"),
    "a line after the end": (lambda t: t + "Cell: sky130_fd_sc_hd__nand3_1\n", "after SIMCHECK-END"),
    "looked up at another slew": (lambda t: _first_line_with(t, "------- input_net_transition",
                                                             "------- input_net_transition = 0.0124000"),
                                  "not the point's"),
    "looked up at another load": (lambda t: _first_line_with(t, "|       total_output_net_capacitance",
                                                             "|       total_output_net_capacitance = 0.0006400"),
                                  "not the point's"),
    "another temperature": (lambda t: t.replace("T = 150.0000000", "T = 100.0000000", 1), "T = 150"),
    "another library": (lambda t: t.replace("Library: madeup", "Library: other", 1), "library other"),
    "another cell": (lambda t: t.replace("Cell: sky130_fd_sc_hd__nand3_1", "Cell: sky130_fd_sc_hd__nand2_1", 1),
                     "nand2_1"),
    "positive sense": (lambda t: t.replace("Arc sense: negative_unate", "Arc sense: positive_unate", 1),
                       "positive_unate"),
    "PVT scale not 1": (lambda t: t.replace("PVT scale factor = 1.0000000", "PVT scale factor = 1.1000000", 1),
                        "PVT scale"),
    "a lookup line removed": (lambda t: _first_line_with(t, "|       total_output_net_capacitance", ""),
                              "no lookup"),
    "delay not the table value": (lambda t: _first_line_with(t, "Delay = ", "Delay = 0.9999999"), "table value"),
    "a point printed twice": (lambda t: t.replace("SIMCHECK-POINT 1 ", "SIMCHECK-POINT 0 ", 1), "point 0 printed"),
    "a point echoed at another slew": (lambda t: t.replace("SIMCHECK-POINT 1 0.028 ", "SIMCHECK-POINT 1 0.029 ", 1),
                                       "asked for"),
    "an arc printed twice": (lambda t: t.replace("B ^ -> Y v", "A ^ -> Y v", 1), "twice"),
}


def test_g2_sta_output_of_madeup_library_reads(madeup_dcalc_text):
    got = J.parse_dcalc(madeup_dcalc_text, J.G2_POINTS, temp=150, library="madeup")
    assert len(got) == len(J.G2_POINTS) * len(J.PINS) * len(J.KINDS)


@pytest.mark.parametrize("how", sorted(DCALC_GARBLES))
def test_g2_garbled_sta_output_fails(madeup_dcalc_text, how):
    """Every line the parser does not know, and every line that says something other than
    the lookup asked for, fails."""
    change, match = DCALC_GARBLES[how]
    bad = change(madeup_dcalc_text)
    assert bad != madeup_dcalc_text
    with pytest.raises(J.CheckError, match=match):
        J.parse_dcalc(bad, J.G2_POINTS, temp=150, library="madeup")


def test_g2_dcalc_parser_wants_the_points_asked_for(madeup_dcalc_text):
    with pytest.raises(J.CheckError):
        J.parse_dcalc(madeup_dcalc_text, len(J.G2_POINTS))
    with pytest.raises(J.CheckError, match="asked for"):
        J.parse_dcalc(madeup_dcalc_text, [(0.0124, 0.00063)] + J.G2_POINTS[1:])
    with pytest.raises(J.CheckError):
        J.parse_dcalc(madeup_dcalc_text, J.G2_POINTS[:-1])


def test_g2_garbled_ngspice_output_fails(tmp_path):
    out = "a_cell_fall         =  7.289503e-11 targ=  3.0e-10 trig=  2.2e-10\n"
    assert J.parse_meas(out, ["a_cell_fall"]) == {"a_cell_fall": 7.289503e-11}
    with pytest.raises(J.CheckError, match="missing"):
        J.parse_meas(out, ["a_cell_fall", "a_cell_rise"])
    with pytest.raises(J.CheckError, match="missing"):
        J.parse_meas(out.replace("7.289503e-11", "abc"), ["a_cell_fall"])
    with pytest.raises(J.CheckError, match="twice"):
        J.parse_meas(out + out, ["a_cell_fall"])


def test_g2_failed_ngspice_run_fails(tmp_path):
    """A deck that names a cell the netlist lacks: ngspice's error is a failed check. The same
    deck unchanged runs clean (the control)."""
    two = J.G2_POINTS[:2]
    deck = J.g2_deck("plain", 150, two)
    got = J.parse_g2_points(J.run_ngspice(deck, tmp_path, "control", temp_c=150), [0, 1], points=two)
    assert len(got) == 2 * len(J.PINS) * len(J.KINDS)
    assert deck.count(" sky130_fd_sc_hd__nand3_1\n") == 3
    bad = deck.replace(" sky130_fd_sc_hd__nand3_1\n", " sky130_fd_sc_hd__nokit_nand3_1\n", 1)
    bad = planted.first_line(tmp_path / "broken.sp", "instance xa names sky130_fd_sc_hd__nokit_nand3_1") + "\n" + bad
    with pytest.raises(J.CheckError, match="nokit"):
        J.run_ngspice(bad, tmp_path, "broken", temp_c=150)


def test_g2_run_at_another_temperature_fails(tmp_path):
    """The ngspice wrapper reads the temperature of every analysis: the deck filled for 150 C
    but judged as a 100 C run fails."""
    deck = J.g2_deck("plain", 150, J.G2_POINTS[:2])
    with pytest.raises(J.CheckError, match="TEMP = 150"):
        J.run_ngspice(deck, tmp_path, "t150", temp_c=100)


def _points_output(indices=(0, 1), low=0.001, high=1.799):
    """Made-up output of the G2 deck: each point's measurements between its two lines."""
    out = ["Circuit: made-up"]
    for k in range(len(indices)):
        out.append(f"SIMCHECK-POINT {k} 1.23e-11 6.3e-16")
        for p in "abc":
            for n, kd in enumerate(J.KINDS):
                out.append(f"{p}_{kd:20s}=  {(k + 1) * (n + 2) * 1.0e-11:e} targ=  1e-10 trig=  2e-10")
            out.append(f"{p}_low_end           =  {low:e}")
            out.append(f"{p}_high_end          =  {high:e}")
        out.append(f"SIMCHECK-POINT-END {k}")
    out.append("SIMCHECK-END")
    return "\n".join(out) + "\n"


def test_g2_points_output_is_read_per_point():
    pts = [(0, 0)] * 3 + [(0.0123, 0.00063)] + [(0, 0)] * 2 + [(0.0123, 0.00063)]
    assert len(J.parse_g2_points(_points_output(), [3, 6], points=pts)) == 24
    with pytest.raises(J.CheckError, match="ran at"):
        J.parse_g2_points(_points_output(), [3, 6], points=J.G2_POINTS)
    got = J.parse_g2_points(_points_output(), [3, 6])
    assert len(got) == 2 * 3 * 4
    assert got[(3, "A", "cell_rise")] == pytest.approx(2e-11)
    assert got[(6, "C", "fall_transition")] == pytest.approx(2 * 5 * 1e-11)


def _garble_first(text, name):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(name))
    lines[k] = lines[k].replace("=  ", "=  x", 1)
    return "\n".join(lines) + "\n"


def test_g2_garbled_points_output_fails():
    good = _points_output()
    bads = {
        "no end line": good.replace("SIMCHECK-POINT-END 1\n", ""),
        "a point missing": good.replace("SIMCHECK-POINT 1 ", "SIMCHECK-POINTX 1 "),
        "printed twice": good.replace("SIMCHECK-POINT 1 ", "SIMCHECK-POINT 0 ").replace("SIMCHECK-POINT-END 1", "SIMCHECK-POINT-END 0"),
        "garbled point line": good.replace("SIMCHECK-POINT 1 1.23e-11", "SIMCHECK-POINT 1 1.2x3e-11"),
        "a measurement missing": good.replace("b_cell_fall", "b_cell_fal", 1),
        "a garbled value": _garble_first(good, "c_rise_transition"),
        "cut short": good[: len(good) // 2],
    }
    for what, text in bads.items():
        with pytest.raises(J.CheckError):
            J.parse_g2_points(text, [0, 1])
            pytest.fail(f"read despite {what}")
    with pytest.raises(J.CheckError, match="did not settle"):
        J.parse_g2_points(_points_output(low=0.05), [0, 1])
    with pytest.raises(J.CheckError, match="did not settle"):
        J.parse_g2_points(_points_output(high=1.7), [0, 1])


# ----------------------------------------------------------------------------- corner and netlist


def _header(name="savt_hd__tt_150C_1v80", oc="tt_150C_1v80", temp=150, volt=1.8, nom_t=150,
            nom_v=1.8, default="tt_150C_1v80", extra=""):
    return (f'library ("{name}") {{\n  nom_temperature : {nom_t};\n  nom_voltage : {nom_v};\n'
            f'  operating_conditions ("{oc}") {{\n    process : 1.0;\n    temperature : {temp};\n'
            f'    voltage : {volt};\n  }}\n{extra}  default_operating_conditions : "{default}";\n}}\n')


def test_library_corner_reads_the_written_libraries():
    for corner, kind in J.LIBRARIES:
        path = J.library_path(corner, kind)
        try:
            assert J.library_corner(J.parse_liberty(path), corner) == J.CORNERS[corner][1]
        except J.CheckError as e:
            pytest.fail(f"{path}: {e}", pytrace=False)


def test_library_corner_catches_a_library_of_another_temperature(tmp_path):
    def check(text, corner="hot150"):
        p = tmp_path / "h.lib"
        p.write_text(text)
        return J.library_corner(J.parse_liberty(p), corner)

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
        with pytest.raises(J.CheckError, match="h.lib"):
            check(text)
            pytest.fail(f"accepted despite {what}")
    # the hot150 library read as tt100, and a corner that does not exist
    with pytest.raises(J.CheckError, match="tt100"):
        check(_header(), "tt100")
    with pytest.raises(J.CheckError, match="nokit"):
        check(_header(), "nokit")


def test_written_library_read_as_the_other_corner_fails():
    """Each written library named for the other corner: its operating_conditions give it away,
    and the message names the library."""
    for corner, kind in J.LIBRARIES:
        path = J.library_path(corner, kind)
        other = next(c for c in J.CORNERS if c != corner)
        with pytest.raises(J.CheckError, match=path.name):
            J.library_corner(J.parse_liberty(path), other)


def test_ports_are_connected_by_name(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text("* made-up\n.subckt sky130_fd_sc_hd__nand3_1 Y VPWR C\n+ B VNB A VGND VPB\n"
                   "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    ports, line = J.subckt_ports(net)
    assert line == 2 and ports == ["Y", "VPWR", "C", "B", "VNB", "A", "VGND", "VPB"]
    assert J.instance_nodes(ports, "in", "vpwr", "vpwr", "ya") == "ya vpwr vpwr vpwr vgnd in vgnd vpwr"
    for kind in J.NETLIST_KINDS:
        try:
            path, ports, _ = J.cell_ports(kind)
        except J.CheckError as e:
            pytest.fail(f"{kind} netlist: {e}", pytrace=False)
        nodes = J.instance_nodes(ports, "in", "vpwr", "vpwr", "ya").split()
        assert dict(zip(ports, nodes)) == {"A": "in", "B": "vpwr", "C": "vpwr", "VGND": "vgnd",
                                           "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Y": "ya"}, path


def test_netlist_with_a_port_missing_or_no_cell_fails(tmp_path, monkeypatch):
    net = tmp_path / "n.spice"
    net.write_text(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(J.CheckError, match=r"n\.spice:1: .* ports"):
        J.subckt_ports(net)
    net.write_text(".subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(J.CheckError, match="no .subckt"):
        J.subckt_ports(net)
    net.write_text(".subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y\n.ends\n" * 2)
    with pytest.raises(J.CheckError, match="second"):
        J.subckt_ports(net)
    monkeypatch.setattr(J, "EXTRACTED_NETLIST", tmp_path / "gone.spice")
    with pytest.raises(J.CheckError, match="extracted netlist .*gone.spice is missing"):
        J.g2_deck("extracted", 150, J.G2_POINTS[:1])
    with pytest.raises(J.CheckError, match="nokit"):
        J.netlist_path("nokit")
