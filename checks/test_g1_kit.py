"""G1, kit median (the specification, section 5.2), on every cell of the written tt100 libraries.

work/lib/hd_tt100_{plain,extracted}.lib and the per-cell work/lib/tt100/{plain,extracted}/<cell>.lib
against the kit's hd sky130_fd_sc_hd__tt_100C_1v80.lib: per cell and per library, the median
|error| over every compared table value is at most 25 % (plain) and 10 % (extracted). Each
timing group is matched to the kit's group by related_pin, timing_type and timing_sense; its
cell_rise, cell_fall, rise_transition and fall_transition are compared at every kit grid point
(each kit index value must be on the written grid). The kit writes the rise_transition and
fall_transition of einvp_2's three_state_disable group as scalars 0: those are not compared
(savt's disable group holds cell_rise and cell_fall only, the specification, section 4.4),
and the report says so; a written disable group that holds a transition table fails. An
extracted cell that misses 10 % is left out of the extracted libraries by
lists/extracted-left-out.txt and stands on MISSES.md (checks/judge_g1.py says the rules).
Writes work/reports/g1-kit-median.txt (`make reports` copies it into reports/).
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_g1 as G  # noqa: E402
from madeup import KIT_LOADS_PF, KIT_SLEWS_NS  # noqa: E402
from shared.kit import kit_liberty, pdk_root  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.liberty_tables import KINDS  # noqa: E402
from shared.tools import CheckError, REPO, REPORTS, sha256_file  # noqa: E402
import planted  # noqa: E402
from conftest import listed_cells  # noqa: E402

REPORT = REPORTS / "g1-kit-median.txt"


# ----------------------------------------------------------------------------- the real libraries


@pytest.fixture(scope="module")
def g1_run():
    """Every tt100 library of the run judged once; the report written with whatever could be
    judged."""
    lines = ["G1 kit median (the specification, section 5.2): savt's tt100 libraries against the",
             "kit's sky130_fd_sc_hd__tt_100C_1v80.lib, every timing group matched by related_pin,",
             "timing_type and timing_sense, its four tables compared at every kit grid point; median",
             "|error| per cell and per library at most 25 % (plain) and 10 % (extracted).",
             "Not compared: einvp_2's three_state_disable rise_transition and fall_transition,",
             "which the kit writes as scalars 0 (savt writes none there, section 4.4; one written",
             "fails). Written by checks/test_g1_kit.py.", ""]
    try:
        kit_path = kit_liberty()
        kit = parse_liberty(kit_path)
        listed = listed_cells()
    except (CheckError, OSError, ValueError) as e:
        REPORT.write_text("\n".join(lines + [f"G1 cannot run: {e}"]) + "\n")
        pytest.fail(f"G1 cannot run: {e}", pytrace=False)
    kit_said = "$PDK_ROOT/" + str(Path(kit_path).resolve().relative_to(Path(pdk_root()).resolve()))
    lines.append(f"kit: {kit_said} (sha256 {sha256_file(kit_path)[:12]}); cells listed: "
                 f"{' '.join(listed)}; left-out list {G._rel(G.LEFT_OUT)}")
    res = G.gate(listed, kit)
    lines.append(f"left out: {' '.join(res.left_out) if res.left_out else 'none'}")
    lines += [f"  {n}" for n in res.notes]
    lines.append("")
    merged = [v for v in res.libs if v.path.parent == G.LIB]
    percell = [v for v in res.libs if v.path.parent != G.LIB]
    for v in merged:
        lines += G.report_lines(v) + [""]
    lines.append("Per-cell libraries (each cell's own file):")
    for v in percell:
        lines += G.report_lines(v, detail=False)
    other = [p for k in ("plain", "extracted") for p in res.problems[k]
             if not any(p in v.problems for v in res.libs)]
    lines += [f"FAIL {p}" for p in other]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines).replace(str(REPO) + "/", "") + "\n")
    return res


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_g1_gate(g1_run, kind):
    p = g1_run.problems[kind]
    assert not p, f"G1 {kind}: {len(p)} failure(s):\n" + "\n".join(p[:30])


# ----------------------------------------------------------------------------- made-up libraries
# Made-up cells: names, pins, functions and timing-group structure as the kit's; every value
# invented here.

P = G.PREFIX
COMB, EN, DIS = "combinational", "three_state_enable", "three_state_disable"
POS, NEG = "positive_unate", "negative_unate"
CELLS = {
    P + "nand3_1": (("A", "B", "C"), "Y", "(!A) | (!B) | (!C)", None,
                    [("A", COMB, NEG), ("B", COMB, NEG), ("C", COMB, NEG)]),
    P + "xor2_1": (("A", "B"), "X", "(A&!B) | (!A&B)", None,
                   [("A", COMB, POS), ("A", COMB, NEG), ("B", COMB, POS), ("B", COMB, NEG)]),
    P + "einvp_2": (("A", "TE"), "Z", "(!A)", "(TE')",
                    [("A", COMB, NEG), ("TE", EN, POS), ("TE", DIS, NEG)]),
}
SL = KIT_SLEWS_NS
LD = KIT_LOADS_PF


def grid13(ax):
    out = []
    for i, a in enumerate(ax):
        out.append(a)
        if i + 1 < len(ax):
            out.append(math.sqrt(a * ax[i + 1]))
    return out


def kitval(cell, g, kind, s, c):
    """A made-up kit-like value (ns) at slew s (ns), load c (pF); every group and kind differs."""
    gs = CELLS[cell][4]
    gi = gs.index(g) if g in gs else len(gs)
    return (0.02 + 0.2 * s + 3.0 * c + 0.001 * gi + 0.002 * KINDS.index(kind)
            + 0.0005 * list(CELLS).index(cell))


def write_lib(path, cells, value=None, kit=False, temp=100.0, groups=None, name=None,
              disable_transitions=None):
    """A made-up library in savt's layout. value(cell, group, kind, s, c) -> ns (default kitval);
    kit=True: the kit's 7 x 7 grid and scalar-0 transitions of the three_state_disable group,
    else the 13-value grid with geometric means between the kit's values and no transition
    table in a three_state_disable group (the specification, section 4.4). groups: {cell: group
    list} replacing CELLS' groups (the values still follow the CELLS group).
    disable_transitions: "table" or "scalar" writes the disable group's transition tables in
    that form all the same (a planted fault of a written library)."""
    value = value or kitval
    cname = {100.0: "tt_100C_1v80", 150.0: "tt_150C_1v80"}[temp]
    fmt = lambda xs: ", ".join(f"{x:.10f}" for x in xs)
    s_ax, c_ax = (SL, LD) if kit else (grid13(SL), grid13(LD))
    L = [f'library ("{name or "savt_hd__" + cname}") {{',
         '    delay_model : "table_lookup";', '    time_unit : "1ns";', '    voltage_unit : "1V";',
         '    capacitive_load_unit (1.0000000000, "pf");',
         f"    nom_temperature : {temp:.10f};", "    nom_voltage : 1.8000000000;",
         f'    operating_conditions ("{cname}") {{', "        process : 1.0000000000;",
         f"        temperature : {temp:.10f};", "        voltage : 1.8000000000;", "    }",
         f'    default_operating_conditions : "{cname}";',
         '    lu_table_template ("madeup_tbl") {', '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         f'        index_1 ("{fmt(range(1, len(s_ax) + 1))}");',
         f'        index_2 ("{fmt(range(1, len(c_ax) + 1))}");', "    }"]
    for cell in cells:
        ins, out, func, ts, gs = CELLS[cell]
        L += [f'    cell ("{cell}") {{', "        /* savt hot, run madeup-run-1: made-up values */",
              "        area : 5.0;"]
        for p in ins:
            L += [f'        pin ("{p}") {{', '            direction : "input";',
                  "            capacitance : 0.002;", "        }"]
        L += [f'        pin ("{out}") {{', '            direction : "output";',
              f'            function : "{func}";'] + ([f'            three_state : "{ts}";'] if ts else [])
        for k, g in enumerate((groups or {}).get(cell, gs)):
            vg = gs[k] if k < len(gs) else g
            L += ["            timing () {", f'                related_pin : "{g[0]}";',
                  f'                timing_sense : "{g[2]}";', f'                timing_type : "{g[1]}";']
            for kind in KINDS:
                if g[1] == DIS and kind.endswith("_transition"):
                    form = "scalar" if kit else disable_transitions
                    if form is None:
                        continue
                    if form == "scalar":
                        L += [f'                {kind} ("scalar") {{',
                              '                    values ("0.0000000000");', "                }"]
                        continue
                rows = ", \\\n                        ".join(
                    '"' + fmt(value(cell, vg, kind, s, c) for c in c_ax) + '"' for s in s_ax)
                L += [f'                {kind} ("madeup_tbl") {{',
                      f'                    index_1 ("{fmt(s_ax)}");',
                      f'                    index_2 ("{fmt(c_ax)}");',
                      f"                    values ({rows});", "                }"]
            L += ["            }"]
        L += ["        }", "    }"]
    L += ["}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


def on_kit_grid(s, c):
    return any(abs(s - x) < 1e-12 for x in SL) and any(abs(c - x) < 1e-12 for x in LD)


def scaled(err):
    """value function: kit value x (1 + err(cell, group, kind, i, j)) at the kit's points, 99 ns
    between them (never compared)."""
    def v(cell, g, kind, s, c):
        if not on_kit_grid(s, c):
            return 99.0
        i = min(range(7), key=lambda k: abs(SL[k] - s))
        j = min(range(7), key=lambda k: abs(LD[k] - c))
        e = err(cell, g, kind, i, j) if callable(err) else err
        return kitval(cell, g, kind, s, c) * (1 + e)
    return v


@pytest.fixture(scope="module")
def madeup_kit(tmp_path_factory):
    d = tmp_path_factory.mktemp("kit")
    path = write_lib(d / "madeup_kit.lib", list(CELLS), kit=True, name="madeup_kit")
    return parse_liberty(path)


def judge(tmp_path, err, kind="plain", cells=None, name="w.lib", **kw):
    p = write_lib(tmp_path / name, cells or list(CELLS), scaled(err), **kw)
    return p


# ----------------------------------------------------------------------------- the verdict


def errs(values):
    return [dict(err=v, kind="cell_rise", gname="g") for v in values]


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("sign", [1, -1])
def test_g1_verdict_just_past_the_bound_each_side(kind, sign):
    b = G.BOUND[kind]
    for off, passes in ((0.001, False), (-0.001, True), (1e-9, False), (-1e-9, True)):
        e = sign * (b + off)
        med, ok = G.verdict(errs([e * 0.5, e, e, e * 3]), b)
        assert ok is passes and med == pytest.approx(abs(e)), (off, med)


def test_g1_median_both_orders():
    """The median, not the least or the greatest: unequal inputs in both orders."""
    xs = [0.05, 0.30, 0.10, 0.50, 0.02]
    for order in (xs, list(reversed(xs))):
        assert G.verdict(errs(order), 0.25)[0] == 0.10
    # 3 of 5 values at 5 %, 2 at 50 %: the median passes, the greatest would fail; 3 at 30 %,
    # 2 at 0: the median fails, the least would pass
    for vals, passes in (([0.05, 0.5, 0.05, 0.5, 0.05], True), ([0.3, 0.0, 0.3, 0.0, 0.3], False)):
        for order in (vals, list(reversed(vals))):
            assert G.verdict(errs(order), 0.25)[1] is passes


def test_g1_worst_both_orders():
    a = dict(err=-0.30, kind="cell_rise", gname="g1")
    b = dict(err=0.20, kind="cell_fall", gname="g2")
    for order in ([a, b], [b, a]):
        assert G.worst(order) is a          # the greatest |error|, whatever its sign
    c = dict(err=0.05, kind="cell_fall", gname="g2")
    for order in ([b, c], [c, b]):
        assert G.worst(order) is b
        assert G.per_group(order)["g2"][1] is b


# ----------------------------------------------------------------------------- one cell


def test_g1_groups_matched_by_pin_type_and_sense(tmp_path, madeup_kit):
    """xor2_1's two groups per related pin and einvp_2's three-state groups are each matched to
    their own kit group: errors planted per group come back per group."""
    plan = {("A", COMB, POS): 0.01, ("A", COMB, NEG): 0.02, ("B", COMB, POS): 0.03,
            ("B", COMB, NEG): 0.04, ("TE", EN, POS): 0.05, ("TE", DIS, NEG): 0.06}
    p = judge(tmp_path, lambda c, g, k, i, j: plan.get(g, 0.07))
    lib = parse_liberty(p)
    for cell in (P + "xor2_1", P + "einvp_2"):
        r = G.judge_cell(lib, madeup_kit, cell, 0.25)
        assert r.problem is None, r.problem
        for name, (m, w) in G.per_group(r.errors).items():
            rel, _, typ, sense = name.replace("->", " ").split()
            assert m == pytest.approx(plan.get((rel, typ, sense), 0.07)), name
    r = G.judge_cell(lib, madeup_kit, P + "einvp_2", 0.25)
    assert [(g, k) for g, k, _ in r.skipped] == [("TE->Z three_state_disable negative_unate",
                                                  "rise_transition"),
                                                 ("TE->Z three_state_disable negative_unate",
                                                  "fall_transition")]
    assert len(r.errors) == (4 * 3 - 2) * 49
    assert {e["kind"] for e in r.errors if e["group"][2] == DIS} == {"cell_rise", "cell_fall"}


def test_g1_sense_swapped_between_groups_fails(tmp_path):
    """xor2_1 with its A groups' senses exchanged, against a kit whose A negative_unate values
    are twice its A positive_unate ones: each group is compared with the other's kit table and
    the cell misses; unswapped it passes."""
    def v(cell, g, kind, s, c):
        return kitval(cell, g, kind, s, c) * (2.0 if g[:3] == ("A", COMB, NEG) else 1.0)
    kit = parse_liberty(write_lib(tmp_path / "k.lib", [P + "xor2_1"], v, kit=True, name="madeup_kit"))
    good = write_lib(tmp_path / "good.lib", [P + "xor2_1"], v)
    r = G.judge_cell(parse_liberty(good), kit, P + "xor2_1", 0.25)
    assert r.problem is None and r.ok and r.med == 0
    swapped = write_lib(tmp_path / "swapped.lib", [P + "xor2_1"], v,
                        groups={P + "xor2_1": [("A", COMB, NEG), ("A", COMB, POS),
                                               ("B", COMB, POS), ("B", COMB, NEG)]})
    r = G.judge_cell(parse_liberty(swapped), kit, P + "xor2_1", 0.25)
    assert r.problem is None and r.ok is False
    per = G.per_group(r.errors)
    assert per["A->X combinational positive_unate"][0] > 0.9       # about 2x the kit's
    assert 0.45 < per["A->X combinational negative_unate"][0] < 0.55  # about half
    assert per["B->X combinational positive_unate"][0] == 0


def table_span(lines, head, n):
    """(first, last) line indexes of the n-th table whose line contains head."""
    k = [i for i, l in enumerate(lines) if head in l][n]
    e = next(i for i in range(k, len(lines)) if lines[i] == "                }\n")
    return k, e


@pytest.mark.parametrize("groups,match", [
    ([("A", COMB, NEG), ("TE", EN, POS)], "written lacks TE->Z three_state_disable"),
    ([("A", COMB, NEG), ("TE", EN, POS), ("TE", DIS, POS)], "written lacks TE->Z three_state_disable negative"),
    ([("A", COMB, NEG), ("TE", EN, POS), ("TE", DIS, NEG), ("A", COMB, POS)], "the kit has no A->Z combinational positive"),
    ([("A", COMB, NEG), ("TE", EN, POS), ("TE", EN, POS)], "second timing group"),
], ids=["group removed", "sense flipped", "group added", "group twice"])
def test_g1_group_structure_differs_fails(tmp_path, madeup_kit, groups, match):
    p = write_lib(tmp_path / "x.lib", [P + "einvp_2"], groups={P + "einvp_2": groups})
    r = G.judge_cell(parse_liberty(p), madeup_kit, P + "einvp_2", 0.25)
    assert r.problem and match in r.problem, r.problem


def test_g1_table_removed_or_scalar_fails(tmp_path, madeup_kit):
    p = write_lib(tmp_path / "x.lib", [P + "einvp_2"])
    text = p.read_text()
    lines = text.splitlines(keepends=True)
    # the fall_transition of the enable group (the second timing group)
    k, e = table_span(lines, "fall_transition (", 1)
    cut = planted.write(tmp_path / "cut.lib", "".join(lines[:k] + lines[e + 1:]),
                        "the three_state_enable fall_transition table removed")
    r = G.judge_cell(parse_liberty(cut), madeup_kit, P + "einvp_2", 0.25)
    assert r.problem and "0 fall_transition tables" in r.problem, r.problem
    k, e = table_span(lines, "cell_rise (", 0)
    sc = planted.write(tmp_path / "scalar.lib", "".join(
        lines[:k] + ['                cell_rise ("scalar") {\n', '                    values ("0.1");\n',
                     "                }\n"] + lines[e + 1:]), "A->Z cell_rise written as a scalar")
    r = G.judge_cell(parse_liberty(sc), madeup_kit, P + "einvp_2", 0.25)
    assert r.problem and "is a scalar, the kit's a table" in r.problem, r.problem


@pytest.mark.parametrize("form", ["table", "scalar"])
def test_g1_written_disable_transition_fails(tmp_path, madeup_kit, form):
    """Section 4.4: a three_state_disable group holds cell_rise and cell_fall only. A written
    einvp_2 whose disable group holds transition tables (full tables, or the kit's scalar 0)
    cannot be judged: the cell fails; the same library without them passes."""
    good = write_lib(tmp_path / "good.lib", [P + "einvp_2"], scaled(0.01))
    r = G.judge_cell(parse_liberty(good), madeup_kit, P + "einvp_2", 0.25)
    assert r.problem is None and r.ok, r.problem
    assert "rise_transition" not in good.read_text().split("three_state_disable")[-1]
    bad = write_lib(tmp_path / "bad.lib", [P + "einvp_2"], scaled(0.01), disable_transitions=form)
    r = G.judge_cell(parse_liberty(bad), madeup_kit, P + "einvp_2", 0.25)
    assert r.problem and "TE->Z three_state_disable negative_unate holds a rise_transition: a " \
        "three_state_disable group holds cell_rise and cell_fall only" in r.problem, r.problem


def test_g1_kit_scalar_elsewhere_stops_the_check(tmp_path):
    kit = write_lib(tmp_path / "k.lib", [P + "einvp_2"], kit=True, name="madeup_kit")
    text = kit.read_text()
    lines = text.splitlines(keepends=True)
    k, e = table_span(lines, "rise_transition (", 1)   # the enable group's
    bad = planted.write(tmp_path / "kbad.lib", "".join(
        lines[:k] + ['                rise_transition ("scalar") {\n', '                    values ("0.0000000000");\n',
                     "                }\n"] + lines[e + 1:]), "the enable rise_transition a scalar 0")
    w = write_lib(tmp_path / "w.lib", [P + "einvp_2"])
    r = G.judge_cell(parse_liberty(w), parse_liberty(bad), P + "einvp_2", 0.25)
    assert r.problem and "G1 compares no such table" in r.problem, r.problem


def test_g1_compares_only_at_kit_points_of_the_finer_grid(tmp_path, madeup_kit):
    p = judge(tmp_path, 0.03)            # 99 ns between the kit's points
    lib = parse_liberty(p)
    for cell in CELLS:
        r = G.judge_cell(lib, madeup_kit, cell, 0.10)
        assert r.problem is None and r.ok and r.med == pytest.approx(0.03)
        assert max(abs(e["err"]) for e in r.errors) == pytest.approx(0.03)


def test_g1_kit_point_missing_from_written_grid_fails(tmp_path, madeup_kit):
    p = write_lib(tmp_path / "w.lib", [P + "nand3_1"])
    text = p.read_text()
    moved = planted.write(tmp_path / "moved.lib", text.replace("0.6507430000", "0.6600000000", 1),
                          "the kit slew 0.650743 moved off the first written table's grid")
    r = G.judge_cell(parse_liberty(moved), madeup_kit, P + "nand3_1", 0.25)
    assert r.problem and "not on the written grid" in r.problem, r.problem


def test_g1_per_kind_medians_and_worst_per_group(tmp_path, madeup_kit):
    plan = {"cell_rise": 0.01, "cell_fall": -0.02, "rise_transition": 0.04, "fall_transition": -0.08}

    def err(c, g, k, i, j):
        if g == ("B", COMB, NEG) and k == "cell_fall" and (i, j) == (6, 0):
            return -0.5
        return plan[k]
    lib = parse_liberty(judge(tmp_path, err, cells=[P + "nand3_1"]))
    r = G.judge_cell(lib, madeup_kit, P + "nand3_1", 0.25)
    pk = G.per_kind(r.errors)
    assert pk == {k: pytest.approx(abs(v)) for k, v in plan.items()}
    w = G.worst(r.errors)
    assert (w["gname"], w["kind"]) == ("B->Y combinational negative_unate", "cell_fall")
    assert (w["slew"], w["load"]) == (pytest.approx(1.5e-9), pytest.approx(0.0005e-12))
    assert w["err"] == pytest.approx(-0.5)
    assert G.per_group(r.errors)["A->Y combinational negative_unate"][1]["err"] == pytest.approx(-0.08)


# ----------------------------------------------------------------------------- one library


def test_g1_one_cell_fails_among_passing_ones(tmp_path, madeup_kit):
    """xor2_1 at 26 %, the others at 5 %: only xor2_1 fails, the library median passes, and
    the library fails by that cell; at 24 % everything passes."""
    for bad, ok in ((0.26, False), (0.24, True)):
        p = judge(tmp_path, lambda c, g, k, i, j: bad if c == P + "xor2_1" else 0.05,
                  name=f"w{bad}.lib")
        v = G.judge_library(p, "plain", madeup_kit, required=list(CELLS))
        assert v.ok is ok, v.problems
        assert v.med == pytest.approx(0.05)
        assert [c for c, r in v.cells.items() if not r.ok] == ([] if ok else [P + "xor2_1"])
        if not ok:
            assert len(v.problems) == 1 and "xor2_1: median |error| 26.00 % > 25 %" in v.problems[0]


def test_g1_library_median_past_the_bound(tmp_path, madeup_kit):
    """Every cell at 11 % in an extracted library: each cell and the library fail; 9 % pass."""
    for e, ok in ((0.11, False), (0.09, True), (-0.11, False), (-0.09, True)):
        p = judge(tmp_path, e, name=f"l{e}.lib")
        v = G.judge_library(p, "extracted", madeup_kit)
        assert v.ok is ok
        assert (any("library median |error| 11.00 %" in x for x in v.problems)) is (not ok)


def test_g1_listed_cell_missing_from_library_fails(tmp_path, madeup_kit):
    p = judge(tmp_path, 0.01, cells=[P + "nand3_1", P + "einvp_2"])
    v = G.judge_library(p, "plain", madeup_kit, required=list(CELLS))
    assert v.problems == [f"{p}: listed cell {P}xor2_1 is missing"]


def test_g1_library_of_another_corner_fails(tmp_path, madeup_kit):
    p = judge(tmp_path, 0.01, temp=150.0)
    v = G.judge_library(p, "plain", madeup_kit)
    assert v.problems and "operating_conditions" in v.problems[0]


def test_g1_reads_axes_either_way(tmp_path, madeup_kit):
    p = judge(tmp_path, 0.02, cells=[P + "nand3_1"])
    text = p.read_text()
    # swap the template's variables and transpose every table
    def transpose(m):
        rows = [r.split(", ") for r in re.findall(r'"([^"]*)"', m.group(3))]
        cols = [", ".join(r[j] for r in rows) for j in range(len(rows[0]))]
        return (f'index_1 ("{m.group(2)}");\n                    index_2 ("{m.group(1)}");\n'
                f'                    values (' + ", \\\n                        ".join(f'"{c}"' for c in cols) + ");")
    t2 = re.sub(r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(((?:"[^"]*"(?:, \\\s*)?)+)\);',
                transpose, text)
    t2 = t2.replace('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                    'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')
    assert t2 != text
    q = planted.write_control(tmp_path / "swapped.lib", t2, "axes swapped, the same values")
    r = G.judge_cell(parse_liberty(q), madeup_kit, P + "nand3_1", 0.10)
    assert r.problem is None and r.med == pytest.approx(0.02) and max(abs(e["err"]) for e in r.errors) == pytest.approx(0.02)


def test_g1_missing_or_garbled_library_fails(tmp_path, madeup_kit):
    v = G.judge_library(tmp_path / "hd_tt100_plain.lib", "plain", madeup_kit)
    assert v.problems and "missing" in v.problems[0]
    p = judge(tmp_path, 0.01)
    text = p.read_text()
    for n, (garbled, what) in enumerate([
        (text[: len(text) * 2 // 3], "cut at two thirds of its length"),
        (text.replace("index_2 (", "index_2 ((", 1), "a bracket doubled"),
        (text.replace('values ("', 'values ("1.0, ', 1), "a row of values made too long"),
        (text.replace("cell_fall (", "cell_fall", 1), "a cell_fall group without its bracket"),
        (text.replace('delay_model : "table_lookup";', ""), "delay_model removed"),
        (text.replace("                    index_1 (", "                    xindex_1 (", 1), "a table's index_1 renamed"),
        (text.replace('values ("0.', 'values ("0.1x', 1), "a value garbled"),
    ]):
        assert garbled != text, what
        g = planted.write(tmp_path / f"g{n}.lib", garbled, what)
        v = G.judge_library(g, "plain", madeup_kit)
        assert not v.ok, what


def test_g1_missing_or_garbled_kit_fails(tmp_path, monkeypatch):
    w = judge(tmp_path, 0.01, cells=[P + "nand3_1"])
    kit = write_lib(tmp_path / "k.lib", [P + "nand3_1"], kit=True, name="madeup_kit")
    with pytest.raises(CheckError, match="missing"):
        parse_liberty(tmp_path / "none.lib")
    bad = planted.write(tmp_path / "kbad.lib", kit.read_text()[: len(kit.read_text()) // 2],
                        "the kit file cut at half its length")
    with pytest.raises(CheckError):
        parse_liberty(bad)
    nocell = planted.write(tmp_path / "knocell.lib", kit.read_text().replace("nand3_1", "nand9_1"),
                           "the kit's cell renamed")
    r = G.judge_cell(parse_liberty(w), parse_liberty(nocell), P + "nand3_1", 0.25)
    assert r.problem and "has no cell" in r.problem
    zero = planted.write(tmp_path / "kzero.lib",
                         re.sub(r'values \("[0-9.]+', 'values ("0.0000000000', kit.read_text(), count=1),
                         "the kit's first value 0")
    r = G.judge_cell(parse_liberty(w), parse_liberty(zero), P + "nand3_1", 0.25)
    assert r.problem and "kit value 0" in r.problem, r.problem
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckError, match="PDK_ROOT"):
        kit_liberty()


# ----------------------------------------------------------------------------- the left-out rules


LISTED = list(CELLS)
MISSES_HEAD = "| what | measured value | limit | reason |\n|---|---|---|---|\n"


def make_run(root, err_ex=None, err_pl=0.05, left_out=(), misses_rows="", merged_ex=None,
             hot_ex=None):
    """A made-up run folder: lib/ with per-cell and merged tt100 libraries of both kinds and the
    merged hot150 extracted one; the left-out list; MISSES.md. err_ex: {cell: error} of the
    extracted cells (default 5 %); merged_ex / hot_ex: cells of the merged extracted libraries
    (default: the listed ones not left out)."""
    err_ex = err_ex or {}
    lib = root / "lib"
    for c in LISTED:
        write_lib(lib / "tt100" / "plain" / f"{c}.lib", [c], scaled(err_pl))
        write_lib(lib / "tt100" / "extracted" / f"{c}.lib", [c], scaled(err_ex.get(c, 0.05)))
    write_lib(lib / "hd_tt100_plain.lib", LISTED, scaled(err_pl))
    keep = [c for c in LISTED if c not in left_out]
    write_lib(lib / "hd_tt100_extracted.lib", merged_ex if merged_ex is not None else keep,
              scaled(lambda c, g, k, i, j: err_ex.get(c, 0.05)))
    write_lib(lib / "hd_hot150_extracted.lib", hot_ex if hot_ex is not None else keep, temp=150.0)
    lo = root / "left-out.txt"
    lo.write_text("# made-up left-out list\n" + "".join(f"{c}  # slow\n" for c in left_out))
    m = root / "MISSES.md"
    m.write_text(MISSES_HEAD + misses_rows)
    return lib, lo, m


def run_gate(root, kit, **kw):
    lib, lo, m = make_run(root, **kw)
    return G.gate(LISTED, kit, lib_dir=lib, left_out_path=lo, misses=m)


def rows(short, pct, corners=("tt100", "hot150")):
    return "".join(f"| C-hd-{short}-{c} extracted | median |error| {pct} % (run madeup-run-1) | "
                   f"G1 10 % | made up |\n".replace("|error|", "error") for c in corners)


def test_g1_gate_all_pass(tmp_path, madeup_kit):
    r = run_gate(tmp_path, madeup_kit)
    assert r.problems == {"plain": [], "extracted": []}
    assert len(r.libs) == 2 * (len(LISTED) + 1)


def test_g1_extracted_miss_not_left_out_fails(tmp_path, madeup_kit):
    r = run_gate(tmp_path, madeup_kit, err_ex={P + "xor2_1": 0.12})
    ex = r.problems["extracted"]
    assert r.problems["plain"] == []
    assert any("xor2_1 misses G1: median |error| 12.00 % > 10 %" in p and "does not name it" in p for p in ex), ex
    # the merged library holds it too, and fails by it
    assert any("hd_tt100_extracted.lib: " + P + "xor2_1: median |error| 12.00 %" in p for p in ex), ex


def test_g1_extracted_miss_left_out_and_on_misses_passes(tmp_path, madeup_kit):
    r = run_gate(tmp_path, madeup_kit, err_ex={P + "xor2_1": 0.12}, left_out=[P + "xor2_1"],
                 misses_rows=rows("xor2_1", "12.0"))
    assert r.problems == {"plain": [], "extracted": []}, r.problems
    assert r.extracted[P + "xor2_1"].left_out == [P + "xor2_1"]
    assert sum("left out; MISSES.md" in n for n in r.notes) == 2


@pytest.mark.parametrize("misses,match", [
    ("", "no row `C-hd-xor2_1-tt100 extracted`"),
    (rows("xor2_1", "12.0", ("tt100",)), "no row `C-hd-xor2_1-hot150 extracted`"),
    (rows("xor2_1", "12", ), "no measured median in % with a decimal"),
    (rows("xor2_1", "11.0"), "states 11.0 %, measured 12.000 %"),
    (rows("xor2_1", "12.0") + rows("xor2_1", "12.0", ("tt100",)), "second row"),
    (rows("xor2_1", "12.0").replace("C-hd-xor2_1-tt100 extracted", "C-hd-xor2_1-tt100"),
     "no row `C-hd-xor2_1-tt100 extracted`"),
], ids=["no row", "no hot150 row", "no decimal", "wrong value", "row twice", "not extracted"])
def test_g1_left_out_without_its_misses_rows_fails(tmp_path, madeup_kit, misses, match):
    r = run_gate(tmp_path, madeup_kit, err_ex={P + "xor2_1": 0.12}, left_out=[P + "xor2_1"],
                 misses_rows=misses)
    assert any(match in p for p in r.problems["extracted"]), r.problems


@pytest.mark.parametrize("e,left", [(0.1001, False), (0.0999, True), (-0.1001, False), (-0.0999, True)])
def test_g1_left_out_just_past_the_bound_each_side(tmp_path, madeup_kit, e, left):
    """Just past 10 %: a miss, it must be left out (and is: pass); just inside while left out:
    it must come back (fail). Both signs of the error."""
    r = run_gate(tmp_path, madeup_kit, err_ex={P + "einvp_2": e}, left_out=[P + "einvp_2"],
                 misses_rows=rows("einvp_2", f"{abs(e) * 100:.2f}"))
    ex = r.problems["extracted"]
    if left:
        assert len(ex) == 1 and "must come back" in ex[0], ex
    else:
        assert ex == [], ex


def test_g1_left_out_cell_in_a_merged_library_fails(tmp_path, madeup_kit):
    for where in ("tt100", "hot150"):
        kw = {"merged_ex" if where == "tt100" else "hot_ex": LISTED}
        r = run_gate(tmp_path / where, madeup_kit, err_ex={P + "xor2_1": 0.12},
                     left_out=[P + "xor2_1"], misses_rows=rows("xor2_1", "12.0"), **kw)
        ex = r.problems["extracted"]
        assert any(f"hd_{where}_extracted.lib: holds {P}xor2_1, which" in p for p in ex), ex


def test_g1_listed_cell_missing_from_merged_extracted_fails(tmp_path, madeup_kit):
    r = run_gate(tmp_path, madeup_kit, merged_ex=[P + "nand3_1", P + "einvp_2"])
    assert any(f"listed cell {P}xor2_1 is missing" in p for p in r.problems["extracted"])


def test_g1_left_out_list_garbled_or_missing_fails(tmp_path, madeup_kit):
    lib, lo, m = make_run(tmp_path)
    for text, match in (("sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__nand3_1\n", "not one hd cell name"),
                        ("nokit_xor2_1\n", "not one hd cell name"),
                        (f"{P}xor2_1\n{P}xor2_1\n", "listed twice")):
        planted.write(tmp_path / "lo.txt", text, "garbled left-out list")
        r = G.gate(LISTED, madeup_kit, lib_dir=lib, left_out_path=tmp_path / "lo.txt", misses=m)
        assert any(match in p for p in r.problems["extracted"]), r.problems
    r = G.gate(LISTED, madeup_kit, lib_dir=lib, left_out_path=tmp_path / "none.txt", misses=m)
    assert any("left-out list not found" in p for p in r.problems["extracted"])


def test_g1_left_out_cell_not_in_the_run_needs_its_rows(tmp_path, madeup_kit):
    lib, lo, m = make_run(tmp_path)
    lo.write_text(f"{P}mux2i_1\n")
    r = G.gate(LISTED, madeup_kit, lib_dir=lib, left_out_path=lo, misses=m)
    assert any("no row `C-hd-mux2i_1-tt100 extracted`" in p for p in r.problems["extracted"])
    m.write_text(MISSES_HEAD + rows("mux2i_1", "13.2"))
    r = G.gate(LISTED, madeup_kit, lib_dir=lib, left_out_path=lo, misses=m)
    assert r.problems["extracted"] == [] and any("not characterised in this run" in n for n in r.notes)


def test_g1_percell_library_removed_or_garbled_fails(tmp_path, madeup_kit):
    lib, lo, m = make_run(tmp_path)
    (lib / "tt100" / "extracted" / f"{P}einvp_2.lib").unlink()
    p = lib / "tt100" / "plain" / f"{P}xor2_1.lib"
    planted.write(p, p.read_text()[:2000], "cut at 2000 characters")
    (lib / "hd_hot150_extracted.lib").unlink()
    r = G.gate(LISTED, madeup_kit, lib_dir=lib, left_out_path=lo, misses=m)
    assert any("einvp_2.lib: per-cell library of" in x for x in r.problems["extracted"])
    assert any("hd_hot150_extracted.lib is missing" in x for x in r.problems["extracted"])
    assert any(str(p) in x for x in r.problems["plain"])


def test_g1_misses_agree_rounding():
    assert G.misses_agree(12.4, 1, 0.12449) and not G.misses_agree(12.4, 1, 0.12451)
    assert G.misses_agree(12.40, 2, 0.124049) and not G.misses_agree(12.40, 2, 0.12406)


# ----------------------------------------------------------------------------- the merge leaves them out

MERGE = REPO / "scripts" / "merge_liberty.sh"


def merge(out, files, left_out=None):
    argv = ["bash", str(MERGE)] + (["--leave-out", str(left_out)] if left_out else []) + \
        [str(out)] + [str(f) for f in files]
    return subprocess.run(argv, capture_output=True, text=True)


def test_merge_leaves_out_the_listed_cells(tmp_path):
    files = [write_lib(tmp_path / f"{c}.lib", [c]) for c in LISTED]
    lo = tmp_path / "lo.txt"
    lo.write_text(f"# made up\n\n{P}xor2_1   # slow\n")
    p = merge(tmp_path / "m.lib", files, lo)
    assert p.returncode == 0, p.stderr
    assert f"left out {P}xor2_1" in p.stdout
    assert G.cells_held(tmp_path / "m.lib") == [P + "nand3_1", P + "einvp_2"]
    lo.write_text("# none\n")
    assert merge(tmp_path / "m.lib", files, lo).returncode == 0
    assert G.cells_held(tmp_path / "m.lib") == LISTED


@pytest.mark.parametrize("text,match", [
    (f"{P}xor2_1 x\n", "not one hd cell name"), ("nokit_xor2_1\n", "not one hd cell name"),
    ("".join(f"{c}\n" for c in LISTED), "every input is named"), (None, "not found"),
])
def test_merge_left_out_list_wrong_fails(tmp_path, text, match):
    files = [write_lib(tmp_path / f"{c}.lib", [c]) for c in LISTED]
    lo = tmp_path / "lo.txt"
    if text is not None:
        lo.write_text(text)
    (tmp_path / "m.lib").write_text("before\n")
    p = merge(tmp_path / "m.lib", files, lo)
    assert p.returncode != 0 and match in p.stderr, p.stderr
    assert (tmp_path / "m.lib").read_text() == "before\n"     # left as it was


def test_merge_file_holding_listed_and_unlisted_cells_fails(tmp_path):
    both = write_lib(tmp_path / "both.lib", [P + "nand3_1", P + "xor2_1"])
    lo = tmp_path / "lo.txt"
    lo.write_text(f"{P}xor2_1\n")
    p = merge(tmp_path / "m.lib", [both], lo)
    assert p.returncode != 0 and "cells not named there" in p.stderr


def test_make_libs_leaves_out_in_both_extracted_corners():
    """make's merge passes the left-out list for the extracted libraries of every corner and
    for no plain one (a dry run)."""
    p = subprocess.run(["make", "-n", "libs"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    merges = [l for l in p.stdout.splitlines() if "merge_liberty.sh" in l]
    for corner in ("hot150", "tt100"):
        for kind in ("plain", "extracted"):
            (l,) = [x for x in merges if f"hd_{corner}_{kind}.lib" in x]
            assert ("--leave-out lists/extracted-left-out.txt" in l) is (kind == "extracted"), l


def test_left_out_list_committed_and_readable():
    names = G.read_left_out()
    for c in names:
        for corner in ("tt100", "hot150"):
            G.misses_miss_row(G.MISSES, c[len(P):], corner)
