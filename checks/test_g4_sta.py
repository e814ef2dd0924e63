"""G4 (the specification, section 5.5, row G4): OpenSTA reads every written Liberty with no
error or warning, and its report_dcalc value at every grid point of every table (cell_rise,
cell_fall, rise_transition, fall_transition) of every arc equals the written value.

Equality tolerance (checks/judge_g4.py, dcalc_tolerance): |sta - written| <=
2 * 2^-24 * |written| + 0.5e-15 ns. OpenSTA holds a table value as a 32-bit float, rounded
once when it reads the decimal and once when it scales it by the time unit (each at most half
a unit in the last place, 2^-24 relative); report_dcalc prints 15 decimals (half a unit in the
last printed digit). The check runs OpenSTA twice: first at the written index values, to read
the index values as OpenSTA holds them; then at those, so that the lookup falls exactly on the
grid point (interpolation weights exactly 0 and 1). A lookup off the held grid point fails.

Arc kinds: each written timing group is matched to the arc set OpenSTA reports from its
related pin to its pin with the same type and sense (two groups per related pin: xor2_1 A and
B, mux2i_1 S). OpenSTA 3.1 prints a three_state_enable arc as the edges `TE ^ -> Z Z1`
(cell_rise, rise_transition) and `TE ^ -> Z Z0` (cell_fall, fall_transition), and a
three_state_disable arc as `TE v -> Z 0Z` (cell_rise, rise_transition) and `TE v -> Z 1Z`
(cell_fall, fall_transition); it looks up the disable transition tables that savt writes in
full (the kit's scalars 0 it prints as "Table value constant"), so every table of every group
is compared. OpenSTA times a group as its timing_sense says whatever the function, so G4 also
requires the groups to be those the written function and three_state imply
(judge_g4.function_group_problems): a flipped sense fails.

Planted cases run on copies of a base library: the real sample that `make all` writes,
work/lib/hd_hot150_plain.lib and the made-up test library tests/cases/madeup_nand3_1.lib (made-up
input, invented values, whose table corners all differ). The cases per arc kind (negative_unate,
positive_unate, the two groups of one related pin, three_state_enable, three_state_disable)
take the first group of that kind in the real base, and fail if it holds none.
Writes work/reports/g4-sta.txt (`make reports` copies it into reports/).
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

import pytest

import judge_g4 as J
from shared.liberty import LibertyError, parse_liberty_for_tools
from shared.tools import numbered_run_folder
import planted
from conftest import (LIB, MADEUP_LIB, REPO, all_libraries, corner_of, lib_id, require_file)

CORNER_TEMP = {"hot150": 150.0, "tt100": 100.0}   # the specification, section 4.1


# ------------------------------------------------------------------ the real libraries
REPORT = REPO / "work" / "reports" / "g4-sta.txt"


def arc_kind(t, tabs):
    """The arc kind a written table's group stands for (the report's and the planted cases'
    classes)."""
    if t.type != "combinational":
        return t.type
    n = len({(x.type, x.sense) for x in tabs if x.cell == t.cell and x.related == t.related
             and x.pin == t.pin and x.type == "combinational"})
    return f"{t.sense}{' (two groups of one related pin)' if n > 1 else ''}"


@pytest.fixture(scope="module")
def g4_results():
    """G4 on every library once (read, then report_dcalc at every grid point), each in its own
    run folder; the report written from all of them."""
    out = {}
    lines = ["G4 (the specification, section 5.5): OpenSTA 3.1 reads every written Liberty with no",
             "error or warning, and its report_dcalc at every grid point of every table of every",
             "timing group equals the written value (|sta - written| <= 2 * 2^-24 * |written| +",
             "0.5e-15 ns). Three-state arcs as OpenSTA reports them: three_state_enable",
             "`TE ^ -> Z Z1` (cell_rise, rise_transition) and `Z0` (cell_fall, fall_transition);",
             "three_state_disable `TE v -> Z 0Z` (cell_rise, rise_transition) and `1Z` (cell_fall,",
             "fall_transition), the disable transitions looked up in savt's full tables.",
             "Written by checks/test_g4_sta.py.", ""]
    for lib in all_libraries():
        run = numbered_run_folder("g4_" + lib_id(lib).replace("/", "_")[:50])
        r = {"run": run, "read": None, "dcalc": None, "compared": []}
        if lib.is_file():
            r["read"] = J.g4_read(lib, run)
            r["dcalc"], r["compared"] = J.g4_dcalc(lib, run, corner_temp=CORNER_TEMP[corner_of(lib)])
        out[lib] = r
        rel_run = run.relative_to(REPO)
        if not lib.is_file():
            lines.append(f"{lib_id(lib)}: not written -> FAIL")
            continue
        ok = not r["read"] and not r["dcalc"] and r["compared"]
        lines.append(f"{lib_id(lib)} (sha256 {hashlib.sha256(lib.read_bytes()).hexdigest()[:12]}, "
                     f"run {rel_run}): read {'clean' if not r['read'] else 'FAIL'}, "
                     f"{len(r['compared'])} values compared -> {'pass' if ok else 'FAIL'}")
        try:
            tabs, _ = J.tables(parse_liberty_for_tools(lib), lib)
        except LibertyError:
            tabs = []
        kinds = {}
        key_t = {(t.cell, t.related, t.pin, t.type, t.sense, t.kind): t for t in tabs}
        for (cell, rel, pin, ty, se, kind, s, c), v, w, tol in r["compared"]:
            t = key_t.get((cell, rel, pin, ty, se, kind))
            k = (arc_kind(t, tabs) if t else "?", kind)
            d = kinds.setdefault(k, [0, 0.0, 0.0])
            d[0] += 1
            d[1] = max(d[1], abs(v - w))
            d[2] = max(d[2], abs(v - w) / tol)
        for (ak, kind), (n, dmax, rmax) in sorted(kinds.items()):
            lines.append(f"  {ak:45s} {kind:16s} {n:5d} values, worst |sta - written| "
                         f"{dmax:.3g} ns ({rmax:.3f} of the tolerance)")
        for p in (r["read"] + r["dcalc"])[:20]:
            lines.append(f"  FAIL {p}")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines).replace(str(REPO) + "/", "") + "\n")
    return out


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_g4_sta_reads_written_library(lib, sta_tool, g4_results):
    require_file(lib)
    problems = g4_results[lib]["read"]
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_g4_dcalc_equals_written(lib, sta_tool, g4_results):
    require_file(lib)
    r = g4_results[lib]
    problems, compared = r["dcalc"], r["compared"]
    assert problems == [], "\n".join(problems[:40])
    # every timing group has all four tables compared, at every grid point
    tabs, _ = J.tables(parse_liberty_for_tools(lib), lib)
    groups = {}
    for (cell, rel, pin, ty, se, kind, _s, _c), _v, _w, _t in compared:
        groups.setdefault((cell, rel, pin, ty, se), []).append(kind)
    assert groups, f"{lib}: nothing compared"
    assert set(groups) == {t.group for t in tabs}
    for t in tabs:
        assert groups[t.group].count(t.kind) == len(t.slews) * len(t.loads), (t.group, t.kind)
    worst = J.worst((k, s, w) for k, s, w, _t in compared)
    ratio = max(abs(s - w) / t for _k, s, w, t in compared)
    print(f"G4 {lib_id(lib)}: {len(compared)} grid values compared in {r['run']}, "
          f"worst |sta - written| {worst[1]:.3g} ns at {worst[0]}, "
          f"largest |sta - written| / tolerance {ratio:.3f}")


# ------------------------------------------------------------------ base libraries
BASES = ["real", "madeup"]


@pytest.fixture(params=BASES)
def base_path(request):
    """The base library's path; each test requires it itself, so a missing one FAILS it."""
    return LIB / "hd_hot150_plain.lib" if request.param == "real" else MADEUP_LIB


def first_table_span(text, kind="cell_rise"):
    """(start, end) of the first `kind (...) { ... }` group in the text."""
    m = re.search(rf"\b{kind}\s*\(", text)
    assert m, f"no {kind} table in the base library"
    i = text.index("{", m.end())
    depth, j = 0, i
    while True:
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), j + 1
        j += 1


def value_problems(problems):
    return [p for p in problems if " against written " in p]


# ------------------------------------------------------------------ the control of the planted copies
def test_g4_control_copy_passes(base_path, sta_tool, run_dir):
    """A copy of the base library, unchanged but for a first comment line of the planted
    copies' syntax, is read and timed as written."""
    base = require_file(base_path)
    copy = planted.write_control(run_dir / "control.lib", base.read_text(),
                                 "control copy, unchanged but for this line")
    assert J.g4_read(copy, run_dir) == []
    problems, compared = J.g4_dcalc(copy, run_dir)
    assert problems == [] and compared, problems[:5]


# ------------------------------------------------------------------ facts: silent misreads
def test_g4_no_delay_model_fails(base_path, sta_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    changed, n = re.subn(r"^\s*delay_model\s*:[^;]*;\s*\n", "", text, flags=re.M)
    assert n == 1
    copy = planted.write(run_dir / "no_delay_model.lib", changed, "delay_model removed")
    problems = J.g4_read(copy, run_dir) + J.g4_dcalc(copy, run_dir)[0]
    assert problems
    # caught by what OpenSTA times, not only by the text: it reports no arc edges
    assert any("sta reported no" in p for p in problems), problems[:5]


def test_g4_table_missing_index_1_fails(base_path, sta_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    a, b = first_table_span(text, "cell_rise")
    table = text[a:b]
    changed_table, n = re.subn(r"^\s*index_1\s*\([^;]*;\s*\n", "", table, count=1, flags=re.M)
    assert n == 1
    copy = planted.write(run_dir / "no_index_1.lib", text[:a] + changed_table + text[b:],
                         "index_1 of the first cell_rise table removed")
    problems, compared = J.g4_dcalc(copy, run_dir)
    assert problems
    assert any("has no index_1 of its own" in p for p in problems)
    # caught by value too: OpenSTA looks up the template's placeholder axis
    vp = value_problems(problems)
    assert vp, problems[:5]
    line = text[:a].count("\n") + 2      # the copy's first line is the planted copy's
    assert all(f":{line}: " in p and " cell_rise " in p for p in vp), vp[:5]


# ------------------------------------------------------------------ removed, garbled, warned
def test_g4_removed_library_fails(sta_tool, run_dir):
    gone = run_dir / "hd_hot150_plain.lib"
    assert J.g4_read(gone, run_dir)
    assert J.g4_dcalc(gone, run_dir)[0]


@pytest.mark.parametrize("how", ["truncated", "garbage_line"])
def test_g4_garbled_library_fails(base_path, how, sta_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    if how == "truncated":
        changed = text[: len(text) // 2]
    else:
        a, _ = first_table_span(text, "cell_fall")
        changed = text[:a] + "values(0.1, ]]; {\n" + text[a:]
    copy = planted.write(run_dir / f"{how}.lib", changed,
                         {"truncated": "the library cut at half its length",
                          "garbage_line": "a garbled values line before the first cell_fall"}[how])
    read = J.g4_read(copy, run_dir)
    assert any("sta printed: Error" in p for p in read), read
    dc = J.g4_dcalc(copy, run_dir)[0]
    assert dc and str(copy) in dc[0]


def test_g4_warning_fails_the_read(base_path, sta_tool, run_dir):
    """A table whose row count does not match its axis makes OpenSTA warn: a fail."""
    base = require_file(base_path)
    text = base.read_text()
    a, b = first_table_span(text, "fall_transition")
    table = text[a:b]
    m = re.search(r'values\s*\(\s*("[^"]*"\s*,\s*\\?\s*)', table)
    assert m
    changed = text[:a] + table[: m.start(1)] + table[m.end(1):] + text[b:]
    copy = planted.write(run_dir / "short_rows.lib", changed,
                         "the first row of the first fall_transition table removed")
    read = J.g4_read(copy, run_dir)
    assert any("sta printed: Warning" in p for p in read), read


# ------------------------------------------------------------------ planted single-table faults
@pytest.mark.parametrize("sign", [+1, -1])
def test_g4_single_table_mismatch_through_sta(base_path, sign, sta_tool, run_dir):
    """OpenSTA reads a copy in which one value of one table differs (by 100 times the
    tolerance); judged against the written library, only that value fails."""
    base = require_file(base_path)
    lib = parse_liberty_for_tools(base)
    tabs, _ = J.tables(lib, base)
    t = [x for x in tabs if x.kind == "rise_transition"][-1]
    i, j = len(t.slews) // 2, len(t.loads) - 1
    w = t.values[i][j]
    new = w + sign * 100 * J.dcalc_tolerance(w)
    text = base.read_text()
    lines = text.splitlines(keepends=True)
    # the values rows of that table follow its line; rewrite row i, column j
    k = t.line - 1
    while "values" not in lines[k]:
        k += 1
    row_line = k + i
    row = lines[row_line]
    q = re.findall(r'"([^"]*)"', row)
    assert len(q) == 1
    nums = [x.strip() for x in q[0].split(",")]
    assert float(nums[j]) == w
    nums[j] = f"{new:.10f}"
    lines[row_line] = row.replace(q[0], ", ".join(nums))
    copy = planted.write(run_dir / "planted.lib", "".join(lines),
                         f"one {t.related}->{t.pin} rise_transition value moved by 100 tolerances")
    p, outputs = J.g4_dcalc_run(copy, run_dir)
    assert p == []
    problems, compared = J.g4_dcalc_judge(base, outputs)
    assert len(compared) > 1
    assert len(problems) == 1, problems[:5]
    assert f"{t.arc()} rise_transition at slew {t.slews[i]} load {t.loads[j]}" in problems[0]


# ------------------------------------------------------------------ the tolerance, both sides
@pytest.fixture(scope="module")
def base_outputs(request):
    """One OpenSTA run per base library, shared by the output-patch cases below."""
    out = {}
    for name in BASES:
        lib = LIB / "hd_hot150_plain.lib" if name == "real" else MADEUP_LIB
        if not lib.is_file():
            out[name] = (lib, None)
            continue
        run = numbered_run_folder(f"g4_base_{name}")
        p, outputs = J.g4_dcalc_run(lib, run)
        out[name] = (lib, outputs if not p else None)
    return out


def outputs_for(base_outputs, name):
    lib, outputs = base_outputs[name]
    require_file(lib)
    assert outputs is not None, f"sta did not run on {lib}"
    return lib, outputs


def patch_output(out, t, s, c, new_value):
    """The sta output with the value of table t at one point replaced: in the arc set of t's
    type and sense, on the edge J.EDGE_TABLES gives for t's kind."""
    (edge,) = [k for k, v in J.EDGE_TABLES[(t.type, t.sense)].items() if t.kind in v]
    word = "Delay = " if t.kind.startswith("cell_") else "Slew = "
    lines = out.splitlines()
    start = None
    for n, ln in enumerate(lines):
        m = re.match(r"^G4POINT \S+/(\S+) \S+/(\S+) \S+ (\S+) (\S+) \S+ \S+$", ln)
        if m and m.group(1) == t.related and m.group(2) == t.pin and float(m.group(3)) == s \
                and float(m.group(4)) == c:
            start = n
            break
    assert start is not None
    n = start
    while not (lines[n] == f"Arc sense: {t.sense}"
               and lines[n + 1] == f"Arc type: {J.STA_ARC_TYPE[t.type]}"):
        n += 1
    while lines[n] != f"{t.related} {edge[0]} -> {t.pin} {edge[1]}":
        n += 1
    while not lines[n].startswith(word):
        n += 1
    lines[n] = f"{word}{new_value!r}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", BASES)
@pytest.mark.parametrize("kind", J.TABLE_KINDS)
@pytest.mark.parametrize("factor,fails", [(1.001, True), (-1.001, True),
                                          (0.999, False), (-0.999, False)])
def test_g4_tolerance_limit_each_side(base_outputs, name, kind, factor, fails):
    """One table value at one point moved just past (or just inside) the tolerance, above and
    below the written value, while every other value is as OpenSTA printed it."""
    lib, outputs = outputs_for(base_outputs, name)
    tabs, _ = J.tables(parse_liberty_for_tools(lib), lib)
    t = [x for x in tabs if x.kind == kind][0]
    i, j = len(t.slews) - 1, 1          # last slew, second load
    w = t.values[i][j]
    problems, compared = J.g4_dcalc_judge(lib, outputs)
    assert problems == []
    (tol,) = [x[3] for x in compared if x[0] == (t.cell, t.related, t.pin, t.type, t.sense, kind,
                                                t.slews[i], t.loads[j])]
    new = w + factor * tol
    cell_out = dict(outputs)
    rc, out, err = cell_out[t.cell]
    cell_out[t.cell] = (rc, patch_output(out, t, t.slews[i], t.loads[j], new), err)
    problems, _ = J.g4_dcalc_judge(lib, cell_out)
    if fails:
        assert len(problems) == 1, problems[:5]
        assert f" {kind} at slew {t.slews[i]} load {t.loads[j]}" in problems[0]
    else:
        assert problems == []


@pytest.mark.parametrize("w", [1.2, 1e-4, 0.0, -0.3])
def test_g4_tolerance_terms(w):
    """Both terms of the tolerance: relative (w = 1.2 ns, the float term decides) and absolute
    (w = 0 and 1e-13 ns, the printed-digit term decides); just past fails on each side, just
    inside passes."""
    tol = J.dcalc_tolerance(w)
    assert tol == pytest.approx(2 * 2 ** -24 * abs(w) + 0.5e-15, rel=1e-12)
    if w in (1.2, 1e-4, -0.3):
        assert 2 * 2 ** -24 * abs(w) > 100 * 0.5e-15
    for f in (1.0001, -1.0001):
        assert not J.equal_within(w + f * tol, w)
    for f in (0.9999, -0.9999):
        assert J.equal_within(w + f * tol, w)


def test_g4_tolerance_printed_digit_term():
    w = 1e-13
    tol = J.dcalc_tolerance(w)
    assert 0.5e-15 > 2 * 2 ** -24 * w
    for f, ok in ((1.0001, False), (-1.0001, False), (0.9999, True), (-0.9999, True)):
        assert J.equal_within(w + f * tol, w) == ok


# ------------------------------------------------------------------ strict parsing of sta
@pytest.mark.parametrize("name", BASES)
@pytest.mark.parametrize("how", ["junk_line", "no_end", "edge_removed", "other_point",
                                 "off_grid_hair"])
def test_g4_output_not_understood_fails(base_outputs, name, how):
    lib, outputs = outputs_for(base_outputs, name)
    cell = sorted(outputs)[0]
    rc, out, err = outputs[cell]
    lines = out.splitlines()
    if how == "junk_line":
        lines.insert(len(lines) // 2, "Warning: something OpenSTA might say")
    elif how == "no_end":
        assert lines[-1] == "G4END"
        lines = lines[:-1]
    elif how == "edge_removed":
        k = next(n for n, ln in enumerate(lines) if re.match(r"^\S+ v -> \S+ \^$", ln))
        e = next(n for n in range(k, len(lines)) if lines[n].startswith("....."))
        del lines[k:e + 1]
    elif how == "other_point":  # the lookup point printed by sta is not the grid point
        k = next(n for n, ln in enumerate(lines) if ln.startswith("------- input_net_transition"))
        lines[k] = "------- input_net_transition = 0.7777777777"
    else:  # a lookup a float rounding off the grid point that OpenSTA holds
        k = next(n for n, ln in enumerate(lines) if ln.startswith("------- input_net_transition"))
        v = float(lines[k].split("= ")[1])
        lines[k] = f"------- input_net_transition = {v * (1 + 2 ** -23):.15f}"
    problems, _ = J.g4_dcalc_judge(lib, {**outputs, cell: (rc, "\n".join(lines) + "\n", err)})
    assert problems, how
    if how == "edge_removed":
        assert all("reported no v->^ edge" in p for p in problems), problems[:3]
    if how == "other_point":
        assert len(problems) == 1 and "sta looked up slew 0.7777777777" in problems[0]
    if how == "off_grid_hair":
        assert len(problems) == 1 and "off the grid point it holds" in problems[0], problems


def test_g4_sta_error_status_fails(base_outputs):
    lib, outputs = outputs_for(base_outputs, "madeup")
    cell = sorted(outputs)[0]
    rc, out, err = outputs[cell]
    problems, _ = J.g4_dcalc_judge(lib, {cell: (1, out, err)})
    assert any("status 1" in p for p in problems)
    problems, _ = J.g4_dcalc_judge(lib, {cell: (0, out, "Error: x")})
    assert any("stderr" in p for p in problems)
    problems, _ = J.g4_dcalc_judge(lib, {})
    assert any("no sta output" in p for p in problems)


# ------------------------------------------------------------------ judged worst value
def test_g4_worst_both_orders():
    a = (("a",), 1.0, 1.0 + 3e-9)
    b = (("b",), 2.0, 2.0 - 7e-9)
    for order in ([a, b], [b, a]):
        key, d = J.worst(order)
        assert key == ("b",) and d == pytest.approx(7e-9, rel=1e-6)
    assert J.worst([]) is None


def test_g4_nearest_held_axis_value_both_orders():
    """The held index value taken for a grid point is the nearest printed axis entry, whatever
    the order of the entries."""
    for vals in ([0.4286162555, 0.6507430077], [0.6507430077, 0.4286162555]):
        assert J.nearest(vals, 0.650743) == 0.6507430077
        assert J.nearest(vals, 0.4286162702) == 0.4286162555
    assert J.nearest([], 1.0) is None


# ------------------------------------------------------------------ the Liberty reader
def test_liberty_reader_names_file_and_line(tmp_path):
    text = MADEUP_LIB.read_text().splitlines()
    text.insert(40, "    this is not liberty ;")
    bad = planted.write(tmp_path / "bad.lib", "\n".join(text) + "\n", "a line that is not Liberty")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(bad))}:42:"):
        parse_liberty_for_tools(bad)


def test_liberty_reader_reads_made_up_tables():
    lib = parse_liberty_for_tools(MADEUP_LIB)
    tabs, problems = J.tables(lib, MADEUP_LIB)
    assert problems == []
    assert len(tabs) == 12
    t = [x for x in tabs if x.related == "B" and x.kind == "cell_fall"][0]
    # made-up formula of tests/cases/madeup_lib.py at the last slew and last load
    s, c = t.slews[-1], t.loads[-1]
    want = 1.20 * (0.017 + 0.23 * s + 6.3 * c + 0.9 * s * c) + 0.003 + 0.013 * s * s
    assert t.values[-1][-1] == pytest.approx(want, abs=1e-10)


def test_g4_tables_of_one_output_on_two_grids_fail(base_path, tmp_path):
    """The specification, section 4.3: one grid per cell and output. A copy in which one
    table's load axis differs (its last index value moved) is reported."""
    base = require_file(base_path)
    text = base.read_text()
    a, b = first_table_span(text, "fall_transition")
    table = text[a:b]
    m = re.search(r'index_2\s*\(\s*"([^"]*)"', table)
    assert m
    vals = [x.strip() for x in m.group(1).split(",")]
    vals[-1] = f"{float(vals[-1]) * 1.01:.10f}"
    table2 = table[:m.start(1)] + ", ".join(vals) + table[m.end(1):]
    copy = planted.write(tmp_path / "two_grids.lib", text[:a] + table2 + text[b:],
                         "the last load index of the first fall_transition table moved by 1 %")
    _, problems = J.tables(parse_liberty_for_tools(copy), copy)
    assert len(problems) == 1 and "different grids" in problems[0], problems


# ------------------------------------------------------------------ planted faults per arc kind
ARC_KINDS = ["negative_unate", "positive_unate",
             "positive_unate (two groups of one related pin)",
             "negative_unate (two groups of one related pin)",
             "three_state_enable", "three_state_disable"]


def real_base(base_outputs):
    lib, outputs = outputs_for(base_outputs, "real")
    tabs, problems = J.tables(parse_liberty_for_tools(lib), lib)
    assert problems == []
    return lib, outputs, tabs


def pick_group(tabs, ak):
    """The four tables {kind: Table} of the first group of arc kind ak in the base."""
    for t in tabs:
        if arc_kind(t, tabs) == ak:
            return {x.kind: x for x in tabs if x.group == t.group}
    pytest.fail(f"the base library holds no {ak} group", pytrace=False)


def replace_value(text, t, i, j, new):
    """The text with table t's value at row i, column j replaced (savt's layout: one row of
    values per line, from the `values (` line on)."""
    lines = text.splitlines(keepends=True)
    k = t.line - 1
    while "values" not in lines[k]:
        k += 1
    row = lines[k + i]
    q = re.findall(r'"([^"]*)"', row)
    assert len(q) == 1
    nums = [x.strip() for x in q[0].split(",")]
    assert float(nums[j]) == t.values[i][j]
    nums[j] = f"{new:.10f}"
    lines[k + i] = row.replace(q[0], ", ".join(nums))
    return "".join(lines)


def group_sense_line(text, t):
    """The line index of the timing_sense of table t's group (savt writes it above the tables)."""
    lines = text.splitlines(keepends=True)
    k = t.line - 1
    while "timing_sense" not in lines[k]:
        k -= 1
        assert "timing ()" not in lines[k + 1], "no timing_sense above the table"
    return k


def run_copy(copy, cell, run_dir, base_out):
    p, out = J.g4_dcalc_run(copy, run_dir, cells=[cell])
    assert p == [] and set(out) == {cell}
    return {**base_out, **out}


@pytest.mark.parametrize("kind", J.TABLE_KINDS)
@pytest.mark.parametrize("ak", ARC_KINDS)
def test_g4_one_value_changed_per_arc_kind(base_outputs, ak, kind, sta_tool, run_dir):
    """One value of one table of one group of one cell changed by 100 tolerances, every other
    value of the library as written: OpenSTA reports the changed value (the copy against its
    own tables passes), and against the written library exactly that value fails."""
    lib, base_out, tabs = real_base(base_outputs)
    t = pick_group(tabs, ak)[kind]
    i, j = len(t.slews) // 2, len(t.loads) - 1 - J.TABLE_KINDS.index(kind)
    w = t.values[i][j]
    copy = planted.write(run_dir / "planted.lib",
                         replace_value(lib.read_text(), t, i, j, w + 100 * J.dcalc_tolerance(w)),
                         f"one {t.cell} {t.arc()} {kind} value moved by 100 tolerances")
    outputs = run_copy(copy, t.cell, run_dir, base_out)
    assert J.g4_dcalc_judge(copy, outputs)[0] == []
    problems, compared = J.g4_dcalc_judge(lib, outputs)
    assert len(problems) == 1, problems[:5]
    assert f"{t.cell} {t.arc()} {kind} at slew {t.slews[i]} load {t.loads[j]}: sta " \
        in problems[0], problems[0]


@pytest.mark.parametrize("ak", ARC_KINDS)
def test_g4_sense_flipped_fails(base_outputs, ak, sta_tool, run_dir):
    """A group's timing_sense flipped (positive_unate <-> negative_unate) in a copy: OpenSTA
    times it as written, and G4 fails it by the written function (and, where the flip makes two
    groups of one related pin alike, by the groups themselves)."""
    lib, base_out, tabs = real_base(base_outputs)
    t = pick_group(tabs, ak)["cell_rise"]
    text = lib.read_text()
    lines = text.splitlines(keepends=True)
    k = group_sense_line(text, t)
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[t.sense]
    assert t.sense in lines[k]
    lines[k] = lines[k].replace(t.sense, other)
    copy = planted.write(run_dir / "flipped.lib", "".join(lines),
                         f"{t.cell} {t.arc()}: timing_sense flipped to {other}")
    outputs = run_copy(copy, t.cell, run_dir, base_out)
    problems, compared = J.g4_dcalc_judge(copy, outputs)
    assert problems
    implied = [p for p in problems if "implies" in p]
    assert any(f"{t.related}->{t.pin}: the function" in p and f"implies a {t.type} {t.sense} arc"
               in p for p in implied), problems[:5]
    if "two groups" in ak:       # the flipped group now repeats the other group of its pin
        assert any(f"{t.related}->{t.pin} {t.type} {other}: a second timing group" in p
                   for p in problems), problems[:5]
    else:
        assert any(f"{t.related}->{t.pin} {t.type} {other}: the function" in p
                   for p in implied), problems[:5]
    # the copy's other cells and groups still agree with OpenSTA value by value
    assert all(t.cell in p or "implies" in p for p in problems), problems[:5]


@pytest.mark.parametrize("kind", ["rise_transition", "cell_fall"])
@pytest.mark.parametrize("ak", ARC_KINDS)
def test_g4_table_removed_fails(base_outputs, ak, kind, sta_tool, run_dir):
    lib, base_out, tabs = real_base(base_outputs)
    t = pick_group(tabs, ak)[kind]
    text = lib.read_text()
    lines = text.splitlines(keepends=True)
    a = t.line - 1
    b = a
    while lines[b].strip() != "}":
        b += 1
    copy = planted.write(run_dir / "removed.lib", "".join(lines[:a] + lines[b + 1:]),
                         f"{t.cell} {t.arc()}: its {kind} table removed")
    outputs = run_copy(copy, t.cell, run_dir, base_out)
    problems, _ = J.g4_dcalc_judge(copy, outputs)
    assert any(f"{t.cell} {t.arc()}: 0 {kind} tables, not 1" in p for p in problems), problems[:5]


@pytest.mark.parametrize("typ,a,b", [("three_state_enable", "Z1", "Z0"),
                                     ("three_state_disable", "0Z", "1Z")])
def test_g4_three_state_edges_as_sta_reports_them(base_outputs, monkeypatch, typ, a, b):
    """The judge's map of OpenSTA's three-state edges onto the tables is the one OpenSTA
    follows: with the two edges of the arc exchanged in the map, the real base fails on that
    group's tables whose rise and fall tables differ (beyond the tolerance somewhere; the delay
    tables must), and on no other group."""
    lib, outputs, tabs = real_base(base_outputs)
    assert J.g4_dcalc_judge(lib, outputs)[0] == []
    grp = pick_group(tabs, typ)
    g = grp["cell_rise"]
    differ = set()
    for r, f in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        if any(not J.equal_within(x, y) for rr, fr in zip(grp[r].values, grp[f].values)
               for x, y in zip(rr, fr)):
            differ |= {r, f}
    assert {"cell_rise", "cell_fall"} <= differ, "rise and fall delays equal: nothing to prove"
    emap = dict(J.EDGE_TABLES[(g.type, g.sense)])
    (ka,), (kb,) = [k for k in emap if k[1] == a], [k for k in emap if k[1] == b]
    emap[ka], emap[kb] = emap[kb], emap[ka]
    monkeypatch.setitem(J.EDGE_TABLES, (g.type, g.sense), emap)
    problems, _ = J.g4_dcalc_judge(lib, outputs)
    assert problems and all(f"{g.cell} {g.arc()} " in p for p in problems), problems[:5]
    kinds = {k for k in J.TABLE_KINDS if any(f" {k} at slew" in p for p in problems)}
    assert kinds == differ, (kinds, differ)


def test_g4_function_groups_judge():
    """The groups a function implies: nand3_1-like (negative_unate per pin), xor (both senses
    per pin), a buffer (positive_unate), einvp_2's three_state (TE: enable positive_unate and
    disable negative_unate; A: negative_unate)."""
    from shared.expressions import eval_expr, parse_expr
    def keys(func, ts, ins, pin):
        return J._function_keys(parse_expr(func, ins), parse_expr(ts, ins) if ts else None, ins,
                                pin, eval_expr)
    C, EN, DIS = "combinational", "three_state_enable", "three_state_disable"
    POS, NEG = "positive_unate", "negative_unate"
    assert keys("(!A) | (!B) | (!C)", None, ["A", "B", "C"], "B") == {(C, NEG)}
    assert keys("(A&!B) | (!A&B)", None, ["A", "B"], "A") == {(C, POS), (C, NEG)}
    assert keys("(A)", None, ["A"], "A") == {(C, POS)}
    assert keys("(!A0&!S) | (!A1&S)", None, ["A0", "A1", "S"], "S") == {(C, POS), (C, NEG)}
    assert keys("(!A)", "(TE')", ["A", "TE"], "TE") == {(EN, POS), (DIS, NEG)}
    assert keys("(!A)", "(TE')", ["A", "TE"], "A") == {(C, NEG)}
    assert keys("(!A)", "(TE)", ["A", "TE"], "TE") == {(EN, NEG), (DIS, POS)}
