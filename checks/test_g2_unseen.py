"""G2, unseen points (the specification, section 5.3; issue 2, item 8).

Direct transistor-level ngspice runs of sky130_fd_sc_hd__nand3_1 at 150 C (the kit's netlist,
tt models, checks/decks/g2_nand3_point.sp) at the fixed points judge_sim.G2_POINTS, none on the
written grid, against OpenSTA's report_dcalc of lib/hd_hot150_plain.lib (tcl/g2_dcalc.tcl):
per table kind, the worst error over arcs A, B, C -> Y and every point is at most 5 % or 2 ps,
whichever is larger.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402

LIB = J.REPO / "lib" / "hd_hot150_plain.lib"


def _bilinear(pin, kind, s, c):
    """A made-up table value (ns) exact under bilinear interpolation, distinct per arc and kind."""
    return 0.01 + (1 + J.PINS.index(pin)) * 0.1 * s + (1 + J.KINDS.index(kind)) * 2.0 * c + 0.3 * s * c


@pytest.fixture(scope="module")
def g2_run():
    """The gate's own run: sta on the written library and ngspice at every point."""
    try:
        lib = J.parse_liberty(LIB)
        tables = J.nand3_tables(lib)
        if tables is None:
            raise J.CheckError(f"{LIB}: no cell {J.CELL}")
        if abs(J.nom_temperature(lib) - 150.0) > 1e-9:
            raise J.CheckError(f"{LIB}: nom_temperature is not 150")
        J.g2_check_points(tables)
        folder = J.run_folder("g2")
        sta = J.g2_sta(LIB, folder)

        def one(k):
            s, c = J.G2_POINTS[k]
            return k, J.g2_sim_point(s, c, folder, f"g2_p{k}")

        sim = {}
        with ThreadPoolExecutor(max_workers=2) as ex:  # at most 2 ngspice processes
            for k, vals in ex.map(one, range(len(J.G2_POINTS))):
                for (pin, kind), v in vals.items():
                    sim[(k, pin, kind)] = v
        res = J.g2_judge(sim, sta)
        lines = [f"G2 run {folder.relative_to(J.REPO)}: {LIB.relative_to(J.REPO)} "
                 f"(sha256 {J.sha256_file(LIB)[:12]}, savt run {J.savt_runs(LIB)}) against ngspice at 150 C"]
        for kind in J.KINDS:
            w, ok = res[kind]
            p, pin, _ = w["key"]
            s, c = J.G2_POINTS[p]
            lines.append(f"{kind}: worst {pin}->Y at ({s} ns, {c} pF): sim {w['sim'] * 1e12:.2f} ps, "
                         f"sta {w['sta'] * 1e12:.2f} ps, error {w['err'] * 1e12:+.2f} ps "
                         f"({w['rel'] * 100:+.2f} %), limit {w['limit'] * 1e12:.2f} ps -> "
                         f"{'pass' if ok else 'FAIL'}")
        (folder / "g2-summary.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return dict(res=res, sim=sim, sta=sta, folder=folder, text="\n".join(lines))
    except J.CheckError as e:
        pytest.fail(f"G2 cannot run: {e}", pytrace=False)


def test_g2_gate_on_written_library(g2_run):
    bad = [k for k, (_, ok) in g2_run["res"].items() if not ok]
    assert not bad, "G2 fails for " + ", ".join(bad) + "\n" + g2_run["text"]


def test_g2_points_are_off_the_written_grid_and_reach_the_last_intervals():
    try:
        tables = J.nand3_tables(J.parse_liberty(LIB))
    except J.CheckError as e:
        pytest.fail(str(e), pytrace=False)
    assert tables is not None, f"{LIB}: no {J.CELL}"
    J.g2_check_points(tables)  # raises on a point on the grid or no point in a last interval
    assert len(J.G2_POINTS) >= 6


def test_g2_point_list_check_catches_a_point_on_the_grid_and_a_missing_last_interval(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    tables = J.nand3_tables(J.parse_liberty(lib))
    J.g2_check_points(tables)
    on_grid = J.G2_POINTS[:-1] + [(J.KIT_SLEWS_NS[3], 0.0021)]
    with pytest.raises(J.CheckError, match="lies on the written grid"):
        J.g2_check_points(tables, on_grid)
    no_last = [(s, c) for s, c in J.G2_POINTS if s < 1.0]
    with pytest.raises(J.CheckError, match="last slew interval"):
        J.g2_check_points(tables, no_last)
    no_last = [(s, c) for s, c in J.G2_POINTS if c < 0.06]
    with pytest.raises(J.CheckError, match="last load interval"):
        J.g2_check_points(tables, no_last)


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
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(J.CheckError):
        J.g2_sta(cut, tmp_path)
    with pytest.raises(J.CheckError):
        J.parse_liberty(cut)
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('values ("', 'values ("0.1x, ', 1))
    with pytest.raises(J.CheckError, match="not a number"):
        J.nand3_tables(J.parse_liberty(bad))


def test_g2_garbled_sta_output_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    J.g2_sta(lib, tmp_path)
    text = (tmp_path / "g2_dcalc.log").read_text()
    n = len(J.G2_POINTS)
    J.parse_dcalc(text, n)
    with pytest.raises(J.CheckError, match="cannot read"):
        J.parse_dcalc(text.replace("Delay = ", "Delay = x", 1), n)
    with pytest.raises(J.CheckError, match="no "):
        J.parse_dcalc(text.replace("Slew = ", "Slow = ", 1), n)
    with pytest.raises(J.CheckError, match="no "):
        J.parse_dcalc(text[: len(text) // 2], n)
    with pytest.raises(J.CheckError, match="not inverting"):
        J.parse_dcalc(text.replace("A ^ -> Y v", "A ^ -> Y ^", 1), n)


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
    """A deck that names a device the kit lacks: ngspice's error is a failed check."""
    deck = J.fill("g2_nand3_point.sp", dict(pdk_root=J.pdk_root(), slew_ns="0.035", load_pf="0.0021",
                                            t2_ns="3", temp_c=150, tstop_ns="6", tend_ns="5.9",
                                            maxstep_ns="0.0005"))
    deck = deck.replace("sky130_fd_sc_hd__nand3_1\n", "sky130_fd_sc_hd__nokit_nand3_1\n")
    with pytest.raises(J.CheckError):
        J.run_ngspice(deck, tmp_path, "broken")
