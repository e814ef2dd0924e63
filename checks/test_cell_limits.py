"""Output limits, area and cell_footprint of every cell of every written library (the
specification, section 4.5).

Libraries: conftest's all_libraries() (the merged work/lib/hd_<corner>_<kind>.lib and every
per-cell work/lib/<corner>/<kind>/<cell>.lib). Every cell a library holds is judged; a cell the
cell list names (conftest.listed_cells(); for a per-cell library its own cell) missing from a
library fails, except in an extracted library a cell that MISSES.md names on a row whose first
cell names the hd cell, the corner and 'extracted' (shared/misses.py, misses_row).

Limits: every pin's max_transition is the header's default_max_transition (the header itself is
checked against the kit's by test_header.py). An output's max_capacitance is the last load
index, or, where a written transition at an input slew within max_transition exceeds
max_transition at a smaller load, the load at which the greatest such transition reaches it,
interpolated in the written table. The transitions are EVERY written transition table of the
output (rise_transition and fall_transition of every timing group, the three-state ones
included: the combinational and three_state_enable groups; a three_state_disable group holds
none, section 4.4, and one that writes any fails the library through the checks' table reader,
judge_g4.tables). No group is left out. The check recomputes the limit from the written tables
with its own code: the greatest transition G(load) over every such table and every row at a
slew index within max_transition, plus the row at max_transition itself where it lies between
two slew index values (interpolated between them), each row interpolated linearly in the load;
the first load interval whose end has G above max_transition is searched by bisection (a fixed
count of halvings) for the load where G reaches it. Tolerance LIMIT_TOL: ten units of the tenth
decimal savt writes (the recomputation from the written, rounded table values moves the
crossing by under one unit).

Area and cell_footprint against an independent read of the layout: the cell's structure in the
kit's GDS view (libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds, read with KLayout's Python
module), the box of its shapes on the layer the kit's KLayout layer properties name "boundary"
(libs.tech/klayout/tech/sky130A.lyp); savt reads another view (the Magic view's placement box).
(each cell has its one boundary shape on 236/0). The area must equal width times height within
AREA_TOL (ten units of the tenth decimal, square microns); cell_footprint must be the GDS
structure's name without its drive-strength suffix (`_<digits>`). The kit's own Liberty area and
footprint of the seven cells are compared in one test as a reference only, never as the
expected value.

The planted cases change copies of work/lib/hd_hot150_plain.lib in the three-state form of
section 4.4 (checks/three_state_form.py: a base written before that form gets a made-up Z
capacitance and loses its disable transitions; one written in it is used as written).

Writes work/reports/cell-limits.txt (`make reports` copies it into reports/) (per library and
cell: the written and recomputed figures, with the savt runs).
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_entry as JE  # noqa: E402
import judge_g4 as JS  # noqa: E402
from shared.kit import kit_library  # noqa: E402
from shared.liberty import LibertyError, parse_liberty_for_tools  # noqa: E402
from shared.libraries import savt_runs  # noqa: E402
from shared.misses import misses_row  # noqa: E402
from shared.tools import REPORTS  # noqa: E402
import planted  # noqa: E402
import three_state_form as TS  # noqa: E402
from shared.tools import numbered_run_folder  # noqa: E402
from conftest import LIB, REPO, all_libraries, lib_id, listed_cells, require_file  # noqa: E402

LIMIT_TOL = 1e-9      # Liberty units (ns, pF)
AREA_TOL = 1e-9       # square microns
HALVINGS = 100        # bisection steps for the crossing
REPORT = REPORTS / "cell-limits.txt"
MISSES = REPO / "MISSES.md"
SEVEN = REPO / "lists" / "seven.txt"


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
        lib = parse_liberty_for_tools(path)
        tabs, problems = JS.tables(lib, path)
    except LibertyError as e:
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


def pin_figure(path, dmt, cname, pin, tabs):
    """(cell, pin, direction, written max_transition, written max_capacitance or None,
    recomputed max_capacitance or None, transition tables counted) of one pin; CheckError
    naming the file and line."""
    pname = pin.args[0] if pin.args else "?"
    where = f"{path}:{pin.line}: {cname} pin {pname}"
    d = pin.attr("direction")
    if d not in ("input", "output"):
        raise CheckError(f"{where}: direction {d!r}")
    mt = pin.attr("max_transition")
    if mt is None:
        raise CheckError(f"{where}: no max_transition")
    mt = _num(mt, f"{where} max_transition")
    if d == "input":
        return (cname, pname, d, mt, None, None, 0)
    mc = pin.attr("max_capacitance")
    if mc is None:
        raise CheckError(f"{where}: no max_capacitance")
    mc = _num(mc, f"{where} max_capacitance")
    mine = [t for t in tabs if t.cell == cname and t.pin == pname and t.kind.endswith("_transition")]
    tr = [dict(slews=t.slews, loads=t.loads, values=t.values) for t in mine]
    if not tr:
        raise CheckError(f"{where}: no transition table")
    try:
        own = own_max_capacitance(tr, dmt)
    except CheckError as e:
        raise CheckError(f"{where}: {e}") from None
    return (cname, pname, d, mt, mc, own, len(tr))


def limit_figures(path):
    """(default_max_transition, [pin_figure of every pin of every cell], [problems of the cells
    that could not be read]): a cell that cannot be read fails alone."""
    _, dmt, cells, tabs = read_cells(path)
    out, errors = [], []
    for cname, cell in cells.items():
        try:
            out += [pin_figure(path, dmt, cname, pin, tabs) for pin in cell.sub("pin")]
        except CheckError as e:
            errors.append(str(e))
    return dmt, out, errors


def library_required(path):
    """(the cells the library must hold, corner, kind) from its path under work/lib/: the
    listed cells for a merged library, its own cell for a per-cell one."""
    try:
        rel = Path(path).relative_to(LIB)
    except ValueError:
        raise CheckError(f"{path}: not under {LIB}: which cells it must hold is not known") from None
    if len(rel.parts) == 1:
        parts = rel.stem.split("_")
        if len(parts) != 3 or parts[0] != "hd":
            raise CheckError(f"{path}: not a merged library name hd_<corner>_<kind>.lib")
        return listed_cells(), parts[1], parts[2]
    if len(rel.parts) != 3:
        raise CheckError(f"{path}: not work/lib/<corner>/<kind>/<cell>.lib")
    return [rel.stem], rel.parts[0], rel.parts[1]


def presence_problems(path, held, as_lib=None, misses=MISSES):
    """A cell the library must hold (library_required of as_lib, default the path itself)
    missing from it fails, except in an extracted library a cell MISSES.md names
    (shared/misses.py, misses_row). Returns (problems, [(cell, MISSES row)])."""
    required, corner, kind = library_required(as_lib or path)
    p, left = [], []
    for n in required:
        if n in held:
            continue
        row = misses_row(misses, n[len(JE.PREFIX):], corner) if kind == "extracted" else None
        if row:
            left.append((n, row))
        else:
            p.append(f"{path}: listed cell {n} is missing"
                     + (f" (and no MISSES.md row names it, {corner} and extracted)" if kind == "extracted" else ""))
    if len(required) == 1 and Path(as_lib or path).parent != LIB and set(held) - set(required):
        p.append(f"{path}: a per-cell library of {required[0]} holds {' '.join(held)}")
    return p, left


def limit_problems(path, as_lib=None):
    """Every failure of the library's limits, one line each (empty: pass); as_lib: the library
    whose place a copy stands in (which cells it must hold)."""
    try:
        dmt, figs, errors = limit_figures(path)
        p, _ = presence_problems(path, read_cells(path)[2], as_lib)
    except CheckError as e:
        return [str(e)]
    p = errors + p
    for cname, pname, d, mt, mc, own, _ in figs:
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
    """([(cell, written area, GDS width * height, written footprint, own footprint)],
    [problems of the cells that could not be judged]): a cell fails alone."""
    _, _, cells, _ = read_cells(path)
    out, errors = [], []
    for cname, cell in cells.items():
        where = f"{path}:{cell.line}: {cname}"
        try:
            a = cell.attr("area")
            fp = cell.attr("cell_footprint")
            if a is None or fp is None:
                raise CheckError(f"{where}: no {'area' if a is None else 'cell_footprint'}")
            w, h = gds_box(cname, gds)
            out.append((cname, _num(a, f"{where} area"), w * h, fp, own_footprint(cname)))
        except CheckError as e:
            errors.append(str(e) if str(e).startswith(str(path)) else f"{where}: {e}")
    return out, errors


def area_problems(path, gds=None):
    try:
        figs, p = area_figures(path, gds)
    except CheckError as e:
        return [str(e)]
    for cname, a, own, fp, own_fp in figs:
        if abs(a - own) > AREA_TOL:
            p.append(f"{path}: {cname}: area {a:.10f}, the GDS view's boundary {own:.10f}")
        if fp != own_fp:
            p.append(f"{path}: {cname}: cell_footprint {fp!r}, not {own_fp!r}")
    return p


# ------------------------------------------------------------------ the written libraries
def left_out(lib):
    """The MISSES.md row of a per-cell extracted library that is not written and whose cell
    MISSES.md names (shared/misses.py, misses_row), else None."""
    try:
        required, corner, kind = library_required(lib)
    except CheckError:
        return None
    if Path(lib).is_file() or kind != "extracted" or Path(lib).parent == LIB:
        return None
    return misses_row(MISSES, required[0][len(JE.PREFIX):], corner)


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_limits_follow_the_written_tables(lib):
    row = left_out(lib)
    if row:
        print(f"{lib}: not written; MISSES.md: {row}")
        return
    require_file(lib)
    p = limit_problems(lib)
    assert p == [], "\n".join(p)


@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_area_and_footprint_match_the_gds_view(lib):
    row = left_out(lib)
    if row:
        print(f"{lib}: not written; MISSES.md: {row}")
        return
    require_file(lib)
    p = area_problems(lib)
    assert p == [], "\n".join(p)


def seven():
    return listed_cells(SEVEN)


def kit_cell(cell):
    lib = kit_library()
    cs = lib.sub("cell", cell)
    assert len(cs) == 1, cell
    return cs[0]


@pytest.mark.parametrize("cell", seven())
def test_gds_view_against_the_kit_liberty_as_a_reference(cell):
    """The GDS boundary of each of the seven cells against the kit's tt_100C_1v80 Liberty area
    and footprint: a reference for the reading, never the expected value of savt's. Read in
    this session: every cell 2.72 um high; widths nand3_1 1.84, a21oi_2 3.22, o22ai_1 2.30,
    xor2_1 3.22, mux2i_1 3.68, einvp_2 3.22, clkbuf_8 5.06 um (work/reports/cell-limits.txt)."""
    g = kit_cell(cell)
    area = float(g.attr("area"))
    fp = g.attr("cell_footprint").strip('"')
    w, h = gds_box(cell)
    assert round(h, 6) == 2.72
    assert abs(w * h - area) < AREA_TOL, (cell, w, h, area)
    assert fp == own_footprint(cell)


def test_cell_limits_report_written():
    lines = ["Output limits, area and cell_footprint of every cell of every written library (the",
             "specification, section 4.5), against the checks' own recomputation from every",
             "written transition table of each output (no group left out) and their own reading",
             "of the kit's GDS view. Written by checks/test_cell_limits.py.", "",
             "The kit's GDS view (width x height um, area um2) and the kit's Liberty area:"]
    try:
        for cell in seven():
            w, h = gds_box(cell)
            lines.append(f"  {cell}: {w:.3f} x {h:.3f} = {w * h:.4f}; kit Liberty area "
                         f"{float(kit_cell(cell).attr('area')):.4f}")
        lines.append("")
        for lib in all_libraries():
            row = left_out(lib)
            if row:
                lines += [f"{lib.relative_to(REPO)}: not written; MISSES.md: {row.strip()[:120]}", ""]
                continue
            dmt, figs, errors = limit_figures(lib)
            miss, left = presence_problems(lib, read_cells(lib)[2])
            problems = limit_problems(lib) + area_problems(lib)
            lines.append(f"{lib.relative_to(REPO)} (savt run {savt_runs(lib)}): "
                         f"default_max_transition {dmt:g}: {'pass' if not problems else 'FAIL'}")
            lines += [f"  FAIL {x}" for x in problems]
            lines += [f"  {n}: left out, MISSES.md: {r.strip()[:120]}" for n, r in left]
            areas = {f[0]: f for f in area_figures(lib)[0]}
            for cname in read_cells(lib)[2]:
                ins = [f for f in figs if f[0] == cname and f[2] == "input"]
                if ins:
                    lines.append(f"  {cname} inputs: " + ", ".join(f"{f[1]} max_transition {f[3]:g}" for f in ins))
                for _, pname, d, mt, mc, own, ntab in (f for f in figs if f[0] == cname):
                    if d == "output":
                        lines.append(f"  {cname} {pname}: max_transition {mt:g}, max_capacitance "
                                     f"{mc:.10f} pF, recomputed {own:.10f} pF over {ntab} "
                                     f"transition tables")
                if cname in areas:
                    _, a, own, fp, own_fp = areas[cname]
                    lines.append(f"  {cname}: area {a:.10f}, GDS boundary {own:.10f}; "
                                 f"cell_footprint {fp}, own {own_fp}")
            lines.append("")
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
REAL = LIB / "hd_hot150_plain.lib"      # the library the copies stand in for (as_lib)
_BASE = []


def base():
    """The base of the planted cases: REAL in the three-state form of section 4.4
    (checks/three_state_form.py), written once per session into a run folder as a control
    copy; REAL itself where it is missing (the test then FAILS on it)."""
    if not REAL.is_file():
        return REAL
    if not _BASE:
        try:
            _BASE.append(TS.write_formed(REAL, numbered_run_folder("limits_formed") / REAL.name))
        except TS.FormError as e:
            pytest.fail(f"{REAL}: {e}", pytrace=False)
    return _BASE[0]
EINVP = "sky130_fd_sc_hd__einvp_2"


def _planted(base, tmp_path, fn, what="a planted fault of checks/test_cell_limits.py"):
    text = require_file(base).read_text()
    new = fn(text)
    assert new != text, "the plant changed nothing"
    return planted.write(tmp_path / base.name, new, what)


def _span(text, kind, name, start=0, end=None):
    """(start, end) of the group `kind ("name") { ... }` in text[start:end], braces matched."""
    end = len(text) if end is None else end
    m = re.compile(rf'^\s*{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', re.M).search(text, start, end)
    assert m, f"no {kind} {name}"
    depth, i = 0, m.end() - 1
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), i + 1
        i += 1


def _attr(text, name, fn, nth=0, span=None):
    """Replaces the value of the nth `name : value;` line (inside span) by fn(old value)."""
    a, b = span or (0, len(text))
    ms = list(re.finditer(rf"^(\s*{name}\s*:\s*)([^;]*);", text[a:b], re.M))
    assert len(ms) > nth, name
    m = ms[nth]
    return text[:a + m.start(2)] + fn(m.group(2)) + text[a + m.end(2):]


def base_cells():
    return list(read_cells(require_file(base()))[2])


def outputs(path=None):
    """{cell: (output pin, recomputed max_capacitance)} of the library (the base's)."""
    return {f[0]: (f[1], f[5]) for f in limit_figures(path or base())[1] if f[2] == "output"}


def in_cell(text, cell, name, fn, nth=0, pin=None):
    span = _span(text, "cell", cell)
    if pin is not None:
        span = _span(text, "pin", pin, *span)
    return _attr(text, name, fn, nth, span)


def test_base_library_passes():
    assert limit_problems(require_file(base()), as_lib=REAL) == []
    assert area_problems(base()) == []


def test_base_holds_the_listed_cells():
    """The planted cases below are made on every cell of the base library: it must hold every
    listed cell (einvp_2, whose three-state groups are planted below, is one)."""
    assert set(listed_cells()) <= set(base_cells()), (listed_cells(), base_cells())


@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_max_capacitance_just_past_each_side(tmp_path, f, fails):
    """Each cell's written value in turn set to the recomputed one plus or minus just over and
    just under the tolerance: that cell alone fails (or none)."""
    for cell, (pin, own) in outputs().items():
        p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "max_capacitance",
                                                        lambda v: f"{own + f * LIMIT_TOL:.15f}", pin=pin),
                     f"{cell} max_capacitance moved by {f} x LIMIT_TOL")
        probs = limit_problems(p, as_lib=REAL)
        assert bool(probs) is fails, (cell, probs)
        assert all(cell in x for x in probs), probs


def test_one_cell_with_a_wrong_max_capacitance_among_right_ones(tmp_path):
    """One cell's max_capacitance 1 % high in a library of right ones: exactly that cell's
    output fails."""
    cells = base_cells()
    cell = cells[len(cells) // 2]
    pin, own = outputs()[cell]
    p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "max_capacitance",
                                                    lambda v: f"{float(v) * 1.01:.10f}", pin=pin),
                 f"{cell} max_capacitance 1 % high")
    probs = limit_problems(p, as_lib=REAL)
    assert len(probs) == 1 and f"{cell} pin {pin}: max_capacitance" in probs[0], probs


@pytest.mark.parametrize("which", ["input", "output"])
@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False)])
def test_max_transition_just_past_each_side(tmp_path, which, f, fails):
    """On the first input pin and on the output of every cell in turn."""
    for cell in base_cells():
        pins = [x for x in limit_figures(base())[1] if x[0] == cell and x[2] == which]
        pin = pins[0][1]
        p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "max_transition",
                                                        lambda v: f"{float(v) + f * LIMIT_TOL:.12f}", pin=pin),
                     f"{cell} pin {pin} max_transition moved by {f} x LIMIT_TOL")
        probs = limit_problems(p, as_lib=REAL)
        assert bool(probs) is fails, (cell, pin, probs)
        assert all(f"{cell} pin {pin}" in x for x in probs), probs


def test_max_capacitance_of_the_last_load_is_caught_where_the_limit_bites(tmp_path):
    """Where the written library's limit bites (a cell's transition reaches 1.5 ns below the
    last load: nand3_1 at least), writing the last load index instead, as savt did before,
    fails on that cell alone."""
    _, _, cells, tabs = read_cells(base())
    bites = []
    for cell, (pin, own) in outputs().items():
        last = next(t.loads[-1] for t in tabs if t.cell == cell and t.pin == pin
                    and t.kind == "fall_transition")
        if own < last - 1e-3:
            bites.append(cell)
            p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "max_capacitance",
                                                            lambda v: f"{last:.10f}", pin=pin),
                         f"{cell} max_capacitance set to the last load index")
            probs = limit_problems(p, as_lib=REAL)
            assert probs and all(f"{cell} pin {pin}: max_capacitance" in x for x in probs), probs
    assert "sky130_fd_sc_hd__nand3_1" in bites, f"the limit bites only in {bites}"


def _raise_last_row(text, start, end, factor=1.01):
    """The slowest row of the first fall_transition in text[start:end] times factor."""
    i = text.index("fall_transition (", start, end)
    j = text.index("values (", i)
    k = text.index(");", j)
    rows = re.findall(r'"([^"]*)"', text[j:k])
    last = ", ".join(f"{float(x) * factor:.10f}" for x in rows[-1].split(","))
    block = text[j:k].replace(f'"{rows[-1]}"', f'"{last}"')
    return text[:j] + block + text[k:]


def test_a_transition_table_changed_moves_the_recomputed_limit(tmp_path):
    """The slowest row of nand3_1's first fall_transition raised by 1 % at every load: the
    recomputed crossing moves and nand3_1's written max_capacitance no longer agrees."""
    cell = "sky130_fd_sc_hd__nand3_1"
    p = _planted(base(), tmp_path, lambda t: _raise_last_row(t, *_span(t, "cell", cell)),
                 f"{cell} first fall_transition's slowest row 1 % higher")
    probs = limit_problems(p, as_lib=REAL)
    assert probs and all(cell in x and "max_capacitance" in x for x in probs), probs


def _need_einvp():
    if EINVP not in base_cells():
        pytest.fail(f"{base()} holds no {EINVP}: its three-state groups cannot be planted", pytrace=False)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("side,fails", [(1, True), (-1, False)])
def test_enable_transition_past_max_transition_moves_the_limit(tmp_path, kind, side, fails):
    """einvp_2's three_state_enable `kind` is counted like any other transition table: one of
    its values, in the slowest row within max_transition and at the largest load index below
    the written max_capacitance, set ten LIMIT_TOL past max_transition makes the recomputed
    limit fall below the written one, and the copy fails on einvp_2 alone; set ten LIMIT_TOL
    under it, the limit and the verdict do not move."""
    _need_einvp()
    _, dmt, _, tabs = read_cells(base())
    (fig,) = [f for f in limit_figures(base())[1] if f[0] == EINVP and f[2] == "output"]
    _, pin, _, _, mc, own, _ = fig
    (t,) = [x for x in tabs if x.cell == EINVP and x.pin == pin and x.kind == kind
            and x.type == "three_state_enable"]
    i = max(k for k, s in enumerate(t.slews) if s <= dmt)
    j = max(k for k, c in enumerate(t.loads) if c < mc - 100 * LIMIT_TOL)
    assert j >= 1 and t.values[i][j] < dmt - 10 * LIMIT_TOL, (i, j, t.values[i][j])
    new = dmt + side * 10 * LIMIT_TOL
    p = _planted(base(), tmp_path, lambda x: TS.replace_table_value(x, t, i, j, new),
                 f"{EINVP} three_state_enable {kind} at slew {t.slews[i]}, load {t.loads[j]} "
                 f"set to {new:.10f}")
    probs = limit_problems(p, as_lib=REAL)
    moved = outputs(p)[EINVP][1]
    print(f"{EINVP} {pin} {kind} {new:.10f} at load {t.loads[j]}: recomputed {moved:.10f} pF, "
          f"written {mc:.10f} pF")
    if fails:
        assert moved < mc - LIMIT_TOL and t.loads[j - 1] <= moved <= t.loads[j], (moved, mc)
        assert len(probs) == 1 and f"{EINVP} pin {pin}: max_capacitance" in probs[0], probs
    else:
        assert moved == own and probs == [], (moved, own, probs)


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_disable_group_with_a_transition_table_fails(tmp_path, kind):
    """Section 4.4: a three_state_disable group holds no transition table. The base with a
    `kind` table (a copy of einvp_2's enable one) put into its disable group fails."""
    _need_einvp()
    p = _planted(base(), tmp_path, lambda t: TS.add_disable_transition(t, kind),
                 f"{EINVP} three_state_disable group with a {kind} table")
    probs = limit_problems(p, as_lib=REAL)
    assert len(probs) == 1 and f"{EINVP} TE->Z three_state_disable negative_unate: 1 {kind} " \
        f"table(s); a three_state_disable group holds none" in probs[0], probs


@pytest.mark.parametrize("f,fails", [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_area_just_past_each_side(tmp_path, f, fails):
    """Each cell's area in turn moved by just over and just under the tolerance: that cell alone
    fails (or none)."""
    for cell in base_cells():
        p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "area",
                                                        lambda v: f"{float(v) + f * AREA_TOL:.12f}"),
                     f"{cell} area moved by {f} x AREA_TOL")
        probs = area_problems(p)
        assert bool(probs) is fails, (cell, probs)
        assert all(cell in x for x in probs), probs


def test_wrong_footprint_fails(tmp_path):
    """One cell's footprint with its drive-strength suffix: that cell alone fails."""
    cells = base_cells()
    cell = cells[-1]
    p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "cell_footprint", lambda v: f'"{cell}"'),
                 f"{cell} cell_footprint with its drive suffix")
    probs = area_problems(p)
    assert len(probs) == 1 and cell in probs[0] and "cell_footprint" in probs[0], probs


@pytest.mark.parametrize("name", ["max_capacitance", "max_transition", "area", "cell_footprint"])
def test_removed_attribute_fails(tmp_path, name):
    """Removed from one cell (the second): that cell fails, naming the attribute."""
    cell = base_cells()[1]

    def drop(t):
        a, b = _span(t, "cell", cell)
        return t[:a] + re.sub(rf"\n\s*{name}\s*:[^;]*;", "", t[a:b], count=1) + t[b:]
    p = _planted(base(), tmp_path, drop, f"{cell} {name} removed")
    probs = limit_problems(p, as_lib=REAL) + area_problems(p)
    assert probs and all(cell in x and name in x for x in probs), probs


def test_removed_default_max_transition_fails(tmp_path):
    p = _planted(base(), tmp_path, lambda t: re.sub(r"\n\s*default_max_transition\s*:[^;]*;", "", t, count=1),
                 "default_max_transition removed")
    assert any("default_max_transition" in x for x in limit_problems(p, as_lib=REAL))


def test_removed_or_garbled_library_fails(tmp_path):
    assert limit_problems(tmp_path / "gone.lib") and area_problems(tmp_path / "gone.lib")
    p = _planted(base(), tmp_path, lambda t: t[: len(t) // 2], "cut in half")
    assert limit_problems(p, as_lib=REAL) and area_problems(p)
    cell = base_cells()[-1]
    p = _planted(base(), tmp_path, lambda t: in_cell(t, cell, "max_capacitance", lambda v: "0.1x"),
                 f"{cell} max_capacitance garbled")
    probs = limit_problems(p, as_lib=REAL)
    assert len(probs) == 1 and "not a number" in probs[0] and cell in probs[0], probs


def test_listed_cell_missing_fails(tmp_path):
    """A copy of the base library with one listed cell's group removed fails, naming the cell."""
    cell = base_cells()[1]
    p = _planted(base(), tmp_path, lambda t: (lambda a, b: t[:a] + t[b:])(*_span(t, "cell", cell)),
                 f"{cell} removed")
    probs = limit_problems(p, as_lib=REAL)
    assert probs and all(f"listed cell {cell} is missing" in x for x in probs), probs


def test_extracted_cell_left_out_only_with_its_misses_row(tmp_path):
    """In an extracted library a missing listed cell passes only where MISSES.md names it
    (hd cell, corner, 'extracted'); the same copy with a MISSES.md that does not fails."""
    ext = LIB / "hd_hot150_extracted.lib"
    cells = list(read_cells(require_file(ext))[2])
    cell = cells[-1]
    p = _planted(ext, tmp_path, lambda t: (lambda a, b: t[:a] + t[b:])(*_span(t, "cell", cell)),
                 f"{cell} removed")
    short = cell[len(JE.PREFIX):]
    # The repository's MISSES.md rows stay (cells it already leaves out of the extracted
    # libraries keep theirs); the copy adds a row for the removed cell, or one of another corner.
    real = (REPO / "MISSES.md").read_text()
    with_row = tmp_path / "MISSES_with.md"
    with_row.write_text(real + f"| C-hd-{short}-hot150 extracted | G1 error 31 % | 10 % | made-up row of a test |\n")
    without = tmp_path / "MISSES_without.md"
    without.write_text(real + f"| C-hd-{short}-tt100 extracted | G1 error 31 % | 10 % | another corner |\n")
    held = read_cells(p)[2]
    probs, left = presence_problems(p, held, as_lib=ext, misses=with_row)
    assert probs == [] and cell in [n for n, _ in left], (probs, left)
    probs, left = presence_problems(p, held, as_lib=ext, misses=without)
    assert cell not in [n for n, _ in left] and len(probs) == 1 and cell in probs[0], (probs, left)


def test_missing_gds_or_layer_properties_fails(tmp_path, monkeypatch):
    assert area_problems(base(), gds=tmp_path / "gone.gds")
    monkeypatch.setattr(sys.modules[__name__], "LYP", "libs.tech/klayout/tech/gone.lyp")
    _BOXES.clear()
    p = area_problems(base())
    _BOXES.clear()
    assert any("layer properties missing" in x for x in p), p
