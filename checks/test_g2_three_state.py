"""G2 on a three-state output in the form of the specification's section 4.4 (checks/judge_g2.py
says how G2 measures and looks up each group kind):

- the library reader: a three_state_disable group holds cell_rise and cell_fall only (a
  transition table there, a full one or the kit's scalar one, is refused naming its file and
  line); the output pin's capacitance, rise_capacitance and fall_capacitance are read;
- the points: the external load X of the runs and of OpenSTA's set_load, chosen so that each
  lookup (X plus the pin's rise or fall capacitance) lies in the intended interval, just past
  each side refused;
- OpenSTA: every lookup at X plus the capacitance of the arc's output edge (made-up library,
  tables exact under bilinear interpolation), a disable arc with a delay and no slew, and the
  one warning it gives for the form let pass at the disable group's line only;
- the driving devices, from the netlist (the kit's and Magic's names differ), and the deck's
  saved currents naming them;
- the release itself on einvp_2 at 100 C (real ngspice, both netlist kinds): flat in load, its
  figures at the fastest and slowest written slews printed, and STEP_RELEASE fine enough.
"""
import dataclasses
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_g2 as G  # noqa: E402
import planted  # noqa: E402
from g2 import deck as g2_deck  # noqa: E402
from g2.devices import subckt_devices  # noqa: E402
import g2_testlibs as TL  # noqa: E402
from g2_testlibs import EINVP, MADEUP_CELLS, P, bilinear, table_span, with_output_caps, write_madeup  # noqa: E402
from shared import netlists  # noqa: E402
from shared.kit import kit_netlist  # noqa: E402
from shared.ngspice import ngspice_problems  # noqa: E402
from shared.tools import CheckError, session_folder, tool  # noqa: E402

CAPS = (0.00253, 0.00257)        # pF, made-up rise and fall capacitance of einvp_2's Z
CELLS = dict(MADEUP_CELLS, **{EINVP: with_output_caps(MADEUP_CELLS[EINVP], *CAPS)})


def _lib(tmp_path, cells=CELLS, name="z.lib"):
    return G.read_library(write_madeup(tmp_path / name, cells=cells), "hot150", "plain")


# --------------------------------------------------------------------------------------------
# The library reader


def test_output_capacitance_is_read_rise_and_fall(tmp_path):
    lib = _lib(tmp_path)
    c = lib.cells[EINVP]
    assert (c.cap_rise, c.cap_fall) == (pytest.approx(CAPS[0] * 1e-12), pytest.approx(CAPS[1] * 1e-12))
    assert all((x.cap_rise, x.cap_fall) == (0.0, 0.0) for n, x in lib.cells.items() if n != EINVP)
    text = (tmp_path / "z.lib").read_text()
    only = text.replace(f"      rise_capacitance : {CAPS[0]:.10g};\n      fall_capacitance : {CAPS[1]:.10g};\n", "")
    lib = G.read_library(planted.write(tmp_path / "c.lib", only, "einvp_2's Z rise_ and fall_capacitance removed"),
                         "hot150", "plain")
    assert lib.cells[EINVP].cap_rise == lib.cells[EINVP].cap_fall == pytest.approx(sum(CAPS) / 2 * 1e-12)


@pytest.mark.parametrize("change,match", [
    (lambda t: t.replace(f"      fall_capacitance : {CAPS[1]:.10g};\n", ""), r"z.lib:\d+: .* rise_capacitance without its pair"),
    (lambda t: t.replace(f"rise_capacitance : {CAPS[0]:.10g};", "rise_capacitance : -0.0024;"), r"z.lib:\d+: .*negative"),
    (lambda t: t.replace(f"rise_capacitance : {CAPS[0]:.10g};", "rise_capacitance : 0.00x4;"), r"z.lib:\d+: .*not a number"),
])
def test_output_capacitance_that_cannot_be_read_fails_naming_its_line(tmp_path, change, match):
    text = write_madeup(tmp_path / "z.lib", cells=CELLS).read_text()
    bad = change(text)
    assert bad != text
    (tmp_path / "z.lib").write_text(planted.first_line(tmp_path / "z.lib", "einvp_2's Z capacitance garbled") + "\n" + bad)
    lib = G.read_library(tmp_path / "z.lib", "hot150", "plain")
    assert list(lib.problems) == [EINVP]
    assert re.search(match, lib.problems[EINVP]), lib.problems[EINVP]


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("scalar", [False, True])
def test_a_disable_group_that_writes_a_transition_table_fails_naming_its_line(tmp_path, kind, scalar):
    """Section 4.4: a released output has no driven edge, so its group writes no transition
    table: a full one copied from the enable group, or the kit's scalar one of 0, is refused
    with the file and line of the table."""
    text = write_madeup(tmp_path / "m.lib", cells=CELLS).read_text()
    a, b = table_span(text, "three_state_enable", kind)
    table = ('        ' + kind + ' ("scalar") {\n          values ("0.0");\n        }\n') if scalar else text[a:b]
    c, _ = table_span(text, "three_state_disable", "cell_fall")
    bad = text[:c] + table + text[c:]
    path = planted.write(tmp_path / "bad.lib", bad, f"a {kind} table in einvp_2's three_state_disable group")
    lib = G.read_library(path, "hot150", "plain")
    line = 1 + bad[:c].count("\n") + 1                    # + the planted first line
    assert list(lib.problems) == [EINVP]
    msg = lib.problems[EINVP]
    assert msg.startswith(f"{path}:{line}: ") and f"writes a {kind} table" in msg and "section 4.4" in msg, msg


# --------------------------------------------------------------------------------------------
# The points: external loads whose lookups land in the intended intervals


def test_points_are_external_loads_whose_lookups_lie_mid_interval(tmp_path):
    lib = _lib(tmp_path)
    c = lib.cells[EINVP]
    plain = lib.cells[P + "nand3_1"]
    for (s, x), (s0, l0) in zip(c.points, plain.points):
        assert s == s0 and x > 0
        for e, cap in (("rise", CAPS[0]), ("fall", CAPS[1])):
            look = G.lookup_load(c, x, e)
            assert look == pytest.approx(x + cap)
            i, f = G.interval_position(c.loads, look * 1e-12)
            j, f0 = G.interval_position(plain.loads, l0 * 1e-12)
            assert i == j and 0.4 < f < 0.6, (x, e, i, j, f)
    G.check_points(c, c.points)


@pytest.mark.parametrize("f,passes", [(0.24, False), (0.76, False), (0.26, True), (0.74, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_lookup_near_a_grid_value_is_caught_on_each_side(tmp_path, f, passes, edge):
    """A point whose lookup with the rise (or fall) capacitance lies within a quarter of its
    load interval's end, on either side, fails, the other edge's lookup in the middle."""
    c = _lib(tmp_path).cells[EINVP]
    i, other = 4, ("fall" if edge == "rise" else "rise")
    target = c.loads[i] * (c.loads[i + 1] / c.loads[i]) ** f
    mid = (c.loads[i] * c.loads[i + 1]) ** 0.5
    x = mid - 0.0025e-12
    c = dataclasses.replace(c, **{f"cap_{edge}": target - x, f"cap_{other}": mid - x})
    pt = (c.points[1][0], x * 1e12)
    if passes:
        G.check_point(c, pt)
    else:
        with pytest.raises(CheckError, match=f"lookup at .* the pin's {edge}_capacitance.* too near"):
            G.check_point(c, pt)


def test_an_external_load_not_positive_fails(tmp_path):
    c = _lib(tmp_path).cells[EINVP]
    with pytest.raises(CheckError, match="external load that is not positive"):
        G.check_point(c, (c.points[0][0], -0.0001))
    # A pin capacitance above some load index values: the points go to the intervals above it
    # (no net is looked up below the pin's own capacitance) and pass; one above all but two
    # index values leaves no three to place them in.
    above = [x for x in c.loads if x > 0.02e-12]
    assert 3 <= len(above) < len(c.loads)
    mid = dataclasses.replace(c, cap_rise=0.02e-12, cap_fall=0.019e-12)
    pts = G.cell_points(mid.slews, mid.loads, mid.where, (mid.cap_rise, mid.cap_fall))
    G.check_points(mid, pts)
    assert all(c_pf * 1e-12 + 0.019e-12 > above[0] for _, c_pf in pts), pts
    big = dataclasses.replace(c, cap_rise=c.loads[-3], cap_fall=c.loads[-3])
    with pytest.raises(CheckError, match="G2 needs 3 of each"):
        G.cell_points(big.slews, big.loads, big.where, (big.cap_rise, big.cap_fall))


# --------------------------------------------------------------------------------------------
# OpenSTA: lookups at X plus the edge's capacitance; a disable arc's delay and no slew


@pytest.fixture(scope="module")
def caps_sta(tmp_path_factory):
    d = tmp_path_factory.mktemp("g2capsta")
    lib = G.read_library(write_madeup(d / "z.lib", cells=CELLS), "hot150", "plain")
    res = G.run_sta(lib, d / "sta")
    return lib, res, G.disable_warnings(res.log.read_text(), lib)[0]


def test_sta_looks_up_at_the_external_load_plus_the_edges_capacitance(caps_sta):
    lib, res, _ = caps_sta
    names = list(lib.cells)
    c = lib.cells[EINVP]
    ci = names.index(EINVP)
    n = 0
    for g in c.groups:
        for ki, kind in enumerate(G.KINDS):
            if kind not in g.kinds:
                continue
            edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
            for k, (s, x) in enumerate(c.points):
                want = bilinear(ci, g.index, ki, s, G.lookup_load(c, x, edge))
                assert res.values[(EINVP, g.index, kind, k)] * 1e9 == pytest.approx(want, abs=2e-6), (g.key, kind, k)
                n += 1
    assert n == (4 + 4 + 2) * G.POINTS_PER_CELL


def _in_first_arc(text, arc, old, new):
    """text with the first `old` after the first arc line `arc` made `new`."""
    i = text.index(arc + "\n")
    j = text.index(old, i)
    return text[:j] + new + text[j + len(old):]


def _lookup_as(text, arc, cap_pf):
    """The first load lookup of the first arc `arc` printed as the point's external load plus
    cap_pf."""
    i = text.index(arc + "\n")
    j = text.index("|       total_output_net_capacitance = ", i)
    k = text.index("\n", j)
    x = float(text[j:k].split("=")[1]) - (CAPS[0] if arc.endswith(("^", "Z1", "0Z")) else CAPS[1])
    return text[:j] + f"|       total_output_net_capacitance = {x + cap_pf:.7f}" + text[k:]


@pytest.mark.parametrize("how,change,match", [
    ("a rise lookup without the pin's capacitance", lambda t: _lookup_as(t, "TE v -> Z 0Z", 0.0),
     "not the point's .* rise_capacitance"),
    ("a fall lookup with the rise capacitance", lambda t: _lookup_as(t, "TE v -> Z 1Z", CAPS[0]),
     "not the point's .* fall_capacitance"),
    ("an enable fall lookup with the rise capacitance", lambda t: _lookup_as(t, "TE ^ -> Z Z0", CAPS[0]),
     "not the point's .* fall_capacitance"),
    ("a slew in a disable arc", lambda t: _in_first_arc(t, "TE v -> Z 0Z", "\nDriver waveform slew",
                                                         "\nSlew = 0.0100000\nDriver waveform slew"),
     "a slew of a three_state_disable arc"),
    ("a disable arc's driver slew not 0", lambda t: _in_first_arc(
        t, "TE v -> Z 1Z", "Driver waveform slew = 0.0000000", "Driver waveform slew = 0.0100000"),
     "driver waveform slew is not 0"),
])
def test_garbled_three_state_sta_output_fails(caps_sta, how, change, match):
    lib, _, text = caps_sta
    bad = change(text)
    assert bad != text, how
    with pytest.raises(CheckError, match=match):
        G.parse_dcalc(bad, lib.cells.values(), temp=150, library=lib.name)


def test_only_the_disable_groups_missing_transition_warning_passes(caps_sta):
    lib, res, _ = caps_sta
    raw = res.log.read_text()
    assert len(res.warnings) == 2
    (line,) = lib.disable_lines
    kept, passed = G.disable_warnings(raw, lib)
    assert passed == res.warnings and "Warning" not in kept
    for bad in (raw.replace(f"line {line},", f"line {line + 1},", 1),
                raw.replace(f"{lib.path} line", "/elsewhere/z.lib line", 1),
                raw.replace("missing rise_transition.", "missing cell_rise.", 1)):
        kept, passed = G.disable_warnings(bad, lib)
        assert len(passed) == 1 and "Warning" in kept
        with pytest.raises(CheckError, match="not understood"):
            G.parse_dcalc(kept, lib.cells.values(), temp=150, library=lib.name)


# --------------------------------------------------------------------------------------------
# The driving devices, from the netlist


def test_driving_devices_of_the_kits_einvp_2():
    net = kit_netlist()
    assert sorted(d for d, _ in G.driving_devices(net, EINVP, "Z", "nfet")) == ["X4", "X9"]
    assert sorted(d for d, _ in G.driving_devices(net, EINVP, "Z", "pfet")) == ["X2", "X6"]


def test_driving_devices_of_magics_einvp_2_have_the_kits_connections():
    """Magic names the devices otherwise: the ones found have the kit's gates and number."""
    net = netlists.LAYOUT / f"{EINVP}.spice"
    if not net.is_file():
        pytest.fail(f"{net}: Magic's extraction of einvp_2 is missing (run `make layout`)", pytrace=False)
    devs = {d[0]: d for d in subckt_devices(net, EINVP)}
    for drive in ("nfet", "pfet"):
        got = G.driving_devices(net, EINVP, "Z", drive)
        assert len(got) == 2 and all(devs[d][2] == "A" for d, _ in got), got


NET = """* made-up test netlist
.subckt {cell} A TE VGND VNB VPB VPWR Z
X17 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X12 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 p1 A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 VPWR nte p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Z VGND 0.1f
{extra}.ends
"""


@pytest.mark.parametrize("extra,drive,match", [
    ("M1 Z A VGND VNB nmos w=1 l=1\n", "nfet", r"n.spice:\d+: .*cannot read element line"),
    ("X9 Z A VGND sky130_fd_sc_hd__inv_1\n", "nfet", "cannot read element line"),
    ("X9 Z A VGND VNB sky130_fd_pr__res_generic_po w=1 l=1\n", "nfet", "neither a kit nfet nor a kit pfet"),
    (".subckt inner a b\n", "nfet", "a .subckt inside"),
])
def test_a_netlist_the_device_reader_cannot_read_fails(tmp_path, extra, drive, match):
    net = tmp_path / "n.spice"
    net.write_text(NET.format(cell=EINVP, extra=extra))
    with pytest.raises(CheckError, match=match):
        G.driving_devices(net, EINVP, "Z", drive)


def test_devices_are_found_by_connection_and_named_in_the_deck(tmp_path, monkeypatch):
    net = tmp_path / f"{EINVP}.spice"
    net.write_text(NET.format(cell=EINVP, extra=""))
    assert G.driving_devices(net, EINVP, "Z", "nfet") == [("X17", "sky130_fd_pr__nfet_01v8")]
    assert G.driving_devices(net, EINVP, "z", "pfet") == [("X3", "sky130_fd_pr__pfet_01v8_hvt")]
    net.write_text(NET.format(cell=EINVP, extra="").replace("X17 Z A n1", "X17 n0 A n1"))
    with pytest.raises(CheckError, match="no nfet with drain or source on its output Z"):
        G.driving_devices(net, EINVP, "Z", "nfet")
    net.write_text(NET.format(cell=EINVP, extra=""))
    monkeypatch.setattr(netlists, "LAYOUT", tmp_path)
    lib = _lib(tmp_path, cells={EINVP: CELLS[EINVP]})
    deck, _ = G.make_deck(G.make_plan(lib, kind="extracted"))
    saves = sorted({ln for ln in deck.splitlines() if ln.startswith("save @")})
    # the disable copies are jobs 3 (A=0: 1 -> Z, the pfet) and 4 (A=1: 0 -> Z, the nfet)
    assert saves == ["save @m.x0_3.x3.msky130_fd_pr__pfet_01v8_hvt[id]",
                     "save @m.x0_4.x17.msky130_fd_pr__nfet_01v8[id]"], saves


# --------------------------------------------------------------------------------------------
# The release on einvp_2 (real ngspice, 100 C)

SLOW, FAST = 1.5, 0.01            # ns, the kit's einvp_2 slew axis' ends
LOADS = (0.0005, 0.1)             # pF, external


def release_plan(kind):
    """einvp_2's disable group alone, at the fastest and slowest written slews, each at a small
    and a large external load."""
    lib = G.read_library(write_madeup(session_folder("g2-release") / "z.lib", cells={EINVP: CELLS[EINVP]}),
                         "hot150", "plain")
    c = lib.cells[EINVP]
    g = next(x for x in c.groups if x.ttype == "three_state_disable")
    c = dataclasses.replace(c, groups=[dataclasses.replace(g, index=0)],
                            points=[(s, x) for s in (FAST, SLOW) for x in LOADS])
    return G.Plan(kind, 100.0, lib.path, [c], G.group_jobs(c, c.groups[0]))


RUNS = {}


def release_run(kind):
    if kind not in RUNS:
        try:
            RUNS[kind] = G.run_sim(release_plan(kind), session_folder("g2-release"), f"release_{kind}")
        except CheckError as e:
            RUNS[kind] = e
    if isinstance(RUNS[kind], CheckError):
        pytest.fail(f"the release run of einvp_2 ({kind}) cannot run: {RUNS[kind]}", pytrace=False)
    return RUNS[kind]


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_release_of_einvp_2_is_flat_in_load(kind):
    r = release_run(kind)
    rel, ab = G.STEP_CHECK
    got = {}
    for kd in ("cell_rise", "cell_fall"):
        for si, s in enumerate((FAST, SLOW)):
            small, large = (r.reference(EINVP, 0, kd, 2 * si + li)[0] for li in (0, 1))
            assert abs(large - small) <= max(rel * abs(small), ab), (kd, s, small, large)
            got[(kd, s)] = small
    print(f"\neinvp_2 ({kind}, 100 C, run folder {session_folder('g2-release').name}): release delay "
          + ", ".join(f"{'0->Z' if kd == 'cell_rise' else '1->Z'} at {s} ns {v * 1e12:.2f} ps" for (kd, s), v in got.items()))
    currents = [lv for key, lv in r.levels.items()]
    print("  driving current before the edge " + ", ".join(sorted({f'{a * 1e6:.2f} uA' for a, _ in currents})))
    # 1 -> Z waits for TE's inner inverter to turn the series pfet off (the kit facts note)
    assert got[("cell_fall", FAST)] > got[("cell_rise", FAST)] > 0
    assert got[("cell_fall", SLOW)] > got[("cell_fall", FAST)] and got[("cell_rise", SLOW)] > got[("cell_rise", FAST)]


def test_release_step_halved_moves_no_value(tmp_path, monkeypatch):
    """STEP_RELEASE is fine enough: the plain release run again with it (and the load's step)
    halved moves no value by more than STEP_CHECK."""
    base = release_run("plain")
    monkeypatch.setattr(g2_deck, "STEP_RELEASE", g2_deck.STEP_RELEASE / 2)
    monkeypatch.setattr(g2_deck, "STEP_PER_EDGE", 2 * g2_deck.STEP_PER_EDGE)
    fine = G.run_sim(release_plan("plain"), tmp_path, "half_step")
    assert set(fine.values) == set(base.values)
    rel, ab = G.STEP_CHECK
    for key, v in base.values.items():
        assert abs(fine.values[key] - v) <= max(rel * abs(fine.values[key]), ab), (
            f"{key}: {v * 1e12:.4f} ps at the check's step, {fine.values[key] * 1e12:.4f} ps at half")


def test_a_deck_naming_a_device_that_is_not_there_fails(tmp_path):
    """The release deck with one saved current renamed to a device the cell lacks: ngspice's
    complaint fails the run (the same deck unchanged ran clean in release_run)."""
    release_run("plain")
    deck = (session_folder("g2-release") / "release_plain.sp").read_text()
    bad = deck.replace(".x4.msky130_fd_pr__nfet_01v8[id]", ".x44.msky130_fd_pr__nfet_01v8[id]")
    assert bad != deck
    path = planted.write(tmp_path / "dev.sp", bad, "a saved drain current renamed to device x44")
    p = G.run_process([tool("ngspice"), "-b", path.name], tmp_path, "dev", timeout=300)
    assert ngspice_problems(p.returncode, p.stdout, p.stderr, 100)


def test_new_form_copy_of_the_written_library(tmp_path):
    """g2_testlibs.new_form (the planted cases' base): the disable group without transition
    tables and Z with capacitance, every other cell as written; a library in that form comes
    back unchanged."""
    from conftest import LIB
    path = LIB / "hd_tt100_plain.lib"
    if not path.is_file():
        pytest.fail(f"{path}: the written library is missing (run `make all`)", pytrace=False)
    text = path.read_text()
    new = TL.new_form(text)
    assert TL.new_form(new) == new
    assert new.replace(new[slice(*TL.cell_span(new))], "") == text.replace(text[slice(*TL.cell_span(text))], "")
    lib = G.read_library(planted.write_control(tmp_path / "n.lib", new, "a copy in the form of section 4.4"),
                         "tt100", "plain")
    c = lib.cells[EINVP]
    assert c.cap_rise > 0 and c.cap_fall > 0
    assert [g.kinds for g in c.groups if g.ttype == "three_state_disable"] == [("cell_rise", "cell_fall")]
