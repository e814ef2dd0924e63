"""Output limits, area and cell_footprint of every written cell (the specification, section 4.5).

Limits: every pin's max_transition is the header's default_max_transition (the header itself is
checked against the kit's by test_header.py). An output's max_capacitance is the last load
index, or, where a written transition (rise_transition or fall_transition of any of the
output's timing groups) at an input slew within max_transition exceeds max_transition at a
smaller load, the load at which the greatest such transition reaches it, interpolated in the
written table. The check recomputes it from the written tables with its own code: the greatest
transition G(load) over every table and every row at a slew index within max_transition, plus
the row at max_transition itself where it lies between two slew index values (interpolated
between them), each row interpolated linearly in the load; the first load interval whose end
has G above max_transition is searched by bisection (a fixed count of halvings) for the load
where G reaches it. Tolerance LIMIT_TOL: ten units of the tenth decimal savt writes (the
recomputation from the written, rounded table values moves the crossing by under one unit).

Area and cell_footprint against an independent read of the layout: the cell's structure in the
kit's GDS view (libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds, read with KLayout's Python
module), the box of its shapes on the layer the kit's KLayout layer properties name "boundary"
(libs.tech/klayout/tech/sky130A.lyp); savt reads another view (the Magic view's placement box).
(the cell has its one boundary shape on 236/0). The area must equal width times height within AREA_TOL (ten units of the tenth decimal, square
microns); cell_footprint must be the GDS structure's name without its drive-strength suffix
(`_<digits>`). The kit's own Liberty area and footprint are compared in one test as a
reference only, never as the expected value.

Writes work/reports/cell-limits.txt (`make reports` copies it into reports/) (the written and recomputed figures, with the savt runs).
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sta as JS  # noqa: E402
import judge_sim as JM  # noqa: E402
from conftest import LIB, REPO, all_libraries, lib_id, require_file  # noqa: E402

LIMIT_TOL = 1e-9      # Liberty units (ns, pF)
AREA_TOL = 1e-9       # square microns
HALVINGS = 100        # bisection steps for the crossing
REPORT = JM.REPORTS / "cell-limits.txt"


class CheckError(Exception):
    pass


def kit_path(rel):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set: the kit is needed")
    return Path(root) / "sky130A" / rel


GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LYP = "libs.tech/klayout/tech/sky130A.lyp"


# ------------------------------------------------------------------ the limit rule, own code
def _lerp(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def rows_within(slews, values, lim):
    """The rows at slew index values <= lim, and the row at lim between two index values."""
    rows = []
    for i, s in enumerate(slews):
        if s <= lim:
            rows.append(list(values[i]))
        elif i > 0 and slews[i - 1] < lim:
            rows.append([_lerp(slews[i - 1], s, a, b, lim) for a, b in zip(values[i - 1], values[i])])
            break
        else:
            break
    return rows


def greatest_at(tables, lim, load):
    """G(load): the greatest transition over every table and row within lim, each row
    interpolated linearly in the load."""
    g = None
    for t in tables:
        ls = t["loads"]
        j = 0
        while j < len(ls) - 2 and load > ls[j + 1]:
            j += 1
        for r in rows_within(t["slews"], t["values"], lim):
            v = _lerp(ls[j], ls[j + 1], r[j], r[j + 1], load)
            g = v if g is None else max(g, v)
    return g


def own_max_capacitance(tables, lim):
    """The check's own max_capacitance of an output (tables: dicts of slews, loads, values)."""
    if not tables:
        raise CheckError("no transition table")
    loads = tables[0]["loads"]
    for t in tables:
        if t["loads"] != loads:
            raise CheckError("the output's transition tables are on different load axes")
        if not rows_within(t["slews"], t["values"], lim):
            raise CheckError(f"no slew index within max_transition {lim}")
    if greatest_at(tables, lim, loads[0]) > lim:
        raise CheckError(f"the transition exceeds max_transition {lim} at the smallest load")
    for j in range(len(loads) - 1):
        if greatest_at(tables, lim, loads[j + 1]) > lim:
            lo, hi = loads[j], loads[j + 1]
            for _ in range(HALVINGS):
                mid = 0.5 * (lo + hi)
                if greatest_at(tables, lim, mid) > lim:
                    hi = mid
                else:
                    lo = mid
            return 0.5 * (lo + hi)
    return loads[-1]


# ------------------------------------------------------------------ reading a written library
def _num(v, where):
    try:
        return float(v)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: {v!r} is not a number") from None


def read_cells(path):
    """(library group, default_max_transition, {cell: group}, [tables]) of a written library."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: library missing")
    try:
        lib = JS.parse_liberty(path)
        tabs, problems = JS.tables(lib, path)
    except JS.LibertyError as e:
        raise CheckError(str(e)) from None
    if problems:
        raise CheckError("; ".join(problems))
    dmt = lib.attr("default_max_transition")
    if dmt is None:
        raise CheckError(f"{path}: no default_max_transition in the header")
    cells = {c.args[0]: c for c in lib.sub("cell") if c.args}
    if not cells:
        raise CheckError(f"{path}: no cell")
    return lib, _num(dmt, f"{path}: default_max_transition"), cells, tabs


def limit_figures(path):
    """[(cell, pin, direction, written max_transition, written max_capacitance or None,
    recomputed max_capacitance or None)] and the library's default_max_transition."""
    _, dmt, cells, tabs = read_cells(path)
    out = []
    for cname, cell in cells.items():
        for pin in cell.sub("pin"):
            pname = pin.args[0]
            where = f"{path}:{pin.line}: {cname} pin {pname}"
            d = pin.attr("direction")
            if d not in ("input", "output"):
                raise CheckError(f"{where}: direction {d!r}")
            mt = pin.attr("max_transition")
            if mt is None:
                raise CheckError(f"{where}: no max_transition")
            mt = _num(mt, f"{where} max_transition")
            if d == "input":
                out.append((cname, pname, d, mt, None, None))
                continue
            mc = pin.attr("max_capacitance")
            if mc is None:
                raise CheckError(f"{where}: no max_capacitance")
            mc = _num(mc, f"{where} max_capacitance")
            tr = [dict(slews=t.slews, loads=t.loads, values=t.values) for t in tabs
                  if t.cell == cname and t.pin == pname and t.kind.endswith("_transition")]
            if not tr:
                raise CheckError(f"{where}: no transition table")
            try:
                own = own_max_capacitance(tr, dmt)
            except CheckError as e:
                raise CheckError(f"{where}: {e}") from None
            out.append((cname, pname, d, mt, mc, own))
    return dmt, out


def limit_problems(path):
    try:
        dmt, figs = limit_figures(path)
    except CheckError as e:
        return [str(e)]
    p = []
    for cname, pname, d, mt, mc, own in figs:
        if abs(mt - dmt) > LIMIT_TOL:
            p.append(f"{path}: {cname} pin {pname}: max_transition {mt} is not the header's "
                     f"default_max_transition {dmt}")
        if d == "output" and abs(mc - own) > LIMIT_TOL:
            p.append(f"{path}: {cname} pin {pname}: max_capacitance {mc:.10f}, recomputed from "
                     f"its tables {own:.10f}")
    return p


# ------------------------------------------------------------------ the layout's own reading
def boundary_layers():
    """[(layer, datatype)] that the kit's KLayout layer properties name "boundary"."""
    lyp = kit_path(LYP)
    if not lyp.is_file():
        raise CheckError(f"{lyp}: kit layer properties missing")
    hits = re.findall(r"<name>\s*boundary\s*-\s*(\d+)/(\d+)\s*</name>", lyp.read_text())
    if not hits:
        raise CheckError(f"{lyp}: no layer named 'boundary'")
    return [(int(a), int(b)) for a, b in hits]


_BOXES = {}


def gds_box(cell, gds=None):
    """(width, height) in microns of the cell's one shape on the one "boundary" layer it has
    shapes on, in the kit's GDS view."""
    gds = Path(gds) if gds else kit_path(GDS)
    key = (str(gds), cell)
    if key in _BOXES:
        return _BOXES[key]
    if not gds.is_file():
        raise CheckError(f"{gds}: kit GDS view missing")
    try:
        import klayout.db as db
    except ImportError as e:
        raise CheckError(f"KLayout's Python module is needed to read {gds}: {e}") from None
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise CheckError(f"{gds}: no structure {cell}")
    found = []
    for layer, dt in boundary_layers():
        li = ly.find_layer(layer, dt)
        if li is None:
            continue
        shapes = list(ly.cell(cell).shapes(li).each())
        if shapes:
            found.append(((layer, dt), shapes))
    if len(found) != 1 or len(found[0][1]) != 1:
        raise CheckError(f"{gds}: {cell} has shapes on {[f[0] for f in found]} of the 'boundary' "
                         f"layers ({[len(f[1]) for f in found]} shapes), not one shape on one")
    b = found[0][1][0].dbbox()
    _BOXES[key] = (b.width(), b.height())
    return _BOXES[key]


def own_footprint(cell):
    m = re.fullmatch(r"(\w+__\w+?)_(\d+)", cell)
    if not m:
        raise CheckError(f"{cell}: no drive-strength suffix")
    return m.group(1)


def area_figures(path, gds=None):
    """[(cell, written area, GDS width * height, written footprint, own footprint)]."""
    _, _, cells, _ = read_cells(path)
    out = []
    for cname, cell in cells.items():
        where = f"{path}:{cell.line}: {cname}"
        a = cell.attr("area")
        fp = cell.attr("cell_footprint")
        if a is None or fp is None:
            raise CheckError(f"{where}: no {'area' if a is None else 'cell_footprint'}")
        w, h = gds_box(cname, gds)
        out.append((cname, _num(a, f"{where} area"), w * h, fp, own_footprint(cname)))
    return out


def area_problems(path, gds=None):
    try:
        figs = area_figures(path, gds)
    except CheckError as e:
        return [str(e)]
    p = []
    for cname, a, own, fp, own_fp in figs:
        if abs(a - own) > AREA_TOL:
            p.append(f"{path}: {cname}: area {a:.10f}, the GDS view's boundary {own:.10f}")
        if fp != own_fp:
            p.append(f"{path}: {cname}: cell_footprint {fp!r}, not {own_fp!r}")
    return p


# ------------------------------------------------------------------ the written libraries
@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_limits_follow_the_written_tables(lib):
    require_file(lib)
    p = limit_problems(lib)
    assert p == [], "\n".join(p)


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_area_and_footprint_match_the_gds_view(lib):
    require_file(lib)
    p = area_problems(lib)
    assert p == [], "\n".join(p)


def test_gds_view_against_the_kit_liberty_as_a_reference():
    """The GDS boundary of nand3_1 against the kit's tt_100C_1v80 Liberty area and footprint:
    a reference for the reading, never the expected value of savt's."""
    kit = kit_path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib")
    text = kit.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__nand3_1")'):]
    cell = cell[:cell.index("\n    }\n")]
    area = float(re.search(r"\n\s*area\s*:\s*([\d.]+)\s*;", cell).group(1))
    fp = re.search(r'cell_footprint\s*:\s*"(\w+)"', cell).group(1)
    w, h = gds_box("sky130_fd_sc_hd__nand3_1")
    assert (round(w, 6), round(h, 6)) == (1.84, 2.72)
    assert abs(w * h - area) < AREA_TOL
    assert fp == own_footprint("sky130_fd_sc_hd__nand3_1")


def test_cell_limits_report_written():
    lines = ["Output limits, area and cell_footprint of the written cells (the specification,",
             "section 4.5), against the checks' own recomputation from the written tables and",
             "their own reading of the kit's GDS view. Written by checks/test_cell_limits.py.", ""]
    try:
        for lib in all_libraries():
            dmt, figs = limit_figures(lib)
            lines.append(f"{lib.relative_to(REPO)} (savt run {JM.savt_runs(lib)}): "
                         f"default_max_transition {dmt:g}")
            for cname, pname, d, mt, mc, own in figs:
                if d == "output":
                    lines.append(f"  {cname} {pname}: max_transition {mt:g}, max_capacitance "
                                 f"{mc:.10f} pF, recomputed {own:.10f} pF")
            for cname, a, own, fp, own_fp in area_figures(lib):
                lines.append(f"  {cname}: area {a:.10f}, GDS boundary {own:.10f}; "
                             f"cell_footprint {fp}, own {own_fp}")
    except CheckError as e:
        pytest.fail(f"cell limits report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ the rule on made-up tables
def T(slews, loads, values):
    return dict(slews=slews, loads=loads, values=values)


def test_rule_limit_does_not_bite():
    t = T([0.01, 1.5], [0.001, 0.1], [[0.02, 0.8], [0.3, 1.5]])
    assert own_max_capacitance([t], 1.5) == 0.1


def test_rule_limit_bites():
    t = T([0.01, 1.5], [0.001, 0.05, 0.1], [[0.02, 0.4, 0.8], [0.3, 1.0, 2.0]])
    assert own_max_capacitance([t], 1.5) == pytest.approx(0.075, rel=1e-12)


def test_rule_greatest_in_both_orders():
    s, l = [0.01, 1.5], [0.001, 0.05, 0.1]
    rise = T(s, l, [[0.1, 0.5, 0.9], [0.2, 1.0, 2.0]])      # crosses at 0.075
    fall = T(s, l, [[0.1, 0.5, 0.9], [0.2, 1.0, 3.0]])      # crosses at 0.0625
    assert own_max_capacitance([rise, fall], 1.5) == pytest.approx(0.0625, rel=1e-12)
    assert own_max_capacitance([fall, rise], 1.5) == pytest.approx(0.0625, rel=1e-12)
    a = T(s, l, [[0.2, 1.0, 3.0], [0.2, 1.0, 2.0]])
    b = T(s, l, [[0.2, 1.0, 2.0], [0.2, 1.0, 3.0]])
    assert own_max_capacitance([a], 1.5) == pytest.approx(0.0625, rel=1e-12)
    assert own_max_capacitance([b], 1.5) == pytest.approx(0.0625, rel=1e-12)


def test_rule_off_grid_in_both_axes():
    t = T([0.5, 1.0, 1.5], [0.0, 0.1, 0.2], [[0.3, 0.5, 0.8], [0.4, 0.9, 1.4], [0.6, 1.2, 2.0]])
    # the row at 1.25 is [0.5, 1.05, 1.7]; the row at 1.5 lies beyond the limit
    want = 0.1 + (1.25 - 1.05) / (1.7 - 1.05) * 0.1
    assert own_max_capacitance([t], 1.25) == pytest.approx(want, rel=1e-12)


def test_rule_last_interval_four_different_corners():
    t = T([1.0, 2.0], [0.01, 0.11], [[0.5, 1.7], [0.9, 2.9]])
    assert own_max_capacitance([t], 1.5) == pytest.approx(0.06, rel=1e-12)


def test_rule_refuses_what_it_cannot_place():
    with pytest.raises(CheckError, match="no slew index"):
        own_max_capacitance([T([0.5, 1.5], [0.001, 0.1], [[0.2, 0.8], [0.3, 1.0]])], 0.4)
    with pytest.raises(CheckError, match="smallest load"):
        own_max_capacitance([T([0.5, 1.5], [0.001, 0.1], [[0.2, 0.8], [1.6, 2.0]])], 1.5)


def test_own_footprint():
    assert own_footprint("sky130_fd_sc_hd__nand3_1") == "sky130_fd_sc_hd__nand3"
    assert own_footprint("sky130_fd_sc_hdll__clkbuf_16") == "sky130_fd_sc_hdll__clkbuf"
    for bad in ("nand3_1", "sky130_fd_sc_hd__nand3", "sky130_fd_sc_hd__nand3_x"):
        with pytest.raises(CheckError):
            own_footprint(bad)


# ------------------------------------------------------------------ planted faults on a copy
def _planted(base, tmp_path, fn):
    text = require_file(base).read_text()
    new = fn(text)
    assert new != text, "the plant changed nothing"
    p = tmp_path / base.name
    p.write_text("/* deliberate test bug: a planted fault of checks/test_cell_limits.py */\n" + new)
    return p


def _attr(text, name, fn, nth=0):
    """Replaces the value of the nth `name : value;` line by fn(old value)."""
    ms = list(re.finditer(rf"^(\s*{name}\s*:\s*)([^;]*);", text, re.M))
    assert len(ms) > nth, name
    m = ms[nth]
    return text[:m.start(2)] + fn(m.group(2)) + text[m.end(2):]


BASE = LIB / "hd_hot150_plain.lib"


def test_base_library_passes():
    assert limit_problems(require_file(BASE)) == []
    assert area_problems(BASE) == []


@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_max_capacitance_just_past_each_side(tmp_path, f, fails):
    """The written value set to the recomputed one plus or minus just over and just under the
    tolerance."""
    own = next(x[5] for x in limit_figures(BASE)[1] if x[2] == "output")
    p = _planted(BASE, tmp_path, lambda t: _attr(t, "max_capacitance",
                                                  lambda v: f"{own + f * LIMIT_TOL:.15f}"))
    assert bool(limit_problems(p)) is fails


@pytest.mark.parametrize("name,nth", [("max_transition", 0), ("max_transition", 3)])
@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False)])
def test_max_transition_just_past_each_side(tmp_path, name, nth, f, fails):
    """On input pin A (the first max_transition) and on output Y (the fourth)."""
    p = _planted(BASE, tmp_path, lambda t: _attr(t, name, lambda v: f"{float(v) + f * LIMIT_TOL:.12f}",
                                                 nth))
    assert bool(limit_problems(p)) is fails


def test_max_capacitance_of_the_last_load_is_caught_where_the_limit_bites(tmp_path):
    """The written library's limit bites (nand3_1's fall_transition reaches 1.5 ns below the last
    load): writing the last load index instead, as savt did before, fails."""
    _, figs = limit_figures(BASE)
    y = next(f for f in figs if f[2] == "output")
    _, _, cells, tabs = read_cells(BASE)
    last = next(t.loads[-1] for t in tabs if t.kind == "fall_transition")
    assert y[5] < last - 1e-3, "the limit does not bite in the base library"
    p = _planted(BASE, tmp_path, lambda t: _attr(t, "max_capacitance", lambda v: f"{last:.10f}"))
    assert any("max_capacitance" in x for x in limit_problems(p))


def test_a_transition_table_changed_moves_the_recomputed_limit(tmp_path):
    """The slowest row of the first fall_transition raised by 1 % at every load: the recomputed
    crossing moves and the written max_capacitance no longer agrees with the tables."""
    def raise_row(text):
        i = text.index("fall_transition (")
        j = text.index("values (", i)
        k = text.index(");", j)
        rows = re.findall(r'"([^"]*)"', text[j:k])
        last = ", ".join(f"{float(x) * 1.01:.10f}" for x in rows[-1].split(","))
        block = text[j:k].replace(f'"{rows[-1]}"', f'"{last}"')
        return text[:j] + block + text[k:]
    p = _planted(BASE, tmp_path, raise_row)
    assert any("max_capacitance" in x for x in limit_problems(p))


@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_area_just_past_each_side(tmp_path, f, fails):
    p = _planted(BASE, tmp_path, lambda t: _attr(t, "area", lambda v: f"{float(v) + f * AREA_TOL:.12f}"))
    assert bool(area_problems(p)) is fails


def test_wrong_footprint_fails(tmp_path):
    p = _planted(BASE, tmp_path, lambda t: t.replace('cell_footprint : "sky130_fd_sc_hd__nand3"',
                                                     'cell_footprint : "sky130_fd_sc_hd__nand3_1"'))
    assert any("cell_footprint" in x for x in area_problems(p))


@pytest.mark.parametrize("name", ["max_capacitance", "max_transition", "area", "cell_footprint",
                                  "default_max_transition"])
def test_removed_attribute_fails(tmp_path, name):
    p = _planted(BASE, tmp_path, lambda t: re.sub(rf"\n\s*{name}\s*:[^;]*;", "", t, count=1))
    assert limit_problems(p) or area_problems(p)
    assert any(name in x for x in limit_problems(p) + area_problems(p))


def test_removed_or_garbled_library_fails(tmp_path):
    assert limit_problems(tmp_path / "gone.lib") and area_problems(tmp_path / "gone.lib")
    p = _planted(BASE, tmp_path, lambda t: t[: len(t) // 2])
    assert limit_problems(p) and area_problems(p)
    p = _planted(BASE, tmp_path, lambda t: _attr(t, "max_capacitance", lambda v: "0.1x"))
    assert any("not a number" in x for x in limit_problems(p))


def test_missing_gds_or_layer_properties_fails(tmp_path, monkeypatch):
    assert area_problems(BASE, gds=tmp_path / "gone.gds")
    monkeypatch.setattr(sys.modules[__name__], "LYP", "libs.tech/klayout/tech/gone.lyp")
    _BOXES.clear()
    p = area_problems(BASE)
    _BOXES.clear()
    assert any("layer properties missing" in x for x in p), p
