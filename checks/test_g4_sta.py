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

The load: every table's index_2 is total_output_net_capacitance, and OpenSTA adds the driver
pin's own capacitance to the net (rise_capacitance where the output rises: ^, Z1, 0Z;
fall_capacitance where it falls: v, Z0, 1Z). Where the output pin writes one (einvp_2's Z, the
specification, section 4.4), G4 applies set_load = index - C_rf, once per output edge where the
two differ, and the float rounding of that sum as a wire load of a few float spacings at most
(judge_g4.LOOKUP_ROUNDS); the lookup must land on the index (the load report_dcalc prints, and
no interpolation). test_g4_pin_capacitance_lookup_lands_on_the_index shows it on an einvp_2
copy with a Z capacitance, and that set_load = index does not land there.

Arc kinds: each written timing group is matched to the arc set OpenSTA reports from its
related pin to its pin with the same type and sense (two groups per related pin: xor2_1 A and
B, mux2i_1 S). OpenSTA 3.1 prints a three_state_enable arc as the edges `TE ^ -> Z Z1`
(cell_rise, rise_transition) and `TE ^ -> Z Z0` (cell_fall, fall_transition), and a
three_state_disable arc as `TE v -> Z 0Z` (cell_rise) and `TE v -> Z 1Z` (cell_fall). A
three_state_disable group holds cell_rise and cell_fall only (section 4.4): G4 compares its
two delays, asks for no slew there, and fails a disable group that writes a transition table
(a scalar included). OpenSTA times a group as its timing_sense says whatever the function, so
G4 also requires the groups to be those the written function and three_state imply
(judge_g4.function_group_problems): a flipped sense fails.

OpenSTA 3.1 warns on a timing group that has cell tables and no transition table ("Warning
1210: ... missing rise_transition.", and fall_transition), a three_state_disable group too;
G4's read fails on any warning, so a library in the form of section 4.4 fails G4's read and
every report_dcalc run on it (test_g4_disable_group_without_transitions_warns).

Planted cases run on copies of a base library: the real sample that `make all` writes,
work/lib/hd_hot150_plain.lib, in the three-state form of section 4.4 (checks/three_state_form.py:
a base written before that form gets a made-up Z capacitance and loses its disable
transitions; one written in it is used as written), and the made-up test library
tests/cases/madeup_nand3_1.lib (made-up input, invented values, whose table corners all
differ). The cases per arc kind (negative_unate, positive_unate, the two groups of one related
pin, three_state_enable, three_state_disable) take the first group of that kind in the real
base, and fail if it holds none.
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
import three_state_form as TS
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
             "three_state_disable `TE v -> Z 0Z` (cell_rise) and `1Z` (cell_fall), no transition",
             "table. Loads: set_load = index - the output pin's own rise or fall capacitance",
             "(OpenSTA adds it to the net), the lookup landing on the index.",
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
        below = J.BELOW_PIN.get(str(lib), 0)
        if below:
            lines.append(f"  {below} of them at load index values below the output pin's own "
                         f"capacitance: no set_load reaches them (OpenSTA refuses a negative "
                         f"load), so each is compared with the line through the first two load "
                         f"index values above it (how savt writes them; MISSES.md)")
        passed = J.READ_PASSED.get(str(lib), ())
        if passed:
            lines.append(f"  read: {len(passed)} warning(s) let through (OpenSTA 3.1 on a "
                         f"three_state_disable group without transition tables, section 4.4 "
                         f"against 5.5; MISSES.md): " + "; ".join(passed))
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
    # every table of every timing group compared (the two delays of a disable group, all four
    # of the others: judge_g4.tables fails any other), at every grid point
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
REAL = LIB / "hd_hot150_plain.lib"
_FORMED = {}


def formed_copy(src=REAL, caps=None):
    """A copy of src in the three-state form of section 4.4 (checks/three_state_form.py; caps:
    the Z capacitances to write, else those written or the made-up ones), written once per
    session into a run folder as a control copy; src itself where it is missing (the test
    then FAILS on it)."""
    src = Path(src)
    if not src.is_file():
        return src
    key = (src, caps)
    if key not in _FORMED:
        try:
            _FORMED[key] = TS.write_formed(src, numbered_run_folder("g4_formed") / src.name, caps)
        except TS.FormError as e:
            pytest.fail(f"{src}: {e}", pytrace=False)
    return _FORMED[key]


def base_of(name):
    return formed_copy() if name == "real" else MADEUP_LIB


@pytest.fixture(params=BASES)
def base_path(request):
    """The base library's path; each test requires it itself, so a missing one FAILS it."""
    return base_of(request.param)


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
        lib = base_of(name)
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


def patch_output(lib, out, t, s, c, new_value):
    """The sta output with the value of table t at one point replaced: in the report of the
    load applied for t's output edge (J.record_edge), in the arc set of t's type and sense, on
    the edge J.EDGE_TABLES gives for t's kind."""
    (edge,) = [k for k, v in J.EDGE_TABLES[(t.type, t.sense)].items() if t.kind in v]
    redge = J.record_edge(J.driver_caps(parse_liberty_for_tools(lib), t.cell, t.pin), t.kind)
    word = "Delay = " if t.kind.startswith("cell_") else "Slew = "
    lines = out.splitlines()
    start = None
    for n, ln in enumerate(lines):
        m = re.match(r"^G4POINT \S+/(\S+) \S+/(\S+) \S+ (\S+) (\S+) (\S+) \S+ \S+ \S+$", ln)
        if m and m.group(1) == t.related and m.group(2) == t.pin and m.group(3) == redge \
                and float(m.group(4)) == s and float(m.group(5)) == c:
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
    cell_out[t.cell] = (rc, patch_output(lib, out, t, t.slews[i], t.loads[j], new), err)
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
                                 "off_grid_hair", "interpolating"])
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
    elif how == "off_grid_hair":  # a lookup a float rounding off the grid point OpenSTA holds
        k = next(n for n, ln in enumerate(lines) if ln.startswith("------- input_net_transition"))
        v = float(lines[k].split("= ")[1])
        lines[k] = f"------- input_net_transition = {v * (1 + 2 ** -23):.15f}"
    else:  # printed on the grid point, but the table value interpolated off OpenSTA's own
        k = next(n for n, ln in enumerate(lines) if ln.startswith("Table value = "))
        v = float(lines[k].split("= ")[1])
        lines[k] = f"Table value = {v + 1e-9:.15f}"
    problems, _ = J.g4_dcalc_judge(lib, {**outputs, cell: (rc, "\n".join(lines) + "\n", err)})
    assert problems, how
    if how == "edge_removed":
        assert all("reported no v->^ edge" in p for p in problems), problems[:3]
    if how == "other_point":
        assert len(problems) == 1 and "sta looked up slew 0.7777777777" in problems[0]
    if how == "off_grid_hair":
        assert len(problems) == 1 and "off the grid point it holds" in problems[0], problems
    if how == "interpolating":
        assert len(problems) == 1 and "interpolating off the grid point" in problems[0], problems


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


def kinds_of(ak):
    """The tables a group of arc kind ak holds (judge_g4.group_kinds)."""
    return J.group_kinds(ak if ak.startswith("three_state") else "combinational")


@pytest.mark.parametrize("ak,kind", [(ak, k) for ak in ARC_KINDS for k in kinds_of(ak)])
def test_g4_one_value_changed_per_arc_kind(base_outputs, ak, kind, sta_tool, run_dir):
    """One value of one table of one group of one cell changed by 100 tolerances, every other
    value of the library as written: OpenSTA reports the changed value (the copy against its
    own tables passes), and against the written library exactly that value fails."""
    lib, base_out, tabs = real_base(base_outputs)
    t = pick_group(tabs, ak)[kind]
    i, j = len(t.slews) // 2, len(t.loads) - 1 - J.TABLE_KINDS.index(kind)
    w = t.values[i][j]
    copy = planted.write(run_dir / "planted.lib",
                         TS.replace_table_value(lib.read_text(), t, i, j, w + 100 * J.dcalc_tolerance(w)),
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


@pytest.mark.parametrize("ak,kind", [(ak, k) for ak in ARC_KINDS for k in
                                     (("rise_transition", "cell_fall") if "rise_transition"
                                      in kinds_of(ak) else ("cell_rise", "cell_fall"))])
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
        if r not in grp:            # a disable group holds the two delays only
            continue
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


# ------------------------------------------------------------------ the driver pin's capacitance
EINVP = "sky130_fd_sc_hd__einvp_2"
Z_CAPS = (0.0025, 0.0026, 0.0024)   # made-up Z capacitance, rise, fall (pF): rise and fall apart
WARN_1210 = re.compile(r"Warning 1210: .* missing (rise|fall)_transition\.")


def edge_lookups(out, caps):
    """[(output edge rise/fall, load index, load printed, load axis printed, pin load applied,
    wire load applied)] of every delay-table lookup that a record's load serves (the edges of
    the record's own output edge)."""
    recs, problems = J.parse_dcalc(out)
    assert recs, problems[:5]
    got = []
    for r in recs:
        for (_, to), e in ((k, e) for a in r["arcsets"] for k, e in a["edges"].items()):
            rf = J.STA_EDGE_RF[to]
            if r["edge"] in (rf, "both"):
                got.append((rf, r["point"][4], e.get("delay_load_in"), e.get("delay_axis2", []),
                            r["applied"][1], r["applied"][2]))
    return got


def test_g4_pin_capacitance_lookup_lands_on_the_index(sta_tool, run_dir, monkeypatch):
    """einvp_2 with a Z capacitance (the real base in the form of section 4.4, Z capacitance
    0.0025, rise 0.0026, fall 0.0024 pF, made up): G4 applies set_load = index - C_rf per
    output edge, and report_dcalc's own total_output_net_capacitance of every Z delay lookup
    (A->Z, the enable and the disable arc, both edges, every grid point) is the load index as
    OpenSTA holds it, and the judge finds nothing (OpenSTA's two warnings 1210 at the disable
    group are let through; their own test below). A planted copy of tcl/g4_dcalc.tcl that gives set_load = index (no wire load)
    makes OpenSTA look up at index + rise_capacitance on the rising edges (^, Z1, 0Z) and
    index + fall_capacitance on the falling ones (v, Z0, 1Z), and the judge fails every
    grid point of every Z table."""
    copy = require_file(formed_copy(caps=Z_CAPS))
    lib = parse_liberty_for_tools(copy)
    caps = J.driver_caps(lib, EINVP, "Z")
    assert caps == {"rise": Z_CAPS[1], "fall": Z_CAPS[2]}
    tabs = [t for t in J.tables(lib, copy)[0] if t.cell == EINVP]
    want = sum(len(t.slews) * len(t.loads) for t in tabs if t.kind.startswith("cell_"))
    p, outputs = J.g4_dcalc_run(copy, run_dir, cells=[EINVP])
    assert p == [] and set(outputs) == {EINVP}
    got = edge_lookups(outputs[EINVP][1], caps)
    assert len(got) == want, (len(got), want)
    for rf, c, li, ax2, pin_load, wire in got:
        assert li in ax2 and J.near_f32(li, c), (rf, c, li, ax2)
        assert 0 <= wire <= J.remainder_bound(c, caps[rf]), (rf, c, wire)
        assert abs(pin_load + wire - (c - caps[rf])) <= 4 * J.f32_spacing(c), (rf, c, pin_load)
    problems, compared = J.g4_dcalc_judge(copy, {EINVP: outputs[EINVP]})
    rest = [x for x in problems if "no sta output for" not in x]
    assert rest == [], problems[:5]
    assert len(compared) == sum(len(t.slews) * len(t.loads) for t in tabs)
    print(f"G4 {EINVP} with Z {caps}: {len(got)} delay lookups on the index, "
          f"{len(compared)} values compared, run {run_dir}")

    # set_load = index: OpenSTA adds the pin's capacitance of the edge
    tcl = run_dir / "tcl"
    tcl.mkdir()
    text = (J.TCL / "g4_dcalc.tcl").read_text()
    at_index = text.replace("set_load -pin_load $load ", "set_load -pin_load $key_load ") \
        .replace("set_load -wire_load $wire ", "set_load -wire_load 0.0 ")
    assert at_index.count("$key_load [get_ports") == 1 and "-wire_load 0.0" in at_index
    planted.write(tcl / "g4_dcalc.tcl", at_index,
                  "set_load of the load index itself, the pin capacitance not subtracted")
    monkeypatch.setattr(J, "TCL", tcl)
    run2 = run_dir / "at_index"
    run2.mkdir()
    p, outputs = J.g4_dcalc_run(copy, run2, cells=[EINVP])
    monkeypatch.undo()
    assert p == [] and set(outputs) == {EINVP}
    got = edge_lookups(outputs[EINVP][1], caps)
    assert len(got) == want
    for rf, c, li, ax2, _, _ in got:
        assert not J.near_f32(li, c), (rf, c, li)
        assert abs(li - (c + caps[rf])) <= 4 * J.f32_spacing(c + caps[rf]), (rf, c, li)
    problems, _ = J.g4_dcalc_judge(copy, {EINVP: outputs[EINVP]})
    for t in tabs:
        for s in t.slews:
            for c in t.loads:
                head = f"{EINVP} {t.arc()} {t.kind} at slew {s} load {c}: sta looked up slew "
                assert any(head in x for x in problems), head
    assert all(EINVP in x or WARN_1210.search(x) or "no sta output for" in x
               for x in problems), problems[:5]


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("form", ["table", "scalar"])
def test_g4_disable_group_with_a_transition_table_fails(kind, form, tmp_path):
    """Section 4.4: a three_state_disable group holds cell_rise and cell_fall only. The real base
    in that form with a `kind` table put back into einvp_2's disable group (a copy of its
    enable group's, or the kit's scalar 0) fails G4's reading of the tables, on that group
    alone; the base itself passes it."""
    base = require_file(formed_copy())
    assert J.tables(parse_liberty_for_tools(base), base)[1] == []
    copy = planted.write(tmp_path / "disable_transition.lib",
                         TS.add_disable_transition(base.read_text(), kind, form == "scalar"),
                         f"einvp_2's three_state_disable group with a {kind} ({form})")
    _, problems = J.tables(parse_liberty_for_tools(copy), copy)
    assert len(problems) == 1, problems
    assert (f"{EINVP} TE->Z three_state_disable negative_unate: 1 {kind} table(s); a "
            f"three_state_disable group holds none" in problems[0]), problems


def test_g4_disable_group_without_transitions_warns(sta_tool, run_dir):
    """OpenSTA 3.1 warns on a timing group with cell tables and no transition table ("Warning
    1210: ... missing rise_transition." and fall_transition), a three_state_disable group
    included: OpenSTA prints exactly those two warnings on the real base in the form of section
    4.4, at the line of its disable group, and G4's read lets exactly those through (listed in
    READ_PASSED; MISSES.md holds the row, section 4.4 against 5.5). The same two lines taken
    against another line of the file than the disable group's are not let through (they stay
    and fail the read); the copy with both transition tables put back reads clean and lets
    nothing through."""
    base = require_file(formed_copy())
    rc, out, _ = J.sta([f"set lib_file {J.tcl_quote(base)}",
                        f"source {J.tcl_quote(J.TCL / 'g4_read.tcl')}"], run_dir, "raw_read")
    raw = [ln for ln in out.splitlines() if WARN_1210.search(ln)]
    assert len(raw) == 2 and {WARN_1210.search(x).group(1) for x in raw} == {"rise", "fall"}, out
    lines = J.disable_group_lines(base)
    assert len(lines) == 1 and all(f" line {min(lines)}, " in x for x in raw), (lines, raw)
    assert J.g4_read(base, run_dir) == []
    assert len(J.READ_PASSED[str(base)]) == 2
    # The same two lines said of another line of the file: not let through.
    moved, n = J.let_disable_warnings("\n".join(raw), {base: {min(lines) + 1}})
    assert n == () and moved.strip() == "\n".join(raw)
    text = base.read_text()
    for kind in ("rise_transition", "fall_transition"):
        text = TS.add_disable_transition(text, kind)
    back = planted.write(run_dir / "transitions_back.lib", text,
                         "einvp_2's disable group with its two transition tables put back")
    assert J.g4_read(back, run_dir) == [] and J.READ_PASSED[str(back)] == ()
