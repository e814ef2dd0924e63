"""G1, kit median (the specification, section 5.2).

work/lib/hd_tt100_plain.lib and work/lib/hd_tt100_extracted.lib against the kit's hd
sky130_fd_sc_hd__tt_100C_1v80.lib nand3_1 tables: the median |error| over every table value
(cell_rise, cell_fall, rise_transition, fall_transition of A, B, C -> Y at every kit grid
point) is at most 25 % for the plain netlist and 10 % for the extracted one. The written grid
may hold more points; the comparison is at the kit's index values, each of which must be on the
written grid. If the extracted nand3_1 missed, it is left out of the extracted library and
MISSES.md must name it with its measured error. Writes work/reports/g1-kit-median.txt (`make reports` copies it into reports/).
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402
import planted  # noqa: E402

LIBS = {k: J.REPO / "work" / "lib" / f"hd_tt100_{k}.lib" for k in ("plain", "extracted")}
REPORT = J.REPORTS / "g1-kit-median.txt"


def _kit_tables():
    kit = J.kit_liberty()
    t = J.nand3_tables(J.parse_liberty(kit))
    if t is None:
        raise J.CheckError(f"{kit}: no cell {J.CELL}")
    return kit, t


@pytest.fixture(scope="module")
def g1_run():
    """Both libraries judged once; the report written with whatever could be measured."""
    out = {}
    lines = ["G1 kit median (the specification, section 5.2): savt's tt100 nand3_1 tables against",
             "the kit's sky130_fd_sc_hd__tt_100C_1v80.lib nand3_1 tables, median |error| over",
             "4 tables x 3 arcs (A, B, C -> Y) x every kit grid point. Written by checks/test_g1_kit.py.",
             ""]
    try:
        kit, kit_tables = _kit_tables()
    except J.CheckError as e:
        pytest.fail(f"G1 cannot read the kit's tables: {e}", pytrace=False)
    for kind, path in LIBS.items():
        bound = J.G1_BOUND[kind]
        try:
            r = J.g1_library(path, kind, kit_tables, J.REPO / "MISSES.md")
            out[kind] = r
            if r["missing"]:
                lines.append(f"{kind}: {path.relative_to(J.REPO)} holds no nand3_1; MISSES.md: {r['row'].strip()}")
                continue
            med, ok, w = r["med"], r["ok"], r["worst"]
            lines.append(f"{kind}: {path.relative_to(J.REPO)} (sha256 {J.sha256_file(path)[:12]}, "
                         f"library {r['lib'].name()}, savt run {J.savt_runs(path)}): median |error| "
                         f"{med * 100:.2f} % over {r['n']} values, limit {bound * 100:.0f} % -> "
                         f"{'pass' if ok else 'FAIL'}")
            lines.append(f"  worst single value: {w['pin']}->Y {w['kind']} at ({w['slew'] * 1e9:.4g} ns, "
                         f"{w['load'] * 1e12:.4g} pF): {w['err'] * 100:+.1f} %")
            for (pin, k), m in sorted(r["per"].items()):
                lines.append(f"  {pin}->Y {k:16s} median |error| {m * 100:6.2f} %")
        except J.CheckError as e:
            out[kind] = dict(error=str(e))
            lines.append(f"{kind}: cannot be judged: {e}")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_g1_gate(g1_run, kind):
    r = g1_run[kind]
    if "error" in r:
        pytest.fail(f"G1 {kind}: {r['error']}", pytrace=False)
    if r["missing"]:
        # it stands on MISSES.md with a measured error beyond its bound (g1_library checked)
        if kind == "plain":
            pytest.fail("the plain tt100 library holds no nand3_1", pytrace=False)
        return
    assert r["ok"], f"G1 {kind}: median |error| {r['med'] * 100:.2f} % > {J.G1_BOUND[kind] * 100:.0f} %"


# ----------------------------------------------------------------------------- the judge


def _tables(value, slews=J.KIT_SLEWS_NS, loads=J.KIT_LOADS_PF):
    """In-memory tables (seconds, farads) of a made-up value(pin, kind, i, j) in ns."""
    out = {}
    for pin in J.PINS:
        for kind in J.KINDS:
            vals = [[value(pin, kind, i, j) * 1e-9 for j in range(len(loads))] for i in range(len(slews))]
            out[(pin, kind)] = J.Table([s * 1e-9 for s in slews], [c * 1e-12 for c in loads], vals,
                                       f"made-up {pin} {kind}")
    return out


def _kitlike(pin, kind, i, j):
    return 0.02 + 0.03 * i + 0.05 * j + 0.001 * J.PINS.index(pin) + 0.002 * J.KINDS.index(kind)


KIT = _tables(_kitlike)


def _scaled(err):
    return _tables(lambda p, k, i, j: _kitlike(p, k, i, j) * (1 + err))


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [1, -1])
def test_g1_just_past_the_bound_each_side(kind, sign):
    bound = J.G1_BOUND[kind]
    over = J.g1_verdict(J.g1_errors(_scaled(sign * (bound + 0.001)), KIT), bound)
    under = J.g1_verdict(J.g1_errors(_scaled(sign * (bound - 0.001)), KIT), bound)
    assert over[1] is False and abs(over[0] - (bound + 0.001)) < 1e-9
    assert under[1] is True and abs(under[0] - (bound - 0.001)) < 1e-9


def test_g1_median_both_orders():
    """The median, not the least or the greatest: unequal inputs in both orders."""
    xs = [0.05, 0.30, 0.10, 0.50, 0.02]
    assert J.median(xs) == 0.10 and J.median(list(reversed(xs))) == 0.10
    assert J.median([0.4, 0.1, 0.2, 0.3]) == pytest.approx(0.25)
    assert J.median([0.3, 0.2, 0.1, 0.4]) == pytest.approx(0.25)
    # through the gate: 60 % of values at 5 %, 40 % at 50 %: the median passes, the greatest
    # would fail; 60 % at 30 %, 40 % at 0 %: the median fails, the least would pass
    for lo, hi, passes in ((0.05, 0.50, True), (0.30, 0.0, False)):
        for order in (0, 1):
            w = _tables(lambda p, k, i, j: _kitlike(p, k, i, j) *
                        (1 + ((lo if (i * 7 + j) % 5 < 3 else hi) if order == 0 else
                              (lo if (i * 7 + j) % 5 >= 2 else hi))))
            med, ok = J.g1_verdict(J.g1_errors(w, KIT), 0.25)
            assert ok is passes, (lo, hi, order, med)


def test_g1_single_table_fails_while_the_rest_pass():
    """The other eleven tables sit near the middle so that one table decides the median."""
    def err_for(bad):
        def e(p, k, i, j):
            if (p, k) == ("B", "fall_transition"):
                return 0.40 if bad else 0.05
            return 0.05 if (i * 7 + j) < 25 else 0.40   # 25 of 49 values low in each table
        return e
    for bad, passes in ((False, True), (True, False)):
        e = err_for(bad)
        w = _tables(lambda p, k, i, j: _kitlike(p, k, i, j) * (1 + e(p, k, i, j)))
        med, ok = J.g1_verdict(J.g1_errors(w, KIT), 0.25)
        assert ok is passes, (bad, med)
        if bad:
            per = J.g1_per_table(J.g1_errors(w, KIT))
            assert per[("B", "fall_transition")] == pytest.approx(0.40)


def test_g1_compares_at_kit_points_of_a_finer_grid():
    slews = sorted(set(J.KIT_SLEWS_NS) | {0.03, 1.0})
    loads = sorted(set(J.KIT_LOADS_PF) | {0.0009, 0.09})
    ki = {s: J.KIT_SLEWS_NS.index(s) for s in J.KIT_SLEWS_NS}
    kj = {c: J.KIT_LOADS_PF.index(c) for c in J.KIT_LOADS_PF}

    def v(p, k, i, j):
        s, c = slews[i], loads[j]
        if s in ki and c in kj:
            return _kitlike(p, k, ki[s], kj[c]) * 1.03
        return 99.0  # points between the kit's: not compared
    w = _tables(v, slews, loads)
    errs = J.g1_errors(w, KIT)
    assert len(errs) == 12 * 49
    assert J.g1_verdict(errs, 0.10) == (pytest.approx(0.03), True)


def test_g1_kit_point_missing_from_written_grid_fails():
    slews = list(J.KIT_SLEWS_NS)
    slews[5] = 0.7
    w = _tables(_kitlike, slews=slews)
    with pytest.raises(J.CheckError, match="not on the written grid"):
        J.g1_errors(w, KIT)
    loads = list(J.KIT_LOADS_PF)
    loads[-1] = 0.12
    w = _tables(_kitlike, loads=loads)
    with pytest.raises(J.CheckError, match="not on the written grid"):
        J.g1_errors(w, KIT)


def test_g1_table_missing_fails():
    w = dict(_scaled(0.01))
    del w[("C", "cell_rise")]
    with pytest.raises(J.CheckError, match="no cell_rise"):
        J.g1_errors(w, KIT)


# ----------------------------------------------------------------------------- input


def _madeup(pin, kind, s, c):
    return 0.02 + 0.2 * s + 3.0 * c + 0.001 * J.PINS.index(pin) + 0.002 * J.KINDS.index(kind)


def test_g1_reads_a_written_file_and_axes_either_way(tmp_path):
    a = J.nand3_tables(J.parse_liberty(J.write_madeup_lib(tmp_path / "a.lib", _madeup, temp=100.0)))
    b = J.nand3_tables(J.parse_liberty(J.write_madeup_lib(tmp_path / "b.lib", _madeup, temp=100.0,
                                                         swap_axes=True)))
    errs = J.g1_errors(a, b)
    assert max(abs(e["err"]) for e in errs) < 1e-9
    t = a[("C", "fall_transition")]
    assert t.at(6, 2) == pytest.approx(_madeup("C", "fall_transition", 1.5, J.KIT_LOADS_PF[2]) * 1e-9)


def test_g1_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.parse_liberty(tmp_path / "hd_tt100_plain.lib")
    p = J.write_madeup_lib(tmp_path / "m.lib", _madeup, temp=100.0)
    text = p.read_text()
    for n, (garbled, what) in enumerate([
        (text[: len(text) * 2 // 3], "cut at two thirds of its length"),
        (text.replace("index_2 (", "index_2 ((", 1), "a bracket doubled"),
        (text.replace('values ("', 'values ("1.0, ', 1), "a row of values made too long"),
        (text.replace("cell_fall (", "cell_fall", 1), "a cell_fall group without its bracket"),
        (text.replace('delay_model : "table_lookup";', ""), "delay_model removed"),
        (text.replace("          index_1 (", "          xindex_1 (", 1), "a table's index_1 renamed"),
    ]):
        assert garbled != text, what
        g = planted.write(tmp_path / f"g{n}.lib", garbled, what)
        with pytest.raises(J.CheckError):
            J.nand3_tables(J.parse_liberty(g))


def test_g1_errors_name_file_and_line(tmp_path):
    p = J.write_madeup_lib(tmp_path / "m.lib", _madeup, temp=100.0)
    lines = p.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if "values (" in l)
    lines[k] = lines[k].replace('values ("', 'values ("0.1x, ')
    planted.write(p, "\n".join(lines) + "\n", "a table value garbled to 0.1x")
    with pytest.raises(J.CheckError, match=rf"m\.lib:{k + 2}:"):
        J.nand3_tables(J.parse_liberty(p))


def test_g1_misses_row(tmp_path):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 "| G1 C-hd-nand3_1-tt100 extracted | median error 12.4 % | 10 % | slow |\n")
    line, err = J.misses_row(m, "extracted")
    assert err == 12.4
    m.write_text("| G1 C-hd-nand3_1-tt100 extracted | missed | 10 % | slow |\n".replace("10 %", "ten"))
    with pytest.raises(J.CheckError, match="no measured error"):
        J.misses_row(m, "extracted")
    m.write_text("| C-hd-a21oi_2-tt100 | not built | | |\n")
    with pytest.raises(J.CheckError, match="no row"):
        J.misses_row(m, "extracted")
    with pytest.raises(J.CheckError, match="missing"):
        J.misses_row(tmp_path / "none.md", "extracted")


def _misses(tmp_path, err="12.4"):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 f"| G1 C-hd-nand3_1-tt100 extracted | median error {err} % | 10 % | slow |\n")
    return m


def test_g1_library_left_out_and_on_misses(tmp_path):
    """An extracted library without nand3_1 passes only with the MISSES.md row and an error
    beyond the bound; a written nand3_1 is judged against its bound whatever MISSES.md says."""
    kit = J.nand3_tables(J.parse_liberty(J.write_madeup_lib(tmp_path / "k.lib", _madeup, temp=100.0)))
    lib = J.write_madeup_lib(tmp_path / "x.lib", _madeup, temp=100.0)
    empty = planted.write(tmp_path / "empty.lib",
                          lib.read_text().replace(f'cell ("{J.CELL}")', 'cell ("madeup_other_cell")'),
                          f"cell {J.CELL} renamed madeup_other_cell")
    r = J.g1_library(empty, "extracted", kit, _misses(tmp_path))
    assert r["missing"] and r["err"] == 12.4
    with pytest.raises(J.CheckError, match="within"):
        J.g1_library(empty, "extracted", kit, _misses(tmp_path, "9.9"))
    (tmp_path / "MISSES.md").write_text("| C-hd-a21oi_2-tt100 | not built | | |\n")
    with pytest.raises(J.CheckError, match="no row"):
        J.g1_library(empty, "extracted", kit, tmp_path / "MISSES.md")
    slow = J.write_madeup_lib(tmp_path / "slow.lib", lambda p, k, s, c: _madeup(p, k, s, c) * 1.101,
                              temp=100.0)
    r = J.g1_library(slow, "extracted", kit, _misses(tmp_path))
    assert not r["missing"] and r["ok"] is False
    r = J.g1_library(lib, "extracted", kit, _misses(tmp_path))
    assert r["ok"] is True and r["med"] < 1e-9


def test_g1_library_of_another_corner_fails(tmp_path):
    kit = J.nand3_tables(J.parse_liberty(J.write_madeup_lib(tmp_path / "k.lib", _madeup, temp=100.0)))
    hot = J.write_madeup_lib(tmp_path / "hot.lib", _madeup, temp=150.0)
    with pytest.raises(J.CheckError, match="nom_temperature"):
        J.g1_library(hot, "plain", kit, _misses(tmp_path))
