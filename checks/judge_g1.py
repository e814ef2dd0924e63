"""Judge of gate G1, kit median (the specification, section 5.2), on every cell of the written
tt100 libraries against the kit's hd sky130_fd_sc_hd__tt_100C_1v80.lib.

What is compared. Every timing group of every output pin of a written cell is matched to the
kit's group of that cell by (output pin, related_pin, timing_type, timing_sense); a group of
either side with no partner, or a key given twice, fails. In each matched group the tables
cell_rise, cell_fall, rise_transition and fall_transition are compared at every grid point of
the kit's table: each kit slew index value must be on the written grid (the written grid
holds more points, those savt inserts between the kit's; they are not compared). The error of
a value is (written - kit) / |kit|.

At the same external load. The load index of both is total_output_net_capacitance, to which
OpenSTA adds the driver pin's own capacitance (rise_capacitance for a rising output,
fall_capacitance for a falling one, else capacitance); a kit table value at load index L holds
for an external load of L less the kit's own pin capacitance. Where an output pin carries a
capacitance (einvp_2's Z: the kit writes 0.002543 pF, savt its own measured value), the written
value compared is the written table at the same external load, i.e. at L - C_kit + C_written,
interpolated linearly in load between the written load index values on the kit's slew row, and
past the written axis's end along its last interval (as OpenSTA would look it up for that
net); where neither writes one the lookup is L itself, on the written grid. (Compared at the same index
instead, einvp_2's tables would differ by the difference of the two pin capacitances, about 1
fF plain and 2.7 fF extracted: an offset of the index, not of the cell.)

Not compared: the kit writes the rise_transition and fall_transition of einvp_2's
three_state_disable group (TE -> Z) as scalars 0 (template "scalar", one value 0). A
three_state_disable group of savt's holds cell_rise and cell_fall only (the specification,
section 4.4: a released output has no driven edge), so there is nothing to compare them with;
they are named in the report as not compared. A written three_state_disable group that holds a
transition table (a full table or a scalar) fails: the cell cannot be judged. Any other scalar
kit table, or a kit value 0 in a full table, stops the check (it would have no relative
error).

Verdicts (bounds: 25 % for the plain netlist, 10 % for the extracted one):
- per cell: the median |error| over every compared value of the cell is at most the bound;
- per library: the median |error| over all compared values of all its cells is at most the
  bound, and every cell passes.
Per cell the report also gives the median per table kind, and per timing group its median and
its worst value (greatest |error|, with its table and point).

Extracted cells that miss (the specification, section 5.2; MISSES.md): the committed list
lists/extracted-left-out.txt names the hd cells left out of the extracted libraries (`make libs`
merges work/lib/<corner>/extracted/*.lib without them, every corner). G1 judges the per-cell
extracted library work/lib/tt100/extracted/<cell>.lib of every listed cell:
- one that misses 10 % must be on the left-out list AND stand on MISSES.md in the rows whose
  first column is `C-hd-<short>-tt100 extracted` and `C-hd-<short>-hot150 extracted`, each with
  the measured median |error| (in %, at least one decimal, equal to the measured one rounded to
  the decimals written) in the measured-value column;
- one on the left-out list that meets 10 % fails (it must come back into the library);
- a left-out cell present in a merged extracted library (tt100 or hot150) fails, and a listed
  cell not left out that a merged library lacks fails.

This module is the checks' own: it reads Liberty with the checks' shared reader
(shared/liberty.py) and shares no code with savt's src/.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from shared import stats
from shared.decimals import numbers
from shared.liberty import parse_liberty
from shared.liberty_tables import KINDS, axis_index, read_table, table_cell
from shared.libraries import library_corner, savt_runs
from shared.stats import median
from shared.tools import REPO, CheckError, sha256_file

PREFIX = "sky130_fd_sc_hd__"
DISABLE = "three_state_disable"
TRANSITIONS = ("rise_transition", "fall_transition")
BOUND = {"plain": 0.25, "extracted": 0.10}
LEFT_OUT = REPO / "lists" / "extracted-left-out.txt"
MISSES = REPO / "MISSES.md"
LIB = REPO / "work" / "lib"
KIT_FILE = "sky130_fd_sc_hd__tt_100C_1v80.lib"


# --------------------------------------------------------------------------------------------
# Reading the timing groups of a cell


@dataclass
class Scalar:
    """A table written as one value (no index of its own)."""
    value: float
    where: str


@dataclass
class TimingGroup:
    cell: str
    pin: str
    related: str
    type: str
    sense: str
    where: str
    tables: dict = field(default_factory=dict)      # kind -> liberty_tables.Table or Scalar

    @property
    def key(self):
        return (self.pin, self.related, self.type, self.sense)

    def name(self):
        return f"{self.related}->{self.pin} {self.type} {self.sense}"


def _unquote(v):
    return None if v is None else v.strip().strip('"')


def _scalar(group):
    """A Scalar if the table group holds neither index_1 nor index_2 and one value."""
    if "index_1" in group.complex or "index_2" in group.complex:
        return None
    vals = group.complex.get("values")
    if not vals or len(vals) != 1:
        return None
    args, line = vals[0]
    nums = numbers(",".join(args), f"{group.path}:{line}")
    if len(nums) != 1:
        return None
    return Scalar(nums[0], group.where())


def cell_groups(lib, cell):
    """The timing groups of every output pin of the cell, in the library's order, each with its
    tables in seconds and farads (or a Scalar): all four in a group, but for the transition
    tables of a three_state_disable group, which may be absent (cell_errors judges them). None
    if the library holds no such cell. A kind of table missing (where it may not be) or given
    twice in a group, or a key given twice, is a CheckError."""
    found = table_cell(lib, cell)
    if found is None:
        return None
    cg, templates, tunit, cunit = found
    out, seen = [], {}
    outputs = [p for p in cg.sub("pin") if _unquote(p.attr("direction")) == "output"]
    if not outputs:
        raise CheckError(f"{cg.where()}: cell {cell} has no output pin")
    for p in outputs:
        for t in p.sub("timing"):
            g = TimingGroup(cell, p.name(), _unquote(t.attr("related_pin")),
                            _unquote(t.attr("timing_type")) or "combinational",
                            _unquote(t.attr("timing_sense")), t.where())
            if not g.related or not g.sense:
                raise CheckError(f"{t.where()}: {cell} timing group without related_pin or "
                                 f"timing_sense")
            if g.key in seen:
                raise CheckError(f"{t.where()}: {cell} second timing group {g.name()} (first "
                                 f"at {seen[g.key]})")
            seen[g.key] = t.where()
            for kind in KINDS:
                gs = t.sub(kind)
                if not gs and g.type == DISABLE and kind in TRANSITIONS:
                    continue
                if len(gs) != 1:
                    raise CheckError(f"{t.where()}: {cell} {g.name()}: {len(gs)} {kind} tables")
                s = _scalar(gs[0])
                g.tables[kind] = s if s is not None else read_table(gs[0], lib, templates, tunit,
                                                                  cunit)
                if isinstance(g.tables[kind], Scalar):
                    g.tables[kind].value *= tunit
            out.append(g)
    return out


# --------------------------------------------------------------------------------------------
# Comparing one cell


def not_compared(kit_group, kind, table):
    """The one kind of kit table G1 does not compare: the scalar 0 transitions of a
    three_state_disable group."""
    return (isinstance(table, Scalar) and table.value == 0.0
            and kit_group.type == DISABLE and kind in TRANSITIONS)


def output_pin_caps(lib, cell):
    """{output pin: (rise, fall)} in farads of the cell's output pins that carry a capacitance
    (rise_capacitance and fall_capacitance, each falling back on capacitance); pins that carry
    none are absent. A rise or fall value without capacitance beside it is a CheckError."""
    found = table_cell(lib, cell)
    if found is None:
        return {}
    cg, _, _, cunit = found
    out = {}
    for p in cg.sub("pin"):
        if _unquote(p.attr("direction")) != "output":
            continue
        vals = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = p.attrs.get(key)
            if v is not None:
                nums = numbers(v[0], f"{p.path}:{v[1]}")
                if len(nums) != 1:
                    raise CheckError(f"{p.path}:{v[1]}: {cell} pin {p.name()} {key} is not one number")
                vals[key] = nums[0] * cunit
        if not vals:
            continue
        if "capacitance" not in vals:
            raise CheckError(f"{p.where()}: {cell} pin {p.name()} has a rise or fall capacitance "
                             f"and no capacitance")
        out[p.name()] = (vals.get("rise_capacitance", vals["capacitance"]),
                         vals.get("fall_capacitance", vals["capacitance"]))
    return out


def lookup_load(loads, row, x, where):
    """The row's value at load x, linear between the neighbouring load index values, and
    beyond an end of the axis along its end interval, as OpenSTA extrapolates a table (the kit's
    last index at the same external load lies 0.9-2.8 fF past savt's last one for einvp_2). A
    row of fewer than two values is a CheckError."""
    if len(loads) < 2 or len(row) != len(loads):
        raise CheckError(f"{where}: a load axis of {len(loads)} values and a row of {len(row)}")
    j = axis_index(loads, x, rel=1e-9)
    if j is not None:
        return row[j]
    k = next((i for i in range(1, len(loads)) if loads[i] >= x), len(loads) - 1)
    f = (x - loads[k - 1]) / (loads[k] - loads[k - 1])
    return row[k - 1] + f * (row[k] - row[k - 1])


def rising_kind(kind):
    return kind in ("cell_rise", "rise_transition")


def cell_errors(written, kit, cell, caps=({}, {})):
    """Relative errors of every kit grid point of every matched table of one cell.

    written, kit: lists of TimingGroup; caps: (written, kit) output pin capacitances
    (output_pin_caps). Returns (errors, skipped): errors a list of dicts (cell, group key and
    name, kind, slew, load (the kit's index), written_load (where the written table was looked
    up), kit, written, err); skipped a list of (group name, kind, why) of the kit tables not
    compared."""
    wk = {g.key: g for g in written}
    kk = {g.key: g for g in kit}
    missing = [kk[k].name() for k in kk if k not in wk]
    extra = [wk[k].name() for k in wk if k not in kk]
    if missing or extra:
        raise CheckError(f"{cell}: timing groups do not match the kit's: "
                         + (f"written lacks {', '.join(missing)}" if missing else "")
                         + ("; " if missing and extra else "")
                         + (f"the kit has no {', '.join(extra)}" if extra else ""))
    errors, skipped = [], []
    for key, kg in kk.items():
        wg = wk[key]
        for kind in KINDS:
            kt, wt = kg.tables.get(kind), wg.tables.get(kind)
            if wg.type == DISABLE and kind in TRANSITIONS:
                if wt is not None:
                    raise CheckError(f"{wt.where}: the written {cell} {wg.name()} holds a "
                                     f"{kind}: a three_state_disable group holds cell_rise and "
                                     f"cell_fall only (the specification, section 4.4)")
                if kt is None:
                    continue
                if not not_compared(kg, kind, kt):
                    raise CheckError(f"{kg.where}: the kit's {kind} of {cell} {kg.name()} is "
                                     f"not a scalar 0: G1 compares no such table with none")
                skipped.append((kg.name(), kind, "the kit writes a scalar 0, savt none (a "
                                "three_state_disable group holds no transition table)"))
                continue
            if isinstance(kt, Scalar):
                raise CheckError(f"{kt.where}: the kit's {kind} of {cell} {kg.name()} is a "
                                 f"scalar {kt.value!r}: G1 compares no such table")
            if isinstance(wt, Scalar):
                raise CheckError(f"{wt.where}: the written {kind} of {cell} {wg.name()} is a "
                                 f"scalar, the kit's a table")
            edge = 0 if rising_kind(kind) else 1
            wc = caps[0].get(key[0], (0.0, 0.0))[edge]
            kc = caps[1].get(key[0], (0.0, 0.0))[edge]
            for i, s in enumerate(kt.slews):
                wi = axis_index(wt.slews, s)
                if wi is None:
                    raise CheckError(f"{wt.where}: {cell} {wg.name()} {kind}: kit slew index "
                                     f"{s * 1e9:.7g} ns is not on the written grid")
                for j, c in enumerate(kt.loads):
                    at = c - kc + wc
                    if wc == 0.0 and kc == 0.0 and axis_index(wt.loads, c) is None:
                        raise CheckError(f"{wt.where}: {cell} {wg.name()} {kind}: kit load "
                                         f"index {c * 1e12:.7g} pF is not on the written grid")
                    kv = kt.at(i, j)
                    wv = lookup_load(wt.loads, [wt.at(wi, m) for m in range(len(wt.loads))], at,
                                     f"{wt.where}: {cell} {wg.name()} {kind}")
                    if kv == 0:
                        raise CheckError(f"{kt.where}: kit value 0 at ({i}, {j}): relative "
                                         f"error undefined")
                    errors.append(dict(cell=cell, group=key, gname=kg.name(), kind=kind,
                                       slew=s, load=c, written_load=at, kit=kv, written=wv,
                                       err=(wv - kv) / abs(kv)))
    if not errors:
        raise CheckError(f"{cell}: no value compared")
    return errors, skipped


def verdict(errors, bound):
    """(median |error|, passes) over a list of error dicts."""
    med = median([abs(e["err"]) for e in errors])
    return med, med <= bound


def worst(errors):
    """The error dict of greatest |error| (the first of equals)."""
    return stats.worst(errors, key=lambda e: abs(e["err"]))


def per_kind(errors):
    """{table kind: median |error|}, in the order of KINDS."""
    d = {}
    for e in errors:
        d.setdefault(e["kind"], []).append(abs(e["err"]))
    return {k: median(d[k]) for k in KINDS if k in d}


def per_group(errors):
    """{group name: (median |error|, worst error dict)}, in the order first met."""
    d = {}
    for e in errors:
        d.setdefault(e["gname"], []).append(e)
    return {k: (median([abs(e["err"]) for e in v]), worst(v)) for k, v in d.items()}


@dataclass
class CellResult:
    cell: str
    errors: list = field(default_factory=list)
    skipped: list = field(default_factory=list)
    med: float = None
    ok: bool = False
    problem: str = None          # why the cell could not be judged (a failure)
    caps: tuple = ({}, {})       # output pin capacitances (written, kit), output_pin_caps


@dataclass
class LibResult:
    path: Path
    kind: str
    bound: float
    name: str = None
    runs: str = None
    sha: str = None
    cells: dict = field(default_factory=dict)       # cell -> CellResult, library order
    med: float = None
    n: int = 0
    problems: list = field(default_factory=list)   # every failure, one line each
    left_out: list = field(default_factory=list)   # cells judged here that are left out

    @property
    def ok(self):
        return not self.problems


def judge_cell(lib, kit_lib, cell, bound):
    r = CellResult(cell)
    try:
        kit = cell_groups(kit_lib, cell)
        if kit is None:
            raise CheckError(f"the kit's {KIT_FILE} has no cell {cell}")
        written = cell_groups(lib, cell)
        if written is None:
            raise CheckError(f"{lib.path}: no cell {cell}")
        r.caps = (output_pin_caps(lib, cell), output_pin_caps(kit_lib, cell))
        r.errors, r.skipped = cell_errors(written, kit, cell, r.caps)
        r.med, r.ok = verdict(r.errors, bound)
    except CheckError as e:
        r.problem = str(e)
    return r


def judge_library(path, kind, kit_lib, required=(), corner="tt100", bound_fails=True):
    """G1 on one written library: every cell it holds, and each cell of `required` it must
    hold. The library must be of the corner (library_corner). bound_fails=False: a median
    beyond the bound is not itself a problem (the caller applies the left-out rules)."""
    path = Path(path)
    bound = BOUND[kind]
    v = LibResult(path, kind, bound)
    try:
        lib = parse_liberty(path)
        library_corner(lib, corner)
    except CheckError as e:
        v.problems.append(str(e))
        return v
    v.name, v.runs, v.sha = lib.name(), savt_runs(path), sha256_file(path)[:12]
    names = [c.name().strip('"') for c in lib.sub("cell")]
    if not names:
        v.problems.append(f"{path}: no cell")
    for n in required:
        if n not in names:
            v.problems.append(f"{path}: listed cell {n} is missing")
    for n in dict.fromkeys(names):
        r = judge_cell(lib, kit_lib, n, bound)
        v.cells[n] = r
        if r.problem:
            v.problems.append(f"{path}: {n}: cannot be judged: {r.problem}")
        elif not r.ok and bound_fails:
            v.problems.append(f"{path}: {n}: median |error| {r.med * 100:.2f} % > "
                              f"{bound * 100:g} %")
    allerr = [e for r in v.cells.values() for e in r.errors]
    if allerr:
        v.n = len(allerr)
        v.med, ok = verdict(allerr, bound)
        if not ok and bound_fails:
            v.problems.append(f"{path}: library median |error| {v.med * 100:.2f} % over "
                              f"{v.n} values > {bound * 100:g} %")
    return v


# --------------------------------------------------------------------------------------------
# The left-out list and MISSES.md


def read_left_out(path=LEFT_OUT):
    """The hd cell names of the left-out list (one per line, `#` comments, may be empty); a
    missing list, a line that is not one hd cell name, or a name given twice is a CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: left-out list not found")
    out = []
    for i, line in enumerate(path.read_text().splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        if len(s.split()) != 1 or not re.fullmatch(rf"{PREFIX}[A-Za-z0-9_]+", s):
            raise CheckError(f"{path}:{i}: not one hd cell name: {line.strip()!r}")
        if s in out:
            raise CheckError(f"{path}:{i}: {s} listed twice")
        out.append(s)
    return out


_PCT = re.compile(r"(?<![\w.])(\d+(?:\.(\d+))?)\s*%")


def misses_miss_row(misses, short, corner):
    """(line number, measured %, decimals) of the MISSES.md row whose first column is exactly
    `C-hd-<short>-<corner> extracted`: the first percentage of its measured-value column.
    CheckError when there is no such row, more than one, or no percentage with a decimal."""
    p = Path(misses)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    want = f"C-hd-{short}-{corner} extracted"
    rows = []
    for n, line in enumerate(p.read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cols and " ".join(cols[0].split()) == want:
            rows.append((n, cols))
    if not rows:
        raise CheckError(f"{p}: no row `{want}` (a left-out extracted cell stands on MISSES.md "
                         f"with its measured median |error|)")
    if len(rows) > 1:
        raise CheckError(f"{p}:{rows[1][0]}: second row `{want}` (first on line {rows[0][0]})")
    n, cols = rows[0]
    m = _PCT.search(cols[1]) if len(cols) > 1 else None
    if m is None or m.group(2) is None:
        raise CheckError(f"{p}:{n}: row `{want}` gives no measured median in % with a decimal "
                         f"in its measured-value column")
    return n, float(m.group(1)), len(m.group(2))


def misses_agree(stated, decimals, measured):
    """The stated % equals the measured fraction rounded to the stated decimals."""
    return abs(stated - measured * 100) <= 0.5 * 10.0 ** -decimals + 1e-9


# --------------------------------------------------------------------------------------------
# The gate over the libraries of one run


def percell_path(kind, cell, lib_dir=LIB, corner="tt100"):
    return Path(lib_dir) / corner / kind / f"{cell}.lib"


def merged_path(kind, lib_dir=LIB, corner="tt100"):
    return Path(lib_dir) / f"hd_{corner}_{kind}.lib"


def cells_held(path):
    """The cell names a library holds (CheckError if it cannot be read)."""
    return [c.name().strip('"') for c in parse_liberty(path).sub("cell")]


@dataclass
class GateResult:
    libs: list = field(default_factory=list)        # LibResult, in judging order
    left_out: list = field(default_factory=list)    # names on the left-out list
    extracted: dict = field(default_factory=dict)   # cell -> per-cell extracted LibResult
    notes: list = field(default_factory=list)       # report lines on the left-out rules
    problems: dict = field(default_factory=lambda: {"plain": [], "extracted": []})


def gate(listed, kit_lib, lib_dir=LIB, left_out_path=LEFT_OUT, misses=MISSES):
    """G1 over the libraries of a run: the merged tt100 libraries, the per-cell tt100 libraries
    of every listed cell (and any other per-cell tt100 library written), and the left-out rules
    (module text). Returns a GateResult; problems['plain'] and problems['extracted'] hold every
    failure of that netlist kind."""
    res = GateResult()
    try:
        res.left_out = read_left_out(left_out_path)
    except CheckError as e:
        res.problems["extracted"].append(str(e))
        res.left_out = None
    gone = set(res.left_out or ())
    for kind in ("plain", "extracted"):
        lp = res.problems[kind]
        # the per-cell libraries: each listed cell, then any other written
        cells = list(listed)
        d = Path(lib_dir) / "tt100" / kind
        cells += [p.stem for p in sorted(d.glob("*.lib")) if p.stem not in cells]
        if kind == "extracted":
            cells += [c for c in sorted(gone) if c not in cells and percell_path(kind, c, lib_dir).is_file()]
        for c in cells:
            p = percell_path(kind, c, lib_dir)
            if not p.is_file():
                lp.append(f"{p}: per-cell library of {c} not written")
                continue
            v = judge_library(p, kind, kit_lib, required=[c], bound_fails=kind == "plain")
            if list(v.cells) not in ([c], []):
                v.problems.append(f"{p}: a per-cell library of {c} holds {' '.join(v.cells)}")
            res.libs.append(v)
            if kind == "extracted":
                res.extracted[c] = v
            if kind == "extracted" and v.cells.get(c) and v.cells[c].problem is None:
                r = v.cells[c]
                short = c[len(PREFIX):]
                # the cell's own verdict (its median, the one-cell library's median) decides
                if not r.ok:
                    if c not in gone:
                        v.problems.append(f"{p}: {c} misses G1: median |error| "
                                          f"{r.med * 100:.2f} % > 10 %, and "
                                          f"{left_out_path} does not name it (an extracted "
                                          f"cell that misses is left out and stands on "
                                          f"MISSES.md)")
                    else:
                        v.left_out.append(c)
                        for corner in ("tt100", "hot150"):
                            try:
                                n, pct, dec = misses_miss_row(misses, short, corner)
                                if not misses_agree(pct, dec, r.med):
                                    v.problems.append(
                                        f"{misses}:{n}: C-hd-{short}-{corner} extracted states "
                                        f"{pct:.{dec}f} %, measured {r.med * 100:.{dec + 2}f} %")
                                else:
                                    res.notes.append(f"{c}: left out; MISSES.md line {n} "
                                                     f"(C-hd-{short}-{corner} extracted) states "
                                                     f"{pct:.{dec}f} %, measured "
                                                     f"{r.med * 100:.2f} %")
                            except CheckError as e:
                                v.problems.append(str(e))
                elif c in gone:
                    v.problems.append(f"{p}: {c} is named in {left_out_path} but meets G1 "
                                      f"(median |error| {r.med * 100:.2f} % <= 10 %): it must "
                                      f"come back into the extracted libraries")
            lp += v.problems
        # the merged libraries
        want = [c for c in listed if not (kind == "extracted" and c in gone)]
        mp = merged_path(kind, lib_dir)
        v = judge_library(mp, kind, kit_lib, required=want)
        res.libs.append(v)
        if kind == "extracted":
            for c in v.cells:
                if c in gone:
                    v.problems.append(f"{mp}: holds {c}, which {left_out_path} leaves out")
        lp += v.problems
    # hot150's merged extracted library leaves out the same cells
    hp = merged_path("extracted", lib_dir, "hot150")
    try:
        held = cells_held(hp)
        for c in held:
            if c in gone:
                res.problems["extracted"].append(f"{hp}: holds {c}, which {left_out_path} "
                                                 f"leaves out")
        res.notes.append(f"{_rel(hp)} holds {len(held)} cell(s), "
                         f"{len(gone & set(held))} of them on the left-out list")
    except CheckError as e:
        res.problems["extracted"].append(str(e))
    # every left-out cell stands on MISSES.md, whether run in this list or not
    for c in sorted(gone):
        short = c[len(PREFIX):]
        if c not in res.extracted:
            res.notes.append(f"{c}: on {_rel(left_out_path)}, not characterised in this run "
                             f"(no {_rel(percell_path('extracted', c, lib_dir))}): not judged")
            for corner in ("tt100", "hot150"):
                try:
                    misses_miss_row(misses, short, corner)
                except CheckError as e:
                    res.problems["extracted"].append(str(e))
    return res


# --------------------------------------------------------------------------------------------
# The report


def _rel(p):
    try:
        return str(Path(p).relative_to(REPO))
    except ValueError:
        return str(p)


def _pt(e):
    return f"({e['slew'] * 1e9:.6g} ns, {e['load'] * 1e12:.6g} pF)"


def report_lines(v: LibResult, detail=True):
    out = [f"{_rel(v.path)} ({v.kind}, limit {v.bound * 100:g} %): "
           + ("cannot be judged" if v.name is None else
              f"library {v.name}, sha256 {v.sha}, savt run(s) {v.runs}")]
    if v.med is not None and len(v.cells) > 1:
        out.append(f"  library median |error| {v.med * 100:.2f} % over {v.n} values of "
                   f"{len(v.cells)} cells -> {'pass' if v.med <= v.bound else 'FAIL'}")
    for c, r in v.cells.items():
        if r.problem:
            out.append(f"  {c}: cannot be judged: {r.problem}")
            continue
        w = worst(r.errors)
        said = "pass" if r.ok else ("misses, left out (see below)" if c in v.left_out else "FAIL")
        out.append(f"  {c}: median |error| {r.med * 100:.2f} % over {len(r.errors)} values -> "
                   f"{said}; worst {w['err'] * 100:+.1f} % at "
                   f"{w['gname']} {w['kind']} {_pt(w)}")
        for pin in sorted(set(r.caps[0]) | set(r.caps[1])):
            (wr, wf), (kr, kf) = r.caps[0].get(pin, (0.0, 0.0)), r.caps[1].get(pin, (0.0, 0.0))
            out.append(f"    output {pin}: written rise/fall capacitance {wr * 1e12:.7f}/"
                       f"{wf * 1e12:.7f} pF, the kit's {kr * 1e12:.7f}/{kf * 1e12:.7f} pF: each "
                       f"written table looked up at the kit's index {(wr - kr) * 1e12:+.7f} "
                       f"(rise) / {(wf - kf) * 1e12:+.7f} (fall) pF, the same external load")
        if not detail:
            continue
        out.append("    per table kind: " + ", ".join(f"{k} {m * 100:.2f} %"
                                                       for k, m in per_kind(r.errors).items()))
        for g, (m, gw) in per_group(r.errors).items():
            out.append(f"    {g}: median {m * 100:.2f} %, worst {gw['err'] * 100:+.1f} % "
                       f"({gw['kind']} at {_pt(gw)})")
        for g, kind, why in r.skipped:
            out.append(f"    {g} {kind}: not compared: {why}")
    out += [f"  FAIL {p}" for p in v.problems]
    return out
