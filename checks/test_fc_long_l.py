# DELIBERATE TEST FAULT: planted fault F-c (the specification, section 5.6(c)). This test makes,
# in a temporary folder, a copy of the kit's hd SPICE netlist with L doubled on ONE device of
# sky130_fd_sc_hd__nand3_1 (X3, the nfet gated by A, between a_193_47# and Y: l=150000u
# becomes l=300000u), runs savt on that copy, and requires that the fault is caught by value.
# The fault lives only in the copy the test makes; savt has no switch for it.
"""F-c: L doubled on one nand3_1 hd device (X3, gated by A).

Caught means, with savt's runs on the changed copy succeeding:
  - beta of the changed device (listed as nfet_01v8 0.65/0.30) moves by more than 5 % against
    beta of the unchanged device (nfet_01v8 0.65/0.15) at every temperature of the listing.
    5 % is the specification's bound on beta, section 5.1 ("beta and theta1 within 5 %");
    beta is the Y-function's (column beta_a_per_v2 of work/yfunc.tsv, regression 1);
  - cell_fall of the arc A -> Y (the arc through X3) moves by more than 5 % or 2 ps, whichever
    is larger (the G2 bound, section 5.3), at every point of the table, against the library
    savt writes from the unchanged netlist.
The judge is strict: a moved value must exceed its bound (a change equal to the bound is
not caught), a missing file, row, arc or table fails, and every point must move.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import planted
from shared import decimals, tools
from shared.liberty import parse_liberty
from shared.tools import REPORTS  # noqa: E402  (checks/, on the path by conftest.py)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
FAULT_DEVICE = "X3"          # nfet_01v8 0.65/0.15 gated by A, drain a_193_47#, source Y
FAULT_PIN = "A"              # the arc through it: A -> Y, cell_fall (its pull-down)
L_OLD, L_NEW = "l=150000u", "l=300000u"
BETA_REL = 0.05              # 5 %: the specification's bound on beta (section 5.1)
DELAY_REL = 0.05             # G2: 5 % ...
DELAY_ABS_S = 2e-12          # ... or 2 ps, whichever is larger (section 5.3)
# work/yfunc.tsv as savt extract writes it: one header line, these columns in this order
YFUNC_COLUMNS = ("model w_um l_um m sa sb sd temp_c vth_v beta_a_per_v2 theta1_per_v "
                 "theta2_per_v2 vth2_v fit_vth_v beta2_a_per_v2 polarity device w1_from_v "
                 "w23_from_v vg_end_v dvth_wm_mv dvth_wp_mv dvth2_wm_mv dvth2_wp_mv li_min_v "
                 "li_max_v rebuild_id_pct rebuild_gm_pct fit_beta_a_per_v2 fit_theta1_per_v "
                 "fit_theta2_per_v2 run").split()


class JudgeError(Exception):
    """An input the judge cannot use: missing file, row, arc, table or an unreadable line."""


# ------------------------------------------------------------------ the planted fault

def plant_long_l(text, cell=CELL, device=FAULT_DEVICE):
    """Copy of the hd netlist text with L doubled on `device` of `cell` (exactly one line)."""
    lines = text.splitlines(keepends=True)
    inside, hits = False, []
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0] == device:
            hits.append(i)
    if len(hits) != 1:
        raise JudgeError(f"{device} of {cell}: {len(hits)} lines found, expected one")
    i = hits[0]
    if lines[i].count(L_OLD) != 1:
        raise JudgeError(f"{device} of {cell}: no single '{L_OLD}' on {lines[i].strip()!r}")
    lines[i] = lines[i].replace(L_OLD, L_NEW)
    return "".join(lines)


# ------------------------------------------------------------------ the judge

def bound(ref, rel, abs_=0.0):
    return max(rel * abs(ref), abs_)


def moved(ref, new, rel, abs_=0.0):
    """True when `new` lies outside `ref` +- max(rel*|ref|, abs_) (strictly)."""
    for v in (ref, new):
        if not isinstance(v, float) or not math.isfinite(v):
            raise JudgeError(f"not a finite number: {v!r}")
    return abs(new - ref) > bound(ref, rel, abs_)


def judge_points(pairs, rel, abs_=0.0):
    """pairs: [(label, ref, new)]. Returns (caught, weakest, rows): caught when every point
    moved; weakest is the row with the least |change|/bound (the point nearest to passing
    unnoticed); rows are (label, ref, new, change, bound, moved)."""
    if not pairs:
        raise JudgeError("no points to judge")
    rows = []
    for label, ref, new in pairs:
        m = moved(ref, new, rel, abs_)
        rows.append((label, ref, new, new - ref, bound(ref, rel, abs_), m))
    weakest = min(rows, key=lambda r: abs(r[3]) / r[4] if r[4] > 0 else math.inf)
    return all(r[5] for r in rows), weakest, rows


_NUM = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def _number(v, where, key):
    if not _NUM.match(v):
        raise JudgeError(f"{where}: {key} = {v!r} is not a number")
    return float(v)


def read_yfunc(path):
    """Strict reader of savt's yfunc.tsv (columns YFUNC_COLUMNS, by name). Returns a list of
    dicts, one per row: w_um, l_um, temp_c as numbers, m an integer, sa/sb/sd a number or None
    where written `-` (every hd device), the other columns as written (a quantity may be
    `undefined`; beta_by_temp reads the one F-c judges)."""
    p = Path(path)
    if not p.is_file():
        raise JudgeError(f"{p}: missing")
    lines = p.read_text(encoding="utf-8").splitlines()
    if not lines:
        raise JudgeError(f"{p}: empty")
    head = lines[0].split("\t")
    if head != YFUNC_COLUMNS:
        raise JudgeError(f"{p}:1: header {head} is not {YFUNC_COLUMNS}")
    rows, keys = [], {}
    for no, line in enumerate(lines[1:], 2):
        where = f"{p}:{no}"
        f = line.split("\t")
        if len(f) != len(head):
            raise JudgeError(f"{where}: {len(f)} fields, expected {len(head)}")
        r = dict(zip(head, f))
        if not re.fullmatch(r"[np]fet_\w+", r["model"]):
            raise JudgeError(f"{where}: model {r['model']!r} is not a short kit model name")
        for k in ("w_um", "l_um", "temp_c"):
            r[k] = _number(r[k], where, k)
        if not re.fullmatch(r"[1-9]\d*", r["m"]):
            raise JudgeError(f"{where}: m = {r['m']!r} is not a whole number of at least 1")
        r["m"] = int(r["m"])
        for k in ("sa", "sb", "sd"):
            r[k] = None if r[k] == "-" else _number(r[k], where, k)
        if r["polarity"] not in ("n", "p"):
            raise JudgeError(f"{where}: polarity {r['polarity']!r} is neither n nor p")
        if not r["device"].startswith(r["model"] + " "):
            raise JudgeError(f"{where}: device {r['device']!r} does not name model {r['model']}")
        key = device_key(r) + (r["temp_c"],)
        if key in keys:
            raise JudgeError(f"{where}: second row for {r['device']} at {r['temp_c']:g} C "
                             f"(first on line {keys[key]})")
        keys[key] = no
        r["line"] = no
        rows.append(r)
    if not rows:
        raise JudgeError(f"{p}: no rows")
    return rows


def device_key(r):
    """A device as placed: (model, w, l, m, sa, sb, sd), sizes rounded to 0.1 nm."""
    def rnd(x):
        return None if x is None else round(x, 4)
    return (r["model"], rnd(r["w_um"]), rnd(r["l_um"]), r["m"], rnd(r["sa"]), rnd(r["sb"]),
            rnd(r["sd"]))


def beta_by_temp(rows, model, w, l, name="yfunc.tsv", m=1, sa=None, sb=None, sd=None):
    """{temperature: beta} of one device as placed (by default an hd device: m = 1, no sa, sb,
    sd); beta must be a number on every row of it."""
    want = device_key(dict(model=model, w_um=w, l_um=l, m=m, sa=sa, sb=sb, sd=sd))
    out = {}
    for r in rows:
        if device_key(r) == want:
            out[r["temp_c"]] = _number(r["beta_a_per_v2"], f"{name}:{r['line']}", "beta_a_per_v2")
    if not out:
        raise JudgeError(f"{name}: no row for {model} {w}/{l} m={m} sa={sa} sb={sb} sd={sd}")
    return out


def judge_beta(ref_rows, new_rows, model="nfet_01v8", w=0.65, l_ref=0.15, l_new=0.30):
    """beta of the changed device (new run, L = l_new) against the unchanged device (reference
    run, L = l_ref), per temperature; the temperature sets must be equal."""
    ref = beta_by_temp(ref_rows, model, w, l_ref, "reference yfunc.tsv")
    new = beta_by_temp(new_rows, model, w, l_new, "fault-run yfunc.tsv")
    if sorted(ref) != sorted(new):
        raise JudgeError(f"temperatures differ: {sorted(ref)} against {sorted(new)}")
    return judge_points([(f"{t:g} C", ref[t], new[t]) for t in sorted(ref)], BETA_REL)


# ------------------------------------------------------------------ reading the tables

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}


def read_table(path, cell, pin, related, table):
    """One table of one arc: (index_1, index_2, values as rows, time unit in seconds), read
    with the checks' Liberty reader (shared/liberty.py, parse_liberty: file and line in every
    error, an attribute given twice in a group refused). Fails when the library, cell, pin, arc,
    table or one of its parts is missing, given twice, or bad."""
    p = Path(path)
    try:
        lib = parse_liberty(p)
    except tools.CheckError as e:
        raise JudgeError(str(e)) from None
    tu = (lib.attr("time_unit") or "").strip().strip('"')
    if tu not in TIME_UNITS:
        raise JudgeError(f"{p}: no time_unit it can read ({tu!r})")
    unit = TIME_UNITS[tu]
    cells = lib.sub("cell", cell)
    if len(cells) != 1:
        raise JudgeError(f"{p}: {len(cells)} cell groups {cell}")
    outs = cells[0].sub("pin", pin)
    if len(outs) != 1:
        raise JudgeError(f"{p}: {cell}: {len(outs)} pin({pin}) groups")
    arcs = [g for g in outs[0].sub("timing") if (g.attr("related_pin") or "").strip('"') == related]
    if len(arcs) != 1:
        raise JudgeError(f"{p}: {cell}: {len(arcs)} timing groups related to {related}")
    tabs = arcs[0].sub(table)
    if len(tabs) != 1:
        raise JudgeError(f"{p}: {cell} {related}->{pin}: {len(tabs)} {table} tables")
    t = tabs[0]
    where = f"{t.where()}: {cell} {related}->{pin} {table}"
    parts = {}
    for key in ("index_1", "index_2", "values"):
        got = t.complex.get(key, [])
        if len(got) != 1:
            raise JudgeError(f"{where}: {len(got)} {key} entries")
        parts[key] = got[0][0]
    try:
        i1 = decimals.numbers(",".join(parts["index_1"]), f"{where} index_1")
        i2 = decimals.numbers(",".join(parts["index_2"]), f"{where} index_2")
        vals = [decimals.numbers(r, f"{where} values") for r in parts["values"]]
    except tools.CheckError as e:
        raise JudgeError(str(e)) from None
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise JudgeError(f"{where}: values are not {len(i1)} rows of {len(i2)}")
    return i1, i2, vals, unit


def judge_delay(ref_lib, new_lib, pin="Y", related=FAULT_PIN, table="cell_fall"):
    """The arc's table from the fault run against the reference run, point by point, with
    the G2 bound (5 % or 2 ps, whichever is larger). The two grids must be equal."""
    a1, a2, av, au = read_table(ref_lib, CELL, pin, related, table)
    b1, b2, bv, bu = read_table(new_lib, CELL, pin, related, table)
    if a1 != b1 or a2 != b2:
        raise JudgeError(f"{table} {related}->{pin}: the two grids differ")
    pairs = [(f"slew {a1[i]:g} load {a2[j]:g}", av[i][j] * au, bv[i][j] * bu)
             for i in range(len(a1)) for j in range(len(a2))]
    return judge_points(pairs, DELAY_REL, DELAY_ABS_S)


# ------------------------------------------------------------------ the judge's own tests

@pytest.mark.parametrize("sign", [+1, -1])
def test_beta_bound_just_inside_and_outside(sign):
    ref = 3.0e-4
    assert not moved(ref, ref * (1 + sign * 0.049), BETA_REL)
    assert moved(ref, ref * (1 + sign * 0.051), BETA_REL)


@pytest.mark.parametrize("sign", [+1, -1])
def test_delay_bound_percent_term_decides(sign):
    ref = 100e-12       # 5 % = 5 ps > 2 ps
    assert not moved(ref, ref * (1 + sign * 0.049), DELAY_REL, DELAY_ABS_S)
    assert moved(ref, ref * (1 + sign * 0.051), DELAY_REL, DELAY_ABS_S)


@pytest.mark.parametrize("sign", [+1, -1])
def test_delay_bound_ps_term_decides(sign):
    ref = 20e-12        # 5 % = 1 ps < 2 ps
    assert not moved(ref, ref + sign * 1.9e-12, DELAY_REL, DELAY_ABS_S)
    assert moved(ref, ref + sign * 2.1e-12, DELAY_REL, DELAY_ABS_S)
    # a 5.1 % change that the ps term still hides
    assert not moved(ref, ref * (1 + sign * 0.051), DELAY_REL, DELAY_ABS_S)


def test_moved_rejects_non_numbers():
    for bad in (float("nan"), float("inf")):
        with pytest.raises(JudgeError):
            moved(1.0, bad, 0.05)


@pytest.mark.parametrize("sign", [+1, -1])
def test_one_point_not_moved_means_not_caught(sign):
    pts = [(f"p{i}", 1.0, 1.0 + sign * 0.2) for i in range(6)]
    assert judge_points(pts, 0.05)[0]
    for k in range(6):
        one = list(pts)
        one[k] = (f"p{k}", 1.0, 1.0 + sign * 0.049)
        caught, weakest, _ = judge_points(one, 0.05)
        assert not caught and weakest[0] == f"p{k}"
    only = [(f"p{i}", 1.0, 1.0 + sign * 0.01) for i in range(6)]
    only[2] = ("p2", 1.0, 1.0 + sign * 0.2)
    assert not judge_points(only, 0.05)[0]


def test_weakest_point_in_both_orders():
    pts = [("a", 1.0, 1.30), ("b", 1.0, 1.06), ("c", 1.0, 0.80)]
    for order in (pts, list(reversed(pts))):
        caught, weakest, _ = judge_points(order, 0.05)
        assert caught and weakest[0] == "b"        # least change, not the greatest
    # the ps term: equal % changes, the smaller value is nearer its bound
    pts = [("small", 10e-12, 12.1e-12), ("big", 100e-12, 121e-12)]
    for order in (pts, list(reversed(pts))):
        assert judge_points(order, DELAY_REL, DELAY_ABS_S)[1][0] == "small"


def test_judge_points_empty_fails():
    with pytest.raises(JudgeError):
        judge_points([], 0.05)


def yfunc_line(model, w, l, t, beta, m=1, sa="-", sb="-", sd="-"):
    """One made-up yfunc.tsv row (test input) in the column order of YFUNC_COLUMNS."""
    label = (f"{model} {w:g}/{l:g}" + (f" m={m}" if m > 1 else "")
             + ("" if sa == "-" else f" sa={sa} sb={sb} sd={sd}"))
    v = dict(model=model, w_um=f"{w:g}", l_um=f"{l:g}", m=str(m), sa=sa, sb=sb, sd=sd,
             temp_c=f"{t:g}", vth_v="0.5", beta_a_per_v2=f"{beta:.6e}", theta1_per_v="0.9",
             theta2_per_v2="0", vth2_v="undefined", fit_vth_v="0.47", beta2_a_per_v2="undefined",
             polarity="p" if model.startswith("pfet") else "n", device=label, w1_from_v="0.8",
             w23_from_v="0.85", vg_end_v="1.8", dvth_wm_mv="1.2", dvth_wp_mv="-0.9",
             dvth2_wm_mv="undefined", dvth2_wp_mv="undefined", li_min_v="0.49", li_max_v="0.52",
             rebuild_id_pct="0.4", rebuild_gm_pct="1.1", fit_beta_a_per_v2=f"{beta * 1.02:.6e}",
             fit_theta1_per_v="0.95", fit_theta2_per_v2="0.01", run="made-up")
    return "\t".join(v[c] for c in YFUNC_COLUMNS)


def write_yfunc(path, rows):
    lines = ["\t".join(YFUNC_COLUMNS)] + [yfunc_line(*r[:5], **(r[5] if len(r) > 5 else {})) for r in rows]
    path.write_text("\n".join(lines) + "\n")


HDLL = dict(sa="0.265", sb="0.265", sd="0.28")


def yrows(beta_short, beta_long, temps=(-40, 25, 125, 150)):
    """Rows of the nand3_1 devices, with look-alikes that F-c must not take for them: the same
    nfet with m=2, and as the hdll CDL places it (sa, sb, sd), each with a beta far off."""
    rows = []
    for t in temps:
        rows.append(("nfet_01v8", 0.65, 0.15, t, beta_short[t]))
        rows.append(("nfet_01v8", 0.65, 0.15, t, beta_short[t] * 3, dict(m=2)))
        rows.append(("nfet_01v8", 0.65, 0.15, t, beta_short[t] * 0.2, HDLL))
        if beta_long is not None:
            rows.append(("nfet_01v8", 0.65, 0.30, t, beta_long[t]))
            rows.append(("nfet_01v8", 0.65, 0.30, t, beta_short[t], HDLL))
        rows.append(("pfet_01v8_hvt", 1.0, 0.15, t, 1e-4))
    return rows


TEMPS = (-40, 25, 125, 150)


def test_beta_judge_caught_and_not_caught(tmp_path):
    short = {t: 3e-4 * (1 - 0.002 * t) for t in TEMPS}
    ref, new = tmp_path / "ref.tsv", tmp_path / "new.tsv"
    write_yfunc(ref, yrows(short, None))
    for sign in (+1, -1):
        write_yfunc(new, yrows(short, {t: short[t] * (1 + sign * 0.051) for t in TEMPS}))
        assert judge_beta(read_yfunc(ref), read_yfunc(new))[0]
        write_yfunc(new, yrows(short, {t: short[t] * (1 + sign * 0.049) for t in TEMPS}))
        assert not judge_beta(read_yfunc(ref), read_yfunc(new))[0]
        # one temperature inside the bound, the rest outside: not caught
        for k in TEMPS:
            lng = {t: short[t] * (1 + sign * 0.5) for t in TEMPS}
            lng[k] = short[k] * (1 + sign * 0.049)
            write_yfunc(new, yrows(short, lng))
            caught, weakest, _ = judge_beta(read_yfunc(ref), read_yfunc(new))
            assert not caught and weakest[0] == f"{k:g} C"


def test_beta_judge_removed_or_garbled_output_fails(tmp_path):
    short = {t: 3e-4 for t in TEMPS}
    ref, new = tmp_path / "ref.tsv", tmp_path / "new.tsv"
    write_yfunc(ref, yrows(short, None))
    write_yfunc(new, yrows(short, {t: 1.5e-4 for t in TEMPS}))
    assert judge_beta(read_yfunc(ref), read_yfunc(new))[0]
    cases = {
        "file removed": lambda: new.unlink(),
        "long device rows removed": lambda: write_yfunc(new, yrows(short, None)),
        "one temperature removed": lambda: new.write_text(
            "".join(l for l in new.read_text().splitlines(True)
                    if not l.startswith("nfet_01v8\t0.65\t0.3\t1\t-\t-\t-\t150\t"))),
        "header changed": lambda: new.write_text(new.read_text().replace("beta_a_per_v2", "beta")),
        "beta garbled": lambda: new.write_text(new.read_text().replace("1.500000e-04", "1.5e-04x", 1)),
        "beta undefined": lambda: new.write_text(new.read_text().replace("1.500000e-04", "undefined", 1)),
        "field removed": lambda: new.write_text(new.read_text().replace("\tmade-up", "", 1)),
        "m not whole": lambda: new.write_text(new.read_text().replace("\t0.3\t1\t", "\t0.3\t1.0\t", 1)),
        "sa garbled": lambda: new.write_text(new.read_text().replace("\t0.265\t", "\t0.2x65\t", 1)),
        "empty": lambda: new.write_text(""),
        "duplicate row": lambda: new.write_text(new.read_text() + new.read_text().splitlines(True)[2]),
    }
    for name, spoil in cases.items():
        write_yfunc(new, yrows(short, {t: 1.5e-4 for t in TEMPS}))
        before = new.read_text()
        spoil()
        assert not new.exists() or new.read_text() != before, name
        with pytest.raises(JudgeError):
            judge_beta(read_yfunc(ref), read_yfunc(new))


def liberty(values_by_pin, unit="1ns", drop=None):
    """A small Liberty text: cell nand3_1 with pin Y timing groups for A, B, C, each with a
    cell_fall and cell_rise 2x3 table; `drop` removes one part for the removed-output cases."""
    i1, i2 = "0.01, 0.5", "0.001, 0.01, 0.1"
    arcs = []
    for rel, vals in values_by_pin.items():
        rows = ", \\\n".join('"' + ", ".join(f"{v:.6f}" for v in r) + '"' for r in vals)
        tables = []
        for kind in ("cell_rise", "cell_fall"):
            if drop == (rel, kind):
                continue
            idx1 = "" if drop == (rel, kind, "index_1") else f'index_1("{i1}");\n'
            tables.append(f'{kind} ("t_2_3") {{\n{idx1}index_2("{i2}");\nvalues({rows});\n}}\n')
        arcs.append(f'timing () {{\nrelated_pin : "{rel}";\ntiming_sense : negative_unate;\n'
                    f'timing_type : combinational;\n{"".join(tables)}}}\n')
    return (f'library ("x") {{\n/* comment */\ntime_unit : "{unit}";\n'
            f'cell ("{CELL}") {{\npin ("A") {{ direction : input; }}\n'
            f'pin ("Y") {{\ndirection : output;\nfunction : "!(A&B&C)";\n{"".join(arcs)}}}\n}}\n}}\n')


def grid(base):
    # corners all differ
    return [[base * (1 + 0.1 * i + 0.37 * j + 0.05 * i * j) for j in range(3)] for i in range(2)]


def test_liberty_reader_reads_the_right_arc(tmp_path):
    f = tmp_path / "a.lib"
    f.write_text(liberty({"A": grid(0.05), "B": grid(0.07), "C": grid(0.09)}))
    i1, i2, v, unit = read_table(f, CELL, "Y", "B", "cell_fall")
    assert i1 == [0.01, 0.5] and i2 == [0.001, 0.01, 0.1] and unit == 1e-9
    assert v == [[round(x, 6) for x in r] for r in grid(0.07)]


def test_delay_judge_caught_and_not_caught(tmp_path):
    ref, new = tmp_path / "ref.lib", tmp_path / "new.lib"
    base = {"A": grid(0.05), "B": grid(0.07), "C": grid(0.09)}
    ref.write_text(liberty(base))
    for sign in (+1, -1):
        new.write_text(liberty({**base, "A": [[x * (1 + sign * 0.2) for x in r] for r in base["A"]]}))
        assert judge_delay(ref, new)[0]
        # the other arcs move, A does not: not caught
        new.write_text(liberty({"A": base["A"], "B": [[x * 2 for x in r] for r in base["B"]],
                                "C": [[x * 2 for x in r] for r in base["C"]]}))
        assert not judge_delay(ref, new)[0]
        # one point of A inside the bound, the rest outside: not caught, at each point
        for i in range(2):
            for j in range(3):
                a = [[x * (1 + sign * 0.2) for x in r] for r in base["A"]]
                a[i][j] = base["A"][i][j] * (1 + sign * 0.049)
                new.write_text(liberty({**base, "A": a}))
                caught, weakest, _ = judge_delay(ref, new)
                assert not caught
                assert weakest[0] == f"slew {[0.01, 0.5][i]:g} load {[0.001, 0.01, 0.1][j]:g}"


def test_delay_judge_unit_is_read(tmp_path):
    ref, new = tmp_path / "ref.lib", tmp_path / "new.lib"
    base = {"A": grid(50.0)}          # 50 ps written in ps
    ref.write_text(liberty(base, unit="1ps"))
    new.write_text(liberty({"A": [[x + 1.9 for x in r] for r in base["A"]]}, unit="1ps"))
    assert not judge_delay(ref, new)[0]   # 1.9 ps < 2 ps and < 5 % of >= 50 ps


def in_a_fall(text, change):
    """Apply `change` to the text from the first cell_fall on (the A arc's, in liberty())."""
    k = text.index("cell_fall")
    new = text[:k] + change(text[k:])
    assert new != text
    return new


def test_delay_judge_removed_output_fails(tmp_path):
    ref, new = tmp_path / "ref.lib", tmp_path / "new.lib"
    base = {"A": grid(0.05), "B": grid(0.07), "C": grid(0.09)}
    ref.write_text(liberty(base))
    moved_a = {**base, "A": [[x * 1.2 for x in r] for r in base["A"]]}
    cases = {
        "library removed": lambda: new.unlink(),
        "cell_fall of A removed": lambda: new.write_text(liberty(moved_a, drop=("A", "cell_fall"))),
        "index_1 of A cell_fall removed": lambda: new.write_text(
            liberty(moved_a, drop=("A", "cell_fall", "index_1"))),
        "arc A removed": lambda: new.write_text(liberty({"B": base["B"], "C": base["C"]})),
        "values garbled": lambda: new.write_text(in_a_fall(liberty(moved_a),
                                                           lambda t: t.replace("0.060000", "0.06x0", 1))),
        "row removed": lambda: new.write_text(in_a_fall(liberty(moved_a), lambda t: re.sub(
            r'values\("[^"]*", \\\n', "values(", t, count=1))),
        "time unit removed": lambda: new.write_text(liberty(moved_a).replace('time_unit : "1ns";', "")),
        "file cut short": lambda: new.write_text(liberty(moved_a)[:-40]),
        "empty": lambda: new.write_text(""),
    }
    for name, spoil in cases.items():
        new.write_text(liberty(moved_a))
        assert judge_delay(ref, new)[0], name
        spoil()
        with pytest.raises(JudgeError):
            judge_delay(ref, new)


def test_plant_changes_one_line():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit.is_file(), f"{kit}: missing"
    text = kit.read_text()
    new = plant_long_l(text)
    diff = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert len(diff) == 1
    a, b = diff[0]
    assert a.split()[:6] == ["X3", "a_193_47#", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8"]
    assert "l=300000u" in b and "w=650000u" in b
    with pytest.raises(JudgeError):
        plant_long_l(text, device="X9")


# ------------------------------------------------------------------ the fault run itself
# Reference (unchanged) results: what `make all` wrote from the kit's own netlist,
# work/yfunc.tsv and work/lib/hot150/plain/<cell>.lib (data-flow contract). The fault run uses
# the same savt binary and options, with --hd-netlist on the changed copy and its own --work.

SAVT = ROOT / "target" / "release" / "savt"
REF_YFUNC = ROOT / "work" / "yfunc.tsv"
REF_LIB = ROOT / "work" / "lib" / "hot150" / "plain" / f"{CELL}.lib"
REPORT = REPORTS / "fc-long-l.txt"


def run_savt(args, log):
    assert SAVT.is_file(), f"{SAVT}: missing (run `make all`)"
    env = dict(os.environ)
    env.setdefault("SAVT_JOBS", "2")   # at most 2 ngspice processes at once
    p = subprocess.run([str(SAVT)] + [str(a) for a in args], cwd=ROOT, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL, env=env)
    log.write_text(f"$ savt {' '.join(map(str, args))}\n{p.stdout}\n{p.stderr}")
    assert p.returncode == 0, f"savt {args[4] if len(args) > 4 else args} failed ({log}):\n{p.stderr[-2000:]}"
    return p.stdout + p.stderr


@pytest.fixture(scope="module")
def fault_run():
    tmp = tools.run_folder("fc")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit.is_file(), f"{kit}: missing (PDK_ROOT)"
    copy = planted.write(tmp / "sky130_fd_sc_hd.long_l.spice", plant_long_l(kit.read_text()),
                         f"F-c: {FAULT_DEVICE} of {CELL} with {L_OLD} made {L_NEW}")
    work = tmp / "work"
    common = ["--hd-netlist", copy, "--work", work]
    out1 = run_savt(common + ["extract", "--methods", "yfunc"], tmp / "extract.log")
    out2 = run_savt(common + ["hot", "--corner", "hot150", "--netlist", "plain", "--out", tmp / "lib"],
                    tmp / "hot.log")
    print(f"\nF-c fault run folder: {tmp}\n{out1.strip()}\n{out2.strip()}")
    return tmp


def test_fc_beta_of_the_long_device_caught(fault_run):
    caught, weakest, rows = judge_beta(read_yfunc(REF_YFUNC), read_yfunc(fault_run / "work" / "yfunc.tsv"))
    print(f"\nF-c beta, nfet_01v8 0.65/0.30 (fault run {fault_run}) against 0.65/0.15 ({REF_YFUNC}):")
    for label, ref, new, d, b, m in rows:
        print(f"  {label}: {ref:.4e} -> {new:.4e} A/V2, {100 * d / ref:+.1f} % (bound {100 * b / abs(ref):.0f} %), "
              f"{'moved' if m else 'NOT moved'}")
    assert caught, f"beta not caught at {weakest[0]}: {weakest}"


def test_fc_unchanged_device_unchanged(fault_run):
    """Control: the nfet 0.65/0.15 still present in the cell (X1, X2) reads the same beta in
    the fault run as in the reference, within the same 5 %: the fault touched one device."""
    ref = beta_by_temp(read_yfunc(REF_YFUNC), "nfet_01v8", 0.65, 0.15)
    new = beta_by_temp(read_yfunc(fault_run / "work" / "yfunc.tsv"), "nfet_01v8", 0.65, 0.15)
    assert sorted(ref) == sorted(new)
    for t in ref:
        assert not moved(ref[t], new[t], BETA_REL), f"{t} C: {ref[t]} -> {new[t]}"


def test_fc_delay_of_the_arc_caught(fault_run):
    new_lib = fault_run / "lib" / "hot150" / "plain" / f"{CELL}.lib"
    caught, weakest, rows = judge_delay(REF_LIB, new_lib)
    print(f"\nF-c cell_fall A->Y at hot150 (fault run {fault_run}) against {REF_LIB}:")
    for label, ref, new, d, b, m in rows:
        print(f"  {label}: {ref * 1e12:.2f} -> {new * 1e12:.2f} ps, {100 * d / ref:+.1f} % "
              f"(bound {b * 1e12:.2f} ps), {'moved' if m else 'NOT moved'}")
    print(f"  weakest: {weakest[0]}: {100 * weakest[3] / weakest[1]:+.1f} %")
    assert caught, f"cell_fall A->Y not caught at {weakest[0]}: {weakest}"


def savt_runs_named(path):
    """The savt run names a file of savt's mentions (yfunc.tsv's run column, a Liberty comment)."""
    return sorted(set(re.findall(r"\b((?:extract|hot)-[A-Za-z0-9_.-]*?\d{8}T\d{6}Z-\d+)", Path(path).read_text())))


def test_fc_report(fault_run):
    """Writes REPORT (work/reports/fc-long-l.txt; `make reports` copies it into reports/): the F-c figures of this run, with the runs that made them.
    The verdicts are the other tests'; this one fails only when a figure cannot be made."""
    fy, fl = fault_run / "work" / "yfunc.tsv", fault_run / "lib" / "hot150" / "plain" / f"{CELL}.lib"
    _, _, brows = judge_beta(read_yfunc(REF_YFUNC), read_yfunc(fy))
    caught, weakest, drows = judge_delay(REF_LIB, fl)
    changes = [100 * r[3] / r[1] for r in drows]
    lines = [
        "F-c planted fault (the specification, section 5.6(c)): L doubled on X3 of",
        f"{CELL} (the nfet gated by A) in a copy of the kit's hd netlist made by",
        "checks/test_fc_long_l.py. Tolerances: beta 5 % (the specification, section 5.1), delay",
        "5 % or 2 ps, whichever is larger (the G2 bound, section 5.3).",
        "150 C lies outside the models' -40 to 125 C range: the 150 C rows extrapolate the models.",
        f"fault runs: {', '.join(savt_runs_named(fy) + savt_runs_named(fl))} (folder {fault_run.relative_to(ROOT)})",
        f"reference runs: {', '.join(savt_runs_named(REF_YFUNC) + savt_runs_named(REF_LIB))}",
        "beta, nfet_01v8 0.65/0.30 (fault) against 0.65/0.15 (reference):",
    ]
    for label, ref, new, d, b, m in brows:
        lines.append(f"  {label}: {ref:.4e} -> {new:.4e} A/V2, {100 * d / ref:+.1f} %, {'moved' if m else 'NOT moved'}")
    lines.append(f"cell_fall A->Y at hot150, {len(drows)} points: change {min(changes):+.1f} % to "
                 f"{max(changes):+.1f} %; {sum(r[5] for r in drows)} of {len(drows)} outside tolerance; "
                 f"weakest {weakest[0]} ({100 * weakest[3] / weakest[1]:+.1f} %)")
    REPORT.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ the reader on the committed fixture
# tests/cases/yfunc_new_columns.tsv: made-up rows (run column "made-up") in the columns savt
# extract writes: an hd nfet, an hd nfet with m=2, the same nfet as the hdll CDL places it
# (sa, sb, sd), and an hdll pfet with m=2, sa, sb, sd; undefined quantities written `undefined`.
YFUNC_FIXTURE = ROOT / "tests" / "cases" / "yfunc_new_columns.tsv"


def test_yfunc_reader_on_the_fixture():
    rows = read_yfunc(YFUNC_FIXTURE)
    assert len(rows) == 16
    hd = beta_by_temp(rows, "nfet_01v8", 0.65, 0.15)
    assert hd == {-40.0: 3.41e-4, 25.0: 2.87e-4, 125.0: 2.18e-4, 150.0: 2.05e-4}
    m2 = beta_by_temp(rows, "nfet_01v8", 0.42, 0.15, m=2)
    assert m2[25.0] == pytest.approx(2.87e-4 * 0.62)
    hdll = beta_by_temp(rows, "nfet_01v8", 0.65, 0.15, sa=0.265, sb=0.265, sd=0.28)
    assert hdll[150.0] == pytest.approx(2.05e-4 * 0.93)
    p = beta_by_temp(rows, "pfet_01v8_hvt", 1.0, 0.18, m=2, sa=0.265, sb=0.265, sd=0.28)
    assert sorted(p) == [-40.0, 25.0, 125.0, 150.0]
    r = rows[0]
    assert (r["m"], r["sa"], r["sb"], r["sd"], r["polarity"], r["vth2_v"]) == (1, None, None, None, "n", "undefined")
    with pytest.raises(JudgeError, match="no row"):
        beta_by_temp(rows, "nfet_01v8", 0.42, 0.15)          # only m=2 is there
    with pytest.raises(JudgeError, match="no row"):
        beta_by_temp(rows, "pfet_01v8_hvt", 1.0, 0.18, m=2)  # only as placed with sa, sb, sd


FIXTURE_SPOILS = {
    "old header": lambda t: "device\tmodel\tw_um\tl_um\tpolarity\ttemp_C\tvth_V\tbeta_A_per_V2\ttheta1_per_V"
                            "\ttheta2_per_V2\trun\n" + t.split("\n", 1)[1],
    "columns swapped": lambda t: t.replace("model\tw_um\tl_um", "model\tl_um\tw_um", 1),
    "m with a label": lambda t: t.replace("\t0.15\t2\t", "\t0.15\tm=2\t", 1),
    "m zero": lambda t: t.replace("\t0.15\t2\t", "\t0.15\t0\t", 1),
    "sa empty": lambda t: t.replace("\t0.265\t", "\t\t", 1),
    "model with the kit prefix": lambda t: t.replace("\nnfet_01v8\t", "\nsky130_fd_pr__nfet_01v8\t", 1),
    "temperature garbled": lambda t: t.replace("\t-40\t", "\t-4o\t", 1),
    "polarity garbled": lambda t: t.replace("\tn\tnfet_01v8 0.65/0.15\t", "\tN\tnfet_01v8 0.65/0.15\t", 1),
    "label of another model": lambda t: t.replace("\tnfet_01v8 0.65/0.15\t", "\tpfet_01v8 0.65/0.15\t", 1),
    "a row twice": lambda t: t + t.splitlines(True)[1],
    "a field missing": lambda t: t.replace("\tmade-up\n", "\n", 1),
}


@pytest.mark.parametrize("how", sorted(FIXTURE_SPOILS))
def test_yfunc_reader_refuses_a_changed_fixture(tmp_path, how):
    text = YFUNC_FIXTURE.read_text()
    bad = FIXTURE_SPOILS[how](text)
    assert bad != text, how
    f = tmp_path / "yfunc.tsv"
    f.write_text(bad)
    with pytest.raises(JudgeError):
        read_yfunc(f)
