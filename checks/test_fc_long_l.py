# DELIBERATE TEST FAULT: planted fault F-c (the specification, section 5.6(c)). This test makes,
# in a temporary folder, a copy of the kit's hd SPICE netlist with L doubled on ONE device of
# sky130_fd_sc_hd__nand3_1 (X3, the nfet gated by A, between a_193_47# and Y: l=150000u
# becomes l=300000u), runs savt on that copy, and requires that the fault is caught by value.
# The fault lives only in the copy the test makes; savt has no switch for it.
"""F-c: L doubled on one nand3_1 hd device (X3, gated by A).

Caught means, with savt's runs on the changed copy succeeding:
  - beta of the changed device (listed as nfet_01v8 0.65/0.30) moves by more than 5 % against
    beta of the unchanged device (nfet_01v8 0.65/0.15) at every temperature of the listing.
    5 % is the specification's bound on theta1 from the Y-function fit (section 5.1), the
    fit bound of the Y-function chain; it is used here as the tolerance on beta;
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

from judge_sim import REPORTS  # noqa: E402  (checks/, on the path by conftest.py)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__nand3_1"
FAULT_DEVICE = "X3"          # nfet_01v8 0.65/0.15 gated by A, drain a_193_47#, source Y
FAULT_PIN = "A"              # the arc through it: A -> Y, cell_fall (its pull-down)
L_OLD, L_NEW = "l=150000u", "l=300000u"
BETA_REL = 0.05              # 5 %: the specification's theta1/fit bound (section 5.1)
DELAY_REL = 0.05             # G2: 5 % ...
DELAY_ABS_S = 2e-12          # ... or 2 ps, whichever is larger (section 5.3)
YFUNC_COLUMNS = ["device", "model", "w_um", "l_um", "polarity", "temp_C", "vth_V",
                 "beta_A_per_V2", "theta1_per_V", "theta2_per_V2", "run"]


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


def read_yfunc(path):
    """Strict reader of savt's yfunc.tsv (data-flow contract). Returns a list of dicts."""
    p = Path(path)
    if not p.is_file():
        raise JudgeError(f"{p}: missing")
    lines = p.read_text(encoding="utf-8").splitlines()
    if not lines:
        raise JudgeError(f"{p}: empty")
    head = lines[0].split("\t")
    if head != YFUNC_COLUMNS:
        raise JudgeError(f"{p}:1: header {head} is not {YFUNC_COLUMNS}")
    rows = []
    for no, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        f = line.split("\t")
        if len(f) != len(head):
            raise JudgeError(f"{p}:{no}: {len(f)} fields, expected {len(head)}")
        r = dict(zip(head, f))
        for k in ("w_um", "l_um", "temp_C", "vth_V", "beta_A_per_V2"):
            try:
                r[k] = float(r[k])
            except ValueError:
                raise JudgeError(f"{p}:{no}: {k} = {r[k]!r} is not a number") from None
        r["line"] = no
        rows.append(r)
    if not rows:
        raise JudgeError(f"{p}: no rows")
    return rows


def multiplier(label):
    """The multiplier m of a yfunc.tsv device label ('nfet_01v8 0.65/0.15 m=2'); 1 where the
    label names none."""
    words = label.split()
    ms = [w for w in words if w.startswith("m=")]
    if len(ms) > 1:
        raise JudgeError(f"device label {label!r} names m twice")
    return int(ms[0][2:]) if ms else 1


def beta_by_temp(rows, model, w, l, name="yfunc.tsv", m=1):
    out = {}
    for r in rows:
        if (r["model"] == model and abs(r["w_um"] - w) < 1e-9 and abs(r["l_um"] - l) < 1e-9
                and multiplier(r["device"]) == m):
            t = r["temp_C"]
            if t in out:
                raise JudgeError(f"{name}:{r['line']}: second row for {model} {w}/{l} at {t} C")
            out[t] = r["beta_A_per_V2"]
    if not out:
        raise JudgeError(f"{name}: no row for {model} {w}/{l}")
    return out


def judge_beta(ref_rows, new_rows, model="nfet_01v8", w=0.65, l_ref=0.15, l_new=0.30):
    """beta of the changed device (new run, L = l_new) against the unchanged device (reference
    run, L = l_ref), per temperature; the temperature sets must be equal."""
    ref = beta_by_temp(ref_rows, model, w, l_ref, "reference yfunc.tsv")
    new = beta_by_temp(new_rows, model, w, l_new, "fault-run yfunc.tsv")
    if sorted(ref) != sorted(new):
        raise JudgeError(f"temperatures differ: {sorted(ref)} against {sorted(new)}")
    return judge_points([(f"{t:g} C", ref[t], new[t]) for t in sorted(ref)], BETA_REL)


# ------------------------------------------------------------------ a small Liberty reader

def _strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")


def _groups(text, start, end):
    """(kind, argument, body_start, body_end) of each group directly inside text[start:end]."""
    pat = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*("[^"]*"|[^)]*?)\s*\)\s*\{')
    out, i = [], start
    while True:
        m = pat.search(text, i, end)
        if not m:
            return out
        depth, j = 1, m.end()
        while depth and j < end:
            c = text[j]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
            elif c == '"':
                j = text.find('"', j + 1, end)
                if j < 0:
                    raise JudgeError(f"unclosed quote in group {m.group(1)}({m.group(2)})")
            j += 1
        if depth:
            raise JudgeError(f"unbalanced braces in group {m.group(1)}({m.group(2)})")
        out.append((m.group(1), m.group(2).strip('"'), m.end(), j - 1))
        i = j


def _attr(body, name):
    m = re.findall(rf"(?<![A-Za-z0-9_]){name}\s*:\s*\"?([^\";\n]*)\"?\s*;", body)
    return m


def _floats(s, what):
    try:
        return [float(x) for x in s.replace("\n", " ").split(",")]
    except ValueError:
        raise JudgeError(f"{what}: cannot read numbers from {s[:60]!r}") from None


def read_table(path, cell, pin, related, table):
    """One table of one arc: (index_1, index_2, values as rows, time unit in seconds).
    Fails when the library, cell, pin, arc, table or one of its parts is missing or bad."""
    p = Path(path)
    if not p.is_file():
        raise JudgeError(f"{p}: missing")
    text = _strip_comments(p.read_text(encoding="utf-8"))
    libs = _groups(text, 0, len(text))
    if len(libs) != 1 or libs[0][0] != "library":
        raise JudgeError(f"{p}: not one library group")
    _, _, ls, le = libs[0]
    tu = _attr(text[ls:le], "time_unit")
    units = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
    if not tu or tu[0].strip() not in units:
        raise JudgeError(f"{p}: no time_unit it can read ({tu})")
    unit = units[tu[0].strip()]
    cells = [g for g in _groups(text, ls, le) if g[0] == "cell" and g[1] == cell]
    if len(cells) != 1:
        raise JudgeError(f"{p}: {len(cells)} cell groups {cell}")
    _, _, cs, ce = cells[0]
    outs = [g for g in _groups(text, cs, ce) if g[0] == "pin" and g[1] == "Y"]
    if len(outs) != 1:
        raise JudgeError(f"{p}: {cell}: {len(outs)} pin(Y) groups")
    _, _, ps, pe = outs[0]
    arcs = [g for g in _groups(text, ps, pe) if g[0] == "timing"
            and _attr(text[g[2]:g[3]], "related_pin") == [related]]
    if len(arcs) != 1:
        raise JudgeError(f"{p}: {cell}: {len(arcs)} timing groups related to {related}")
    _, _, ts, te = arcs[0]
    tabs = [g for g in _groups(text, ts, te) if g[0] == table]
    if len(tabs) != 1:
        raise JudgeError(f"{p}: {cell} {related}->{pin}: {len(tabs)} {table} tables")
    body = text[tabs[0][2]:tabs[0][3]]
    where = f"{p}: {cell} {related}->{pin} {table}"
    parts = {}
    for key in ("index_1", "index_2", "values"):
        m = re.findall(rf"{key}\s*\(((?:\s*\"[^\"]*\"\s*,?)+)\)\s*;", body)
        if len(m) != 1:
            raise JudgeError(f"{where}: {len(m)} {key} entries")
        parts[key] = re.findall(r'"([^"]*)"', m[0])
    i1 = _floats(parts["index_1"][0], f"{where} index_1")
    i2 = _floats(parts["index_2"][0], f"{where} index_2")
    vals = [_floats(r, f"{where} values") for r in parts["values"]]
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


def write_yfunc(path, rows):
    lines = ["\t".join(YFUNC_COLUMNS)]
    for model, w, l, t, beta in rows:
        pol = "p" if "pfet" in model else "n"
        lines.append("\t".join([f"{model} {w:g}/{l:g}", model, f"{w:g}", f"{l:g}", pol, f"{t:g}",
                                "0.5", f"{beta:.6e}", "0.9", "0", "runs/extract-x"]))
    path.write_text("\n".join(lines) + "\n")


def yrows(beta_short, beta_long, temps=(-40, 25, 125, 150)):
    rows = []
    for t in temps:
        rows.append(("nfet_01v8", 0.65, 0.15, t, beta_short[t]))
        if beta_long is not None:
            rows.append(("nfet_01v8", 0.65, 0.30, t, beta_long[t]))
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
            "".join(l for l in new.read_text().splitlines(True) if not ("0.3\t" in l and "\t150\t" in l))),
        "header changed": lambda: new.write_text(new.read_text().replace("beta_A_per_V2", "beta")),
        "beta garbled": lambda: new.write_text(new.read_text().replace("1.500000e-04", "1.5e-04x", 1)),
        "field removed": lambda: new.write_text(new.read_text().replace("\truns/extract-x", "", 1)),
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
# work/yfunc.tsv and lib/hot150/plain/<cell>.lib (data-flow contract). The fault run uses
# the same savt binary and options, with --hd-netlist on the changed copy and its own --work.

SAVT = ROOT / "target" / "release" / "savt"
REF_YFUNC = ROOT / "work" / "yfunc.tsv"
REF_LIB = ROOT / "lib" / "hot150" / "plain" / f"{CELL}.lib"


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
def fault_run(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("fc_long_l")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit.is_file(), f"{kit}: missing (PDK_ROOT)"
    copy = tmp / "sky130_fd_sc_hd.long_l.spice"
    copy.write_text(plant_long_l(kit.read_text()))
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
    """Writes reports/fc-long-l.txt: the F-c figures of this run, with the runs that made them.
    The verdicts are the other tests'; this one fails only when a figure cannot be made."""
    fy, fl = fault_run / "work" / "yfunc.tsv", fault_run / "lib" / "hot150" / "plain" / f"{CELL}.lib"
    _, _, brows = judge_beta(read_yfunc(REF_YFUNC), read_yfunc(fy))
    caught, weakest, drows = judge_delay(REF_LIB, fl)
    changes = [100 * r[3] / r[1] for r in drows]
    lines = [
        "F-c planted fault (the specification, section 5.6(c)): L doubled on X3 of",
        f"{CELL} (the nfet gated by A) in a copy of the kit's hd netlist made by",
        "checks/test_fc_long_l.py. Tolerances: beta 5 %, delay 5 % or 2 ps, whichever is larger.",
        "150 C lies outside the models' -40 to 125 C range: the 150 C rows extrapolate the models.",
        f"fault runs: {', '.join(savt_runs_named(fy) + savt_runs_named(fl))} (folder {fault_run})",
        f"reference runs: {', '.join(savt_runs_named(REF_YFUNC) + savt_runs_named(REF_LIB))}",
        "beta, nfet_01v8 0.65/0.30 (fault) against 0.65/0.15 (reference):",
    ]
    for label, ref, new, d, b, m in brows:
        lines.append(f"  {label}: {ref:.4e} -> {new:.4e} A/V2, {100 * d / ref:+.1f} %, {'moved' if m else 'NOT moved'}")
    lines.append(f"cell_fall A->Y at hot150, {len(drows)} points: change {min(changes):+.1f} % to "
                 f"{max(changes):+.1f} %; {sum(r[5] for r in drows)} of {len(drows)} outside tolerance; "
                 f"weakest {weakest[0]} ({100 * weakest[3] / weakest[1]:+.1f} %)")
    (REPORTS / "fc-long-l.txt").write_text("\n".join(lines) + "\n")


def test_multiplier_of_device_labels():
    assert multiplier("nfet_01v8 0.65/0.15") == 1
    assert multiplier("nfet_01v8 0.65/0.15 m=2") == 2
    with pytest.raises(JudgeError):
        multiplier("nfet_01v8 0.65/0.15 m=2 m=3")
