"""Entry types of the written libraries (the specification, sections 4.4, 4.5 and 5.6 (f)):
each cell's `function` and `three_state` against a DC truth table of the cell's transistor
netlist at EVERY input state, and each timing group's timing_sense and timing_type against the
direction the output moves in that table, with no arc missing and none extra. checks/judge_entry.py holds the rules (its module text: the deck, the
output levels, the pull resistors and why; judge_groups: the sense rules, non-unate pins
included) and checks/decks/truth_dc.sp the deck; nothing is shared with savt's src/.

Libraries judged: conftest's all_libraries() (work/lib/hd_<corner>_<kind>.lib and every
work/lib/<corner>/<kind>/<cell>.lib, the spine cell's whether written or not) and the per-cell
library of every listed cell (conftest.listed_cells()). Every cell a library holds is judged on
the netlist it was made from (plain: the kit's hd SPICE netlist; extracted: Magic's
work/layout/<cell>.spice, ports connected by name) at the temperature of its
operating_conditions, checked against the corner its path names (hot150: 150 C, tt100: 100 C;
tt models, 1.80 V). A listed cell missing from a library fails, except in an extracted library
whose cell MISSES.md names on a row whose first cell names the hd cell, the corner and
'extracted' (shared/misses.py, misses_row). A per-cell library holds its own cell and no other. A
library not written fails. The kit's own tt_100C_1v80 entries of the seven cells are judged the
same way on the plain netlist at 100 C (test_kit_entries_agree_with_the_netlist).

The environment variable SAVT_CHECK_LIBS names another folder laid out like work/lib/ to judge
instead (development against stand-in libraries); the same libraries are then required there
and one missing fails the same way: it never turns a missing library into a skip.

The planted cases change a COPY of the written hd_hot150_plain.lib (hd_hot150_extracted.lib
for the MISSES case) under that folder, first line saying it is a deliberate test bug
(checks/planted.py); each must fail on its one cell while the others pass, the unchanged copy
must pass. A truth table line missing from ngspice's output is planted on a copy of the deck.

Writes work/reports/entry-types.txt (per library and cell: the run, the states, the function
verdict, each group's verdict).
"""
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_entry as E  # noqa: E402
import shared.libraries  # noqa: E402
from shared import netlists  # noqa: E402
from shared.decimals import number  # noqa: E402
from shared.expressions import ExprError, eval_expr, parse_expr  # noqa: E402
from shared.kit import kit_liberty, kit_library  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.misses import misses_row  # noqa: E402
from shared.netlists import netlist_file  # noqa: E402
from shared.tools import CheckError, REPORTS, session_folder  # noqa: E402
import planted  # noqa: E402
from conftest import CORNERS, KINDS, LIB, REPO, SPINE_CELL, all_libraries, listed_cells  # noqa: E402

REPORT = REPORTS / "entry-types.txt"
ROOT_ENV = "SAVT_CHECK_LIBS"
MISSES = REPO / "MISSES.md"
SEVEN = REPO / "lists" / "seven.txt"
P = E.PREFIX


def lib_root():
    v = os.environ.get(ROOT_ENV)
    if not v:
        return LIB
    p = Path(v)
    return p if p.is_absolute() else REPO / p


ROOT = lib_root()


def libraries(root=ROOT):
    """[(path, corner, kind, the per-cell library's cell or None)]: conftest's all_libraries()
    (the same set under another root) and every listed cell's per-cell library."""
    if root == LIB:
        paths = list(all_libraries())
    else:
        paths = [root / f"hd_{c}_{k}.lib" for c in CORNERS for k in KINDS]
        for c in CORNERS:
            for k in KINDS:
                found = sorted((root / c / k).glob("*.lib"))
                if root / c / k / f"{SPINE_CELL}.lib" not in found:
                    found.insert(0, root / c / k / f"{SPINE_CELL}.lib")
                paths += found
    for c in CORNERS:
        for k in KINDS:
            for cell in listed_cells():
                p = root / c / k / f"{cell}.lib"
                if p not in paths:
                    paths.append(p)
    out = []
    for p in paths:
        rel = p.relative_to(root)
        if len(rel.parts) == 1:
            m = re.match(r"^hd_([a-z0-9]+)_([a-z]+)\.lib$", rel.name)
            if not m:
                raise ValueError(f"{p}: not a merged library name hd_<corner>_<kind>.lib")
            out.append((p, m.group(1), m.group(2), None))
        else:
            out.append((p, rel.parts[0], rel.parts[1], p.stem))
    return out


LIBS = libraries()
LIB_IDS = [str(p.relative_to(ROOT)) for p, *_ in LIBS]
COMBOS = [(k, shared.libraries.CORNERS[c][1]) for c in CORNERS for k in KINDS]
TABLES = E.Tables(lambda: session_folder("entry-types"))
RESULTS = {}      # library id -> LibVerdict
KIT_RESULT = []   # CellVerdicts of the kit's own tt_100C_1v80 entries


def folder():
    return session_folder("entry-types")


def _cells_in(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return []
    return re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', text, re.M)


def prefetch():
    """One ngspice session per netlist kind and temperature for the listed cells, the seven
    and every cell the judged libraries hold."""
    cells = list(dict.fromkeys(listed_cells() + listed_cells(SEVEN)
                               + [c for p, *_ in LIBS for c in _cells_in(p)]))
    TABLES.prefetch(COMBOS, cells)


def judge(path, corner, kind, percell=None, required=None, misses=MISSES):
    prefetch()
    if required is None:
        required = [percell] if percell else listed_cells()
    return E.judge_library(path, corner, kind, required, TABLES, misses, percell)


def fail_unless_ok(v):
    if not v.ok:
        pytest.fail("\n".join(v.failures()), pytrace=False)


# --------------------------------------------------------------------------------------------
# The written libraries


@pytest.mark.parametrize("path,corner,kind,percell", LIBS, ids=LIB_IDS)
def test_entry_types(path, corner, kind, percell):
    v = judge(path, corner, kind, percell)
    RESULTS[str(path.relative_to(ROOT))] = v
    fail_unless_ok(v)


def test_kit_entries_agree_with_the_netlist():
    """The kit's own tt_100C_1v80 entries of the seven cells against the plain netlist at
    100 C: the check's rules hold on the form the written libraries copy."""
    lib = kit_library()
    oc = lib.sub("operating_conditions")
    name = oc[0].name().strip('"') if len(oc) == 1 else None
    temp = number(oc[0].attr("temperature"), oc[0].where()) if name else None
    assert name == "tt_100C_1v80" and temp == 100.0, f"{lib.where()}: operating_conditions {name} at {temp}"
    prefetch()
    bad = []
    KIT_RESULT.clear()
    for cell in listed_cells(SEVEN):
        gs = lib.sub("cell", cell)
        assert len(gs) == 1, f"{lib.where()}: {len(gs)} cells {cell}"
        v = E.judge_cell(gs[0], TABLES, "plain", temp)
        KIT_RESULT.append(v)
        bad += v.problems
    assert not bad, "\n".join(bad)


# --------------------------------------------------------------------------------------------
# The parts of the check: expressions, levels, group rules, MISSES rows


@pytest.mark.parametrize("text,pins,truth", [
    ("(!A) | (!B) | (!C)", "A B C", lambda a, b, c: not (a and b and c)),
    ("!(A&B&C)", "A B C", lambda a, b, c: not (a and b and c)),
    ("A' + B' + C'", "A B C", lambda a, b, c: not (a and b and c)),
    ("(A B C)'", "A B C", lambda a, b, c: not (a and b and c)),
    ("A*B + C", "A B C", lambda a, b, c: (a and b) or c),
    ("A | B & C", "A B C", lambda a, b, c: a or (b and c)),
    ("A & B ^ C", "A B C", lambda a, b, c: a and (b != c)),      # xor before and
    ("A ^ B | C", "A B C", lambda a, b, c: (a != b) or c),
    ("!A ^ B", "A B", lambda a, b: (not a) != b),
    ("A''", "A", lambda a: a),
    ("!!A", "A", lambda a: a),
    ("(A&!B) | (!A&B)", "A B", lambda a, b: a != b),
    ("A & 1 | 0", "A", lambda a: a),
    ("(!A0&!S) | (!A1&S)", "A0 A1 S", lambda a0, a1, s: not (a1 if s else a0)),
])
def test_expression_reader(text, pins, truth):
    names = pins.split()
    tree = parse_expr(text, names)
    for k in range(2 ** len(names)):
        bits = [bool((k >> (len(names) - 1 - i)) & 1) for i in range(len(names))]
        assert eval_expr(tree, dict(zip(names, bits))) == truth(*bits), (text, bits)


@pytest.mark.parametrize("text", ["", "   ", "(!A) | (!B", "!A) | B", "A |", "A & & B", "A(B)",
                                  "A B C D", "A $ B", "2", "A | 10", "()", "'A", "A !"])
def test_expression_reader_refuses(text):
    with pytest.raises(ExprError):
        parse_expr(text, ["A", "B", "C"])


def test_levels_just_past_each_limit():
    hi, lo, eps = E.HIGH * E.VDD, E.LOW * E.VDD, 1e-6
    assert E.level(hi + eps, hi + eps) == "1"
    assert E.level(lo - eps, lo - eps) == "0"
    assert E.level(hi + eps, lo - eps) == "Z"
    for vu, vd in [(hi - eps, hi + eps), (hi + eps, hi - eps), (lo + eps, lo - eps), (lo - eps, lo + eps),
                   (hi - eps, lo - eps), (hi + eps, lo + eps), (lo - eps, hi + eps), (0.9, 0.9)]:
        with pytest.raises(CheckError, match="undecided"):
            E.level(vu, vd)


def _table(inputs, out, fn):
    tb = E.TruthTable("made_up", tuple(inputs), out, "plain", 25.0, Path("made-up"))
    for bits in tb.states():
        lv = fn(*bits)
        tb.rows[bits] = {"1": (1.8, 1.8), "0": (0.0, 0.0), "Z": (1.8, 0.0)}[lv] + (lv,)
    return tb


def _pin_group(tmp_path, groups, name="made.lib"):
    body = "".join(f"      timing () {{ related_pin : \"{p}\"; timing_sense : \"{s}\"; timing_type : \"{t}\"; }}\n"
                   for p, t, s in groups)
    text = f"library (x) {{\n  cell (c) {{\n    pin (Y) {{\n      direction : output;\n{body}    }}\n  }}\n}}\n"
    f = tmp_path / name
    f.write_text(text)
    return parse_liberty(f).sub("cell")[0].sub("pin", "Y")[0]


C, EN, DIS = "combinational", "three_state_enable", "three_state_disable"
POS, NEG = "positive_unate", "negative_unate"


@pytest.mark.parametrize("case,fn,groups,ok", [
    # Y = A (B ignored): A positive passes; a group for B (no dependence) fails
    ("buffer", lambda a, b: "01"[a], [("A", C, POS)], True),
    ("buffer, B extra", lambda a, b: "01"[a], [("A", C, POS), ("B", C, POS)], False),
    ("buffer, A negative", lambda a, b: "01"[a], [("A", C, NEG)], False),
    ("buffer, A both senses", lambda a, b: "01"[a], [("A", C, POS), ("A", C, NEG)], False),
    ("buffer, A missing", lambda a, b: "01"[a], [], False),
    # xor: both directions on each pin, both groups needed
    ("xor", lambda a, b: "01"[a ^ b], [("A", C, POS), ("A", C, NEG), ("B", C, POS), ("B", C, NEG)], True),
    ("xor, A negative missing", lambda a, b: "01"[a ^ b], [("A", C, POS), ("B", C, POS), ("B", C, NEG)], False),
    ("xor, A positive twice", lambda a, b: "01"[a ^ b],
     [("A", C, POS), ("A", C, POS), ("A", C, NEG), ("B", C, POS), ("B", C, NEG)], False),
    # three-state inverter, B = enable active high: Y = Z when B=0 else !A
    ("einv", lambda a, b: "Z" if not b else "10"[a], [("A", C, NEG), ("B", EN, POS), ("B", DIS, NEG)], True),
    ("einv, enable negative", lambda a, b: "Z" if not b else "10"[a], [("A", C, NEG), ("B", EN, NEG), ("B", DIS, NEG)], False),
    ("einv, disable positive", lambda a, b: "Z" if not b else "10"[a], [("A", C, NEG), ("B", EN, POS), ("B", DIS, POS)], False),
    ("einv, disable missing", lambda a, b: "Z" if not b else "10"[a], [("A", C, NEG), ("B", EN, POS)], False),
    ("einv, B combinational", lambda a, b: "Z" if not b else "10"[a],
     [("A", C, NEG), ("B", C, POS), ("B", EN, POS), ("B", DIS, NEG)], False),
    # enable active low (Z when B=1): the falling edge enables
    ("einv low", lambda a, b: "Z" if b else "10"[a], [("A", C, NEG), ("B", EN, NEG), ("B", DIS, POS)], True),
    ("einv low, kit senses", lambda a, b: "Z" if b else "10"[a], [("A", C, NEG), ("B", EN, POS), ("B", DIS, NEG)], False),
    # enable and disable timing_type exchanged, senses kept: each group's sense is then wrong
    ("einv, types swapped", lambda a, b: "Z" if not b else "10"[a], [("A", C, NEG), ("B", DIS, POS), ("B", EN, NEG)], False),
    ("pin not on the cell", lambda a, b: "01"[a], [("A", C, POS), ("Q", C, POS)], False),
    ("non_unate", lambda a, b: "01"[a ^ b], [("A", C, "non_unate"), ("B", C, POS), ("B", C, NEG)], False),
    ("other type", lambda a, b: "01"[a], [("A", "rising_edge", POS)], False),
])
def test_group_rules_on_made_up_tables(tmp_path, case, fn, groups, ok):
    tb = _table(["A", "B"], "Y", fn)
    v = E.CellVerdict("made_up", tb)
    E.judge_groups("made_up", _pin_group(tmp_path, groups), tb, v)
    assert v.ok == ok, (case, v.problems)


def test_misses_row_rule(tmp_path):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured | limit | reason |\n|---|---|---|---|\n"
                 "| C-hd-a21oi_2-hot150 extracted | G1 12.3 % | 10 % | made up |\n"
                 "| C-hd-xor2_1-tt100 | not built | x | plain and extracted |\n"
                 "| C-hdll-o22ai_1-hot150 extracted | 11 % | 10 % | the hdll cell |\n"
                 "| sky130_fd_sc_hd__mux2i_1 tt100 extracted | 14 % | 10 % | full name |\n"
                 "text C-hd-clkbuf_8-hot150 extracted outside a row\n")
    assert misses_row(m, "a21oi_2", "hot150")
    assert misses_row(m, "a21oi_2", "tt100") is None          # another corner
    assert misses_row(m, "xor2_1", "tt100") is None           # 'extracted' not in the first cell
    assert misses_row(m, "o22ai_1", "hot150") is None         # hdll, not hd
    assert misses_row(m, "mux2i_1", "tt100")
    assert misses_row(m, "clkbuf_8", "hot150") is None        # not a table row
    with pytest.raises(CheckError):
        misses_row(tmp_path / "none.md", "a21oi_2", "hot150")


def _out(lines):
    return "\n".join(["Doing analysis at TEMP = 150.000000 and TNOM = 27.000000"] + lines + ["SIMCHECK-END"])


GOOD = ["SIMCHECK-STATE 1 0 0 0 0.0035 3e-07", "SIMCHECK-STATE 1 1 0 1.8 1.8 1.785",
        "SIMCHECK-STATE 1 2 1.8 0 1.8 1.785", "SIMCHECK-STATE 1 3 1.8 1.8 0.007 9e-07"]


@pytest.mark.parametrize("case,lines,match", [
    ("a state left out", GOOD[:2] + GOOD[3:], r"no line for state\(s\) A=1,B=0"),
    ("a state twice", GOOD + GOOD[1:2], "printed twice"),
    ("an input not at its level", GOOD[:1] + ["SIMCHECK-STATE 1 1 0 1.7 1.8 1.785"] + GOOD[2:], "input B"),
    ("an unknown tag", GOOD + ["SIMCHECK-STATE 2 0 0 0 0 0"], "cannot read"),
    ("a number garbled", GOOD[:3] + ["SIMCHECK-STATE 1 3 1.8 1.8 0.007 x9e-07"], "cannot read"),
    ("a column missing", GOOD[:3] + ["SIMCHECK-STATE 1 3 1.8 1.8 0.007"], "cannot read"),
    ("a state out of range", GOOD + ["SIMCHECK-STATE 1 4 1.8 1.8 0.007 9e-07"], "out of range"),
    ("an undecided output", GOOD[:3] + ["SIMCHECK-STATE 1 3 1.8 1.8 0.9 9e-07"], "undecided"),
    ("an unknown line", GOOD + ["SIMCHECK-OTHER 1"], "cannot read"),
])
def test_truth_output_garbled_fails(case, lines, match):
    tags = {1: (P + "xor2_1", ("A", "B"), "X")}
    assert E.parse_truth(_out(GOOD), tags, "plain", 150.0, "made-up")[P + "xor2_1"].out((0, 1)) == "1"
    with pytest.raises(CheckError, match=match):
        E.parse_truth(_out(lines), tags, "plain", 150.0, "made-up")


def test_extracted_netlist_missing_or_garbled_fails(tmp_path, monkeypatch):
    """A cell whose extracted netlist is missing, or whose subcircuit's ports are not its pins
    (a planted copy with VNB renamed), has no truth table: the cell fails, no ngspice runs."""
    monkeypatch.setattr(netlists, "LAYOUT", tmp_path)
    cell = P + "clkbuf_8"
    tables = E.Tables(lambda: tmp_path)
    with pytest.raises(CheckError, match="is missing"):
        tables.get("extracted", 150.0, cell)
    src = netlist_file("plain", cell)
    sub = []
    keep = False
    for line in src.read_text().splitlines():
        if line.startswith(f".subckt {cell} "):
            keep = True
        if keep:
            sub.append(line)
        if keep and line.startswith(".ends"):
            break
    sub[0] = sub[0].replace(" VNB ", " VSUBS ")
    planted.write(tmp_path / f"{cell}.spice", "\n".join(sub) + "\n", "port VNB renamed VSUBS")
    tables = E.Tables(lambda: tmp_path)
    with pytest.raises(CheckError, match="are not the pins"):
        tables.get("extracted", 150.0, cell)
    assert not list(tmp_path.glob("*.sp"))


# --------------------------------------------------------------------------------------------
# Planted cases on copies of a written library


def base(name="hd_hot150_plain.lib"):
    p = ROOT / name
    if not p.is_file():
        pytest.fail(f"{p}: library not written (the base of the planted cases)", pytrace=False)
    return p


def planted_folder():
    d = folder() / "planted"
    d.mkdir(exist_ok=True)
    return d


def _span(text, line):
    """(start, end) offsets of the group that opens on `line` (1-based): from that line's start
    to the end of the line holding its closing brace."""
    start = sum(len(x) for x in text.splitlines(keepends=True)[:line - 1])
    i = text.index("{", start)
    depth, j, instr = 0, i, False
    while j < len(text):
        ch = text[j]
        if ch == '"' and text[j - 1] != "\\":
            instr = not instr
        elif not instr and ch == "{":
            depth += 1
        elif not instr and ch == "}":
            depth -= 1
            if depth == 0:
                end = text.find("\n", j)
                return start, (len(text) if end < 0 else end + 1)
        j += 1
    raise AssertionError(f"group on line {line} does not close")


def _out_pin(lib, cell):
    c = lib.sub("cell", P + cell)
    assert len(c) == 1, f"base holds {len(c)} cells {cell}"
    ins, out = E.roles(P + cell)
    return c[0].sub("pin", out)[0]


def _timing(lib, cell, pin, typ, sense):
    gs = [g for g in _out_pin(lib, cell).sub("timing")
          if (g.attr("related_pin") or "").strip('"') == pin
          and (g.attr("timing_type") or "").strip('"') == typ
          and (g.attr("timing_sense") or "").strip('"') == sense]
    assert len(gs) == 1, f"base: {len(gs)} {cell} {pin} {typ} {sense} groups"
    return gs[0]


def _on_line(text, line, old, new):
    lines = text.splitlines(keepends=True)
    assert lines[line - 1].count(old) == 1, f"line {line}: {lines[line - 1]!r} has no single {old!r}"
    lines[line - 1] = lines[line - 1].replace(old, new)
    return "".join(lines)


def _set_attr(text, group, name, new_value):
    value, line = group.attrs[name]
    return _on_line(text, line, value, new_value)


def _drop_attr(text, group, name):
    _, line = group.attrs[name]
    lines = text.splitlines(keepends=True)
    assert re.match(rf"^\s*{name}\s*:.*;\s*$", lines[line - 1]), lines[line - 1]
    del lines[line - 1]
    return "".join(lines)


def _drop_group(text, group):
    s, e = _span(text, group.line)
    return text[:s] + text[e:]


def _copy_group(text, group, pin=None, typ=None, sense=None):
    """The group's text inserted again right after it, its related_pin, timing_type or
    timing_sense changed."""
    s, e = _span(text, group.line)
    g = text[s:e]
    for key, new in (("related_pin", pin), ("timing_type", typ), ("timing_sense", sense)):
        if new is not None:
            g, n = re.subn(rf'({key}\s*:\s*)"?\w+"?', rf'\g<1>"{new}"', g, count=1)
            assert n == 1, key
    return text[:e] + g + text[e:]


def _sense_flip(cell, pin, typ, sense):
    other = NEG if sense == POS else POS

    def f(text, lib):
        return _set_attr(text, _timing(lib, cell, pin, typ, sense), "timing_sense", other)
    return f


# name: (cell, change, a pattern one of the cell's failures must match)
PLANTS = {
    "xor2_1 function is xnor": (
        "xor2_1", lambda t, lib: _set_attr(t, _out_pin(lib, "xor2_1"), "function", "(A&B) | (!A&!B)"),
        r"at A=0,B=0: the library gives 1 .* the netlist 0"),
    "einvp_2 three_state dropped": (
        "einvp_2", lambda t, lib: _drop_attr(t, _out_pin(lib, "einvp_2"), "three_state"),
        r"at A=0,TE=0: the library gives 1 .* the netlist Z"),
    "einvp_2 three_state inverted": (
        "einvp_2", lambda t, lib: _set_attr(t, _out_pin(lib, "einvp_2"), "three_state", "(TE)"),
        r"at A=0,TE=1: the library gives Z .* the netlist 1"),
    "einvp_2 function inverted": (
        "einvp_2", lambda t, lib: _set_attr(t, _out_pin(lib, "einvp_2"), "function", "(A)"),
        r"at A=0,TE=1: the library gives 0 .* the netlist 1"),
    # timing_type exchanged between the enable and the disable group, senses as written: each
    # group then says the opposite edge of TE (judged by the truth table); that the tables
    # themselves are the other group's is judged by value (G2)
    "einvp_2 enable and disable timing_type swapped": (
        "einvp_2", lambda t, lib: _set_attr(_set_attr(
            t, _timing(lib, "einvp_2", "TE", EN, POS), "timing_type", DIS),
            _timing(lib, "einvp_2", "TE", DIS, NEG), "timing_type", EN),
        r"TE -> Z three_state_disable positive_unate: no state where TE rising disables Z"),
    "clkbuf_8 A->X positive to negative": (
        "clkbuf_8", _sense_flip("clkbuf_8", "A", C, POS),
        r"A -> X combinational negative_unate: no state where A rising moves X 1->0"),
    "einvp_2 A->Z negative to positive": (
        "einvp_2", _sense_flip("einvp_2", "A", C, NEG),
        r"A -> Z combinational positive_unate: no state where A rising moves Z 0->1"),
    "einvp_2 TE enable positive to negative": (
        "einvp_2", _sense_flip("einvp_2", "TE", EN, POS),
        r"three_state_enable negative_unate: no state where TE falling enables Z"),
    "einvp_2 TE disable negative to positive": (
        "einvp_2", _sense_flip("einvp_2", "TE", DIS, NEG),
        r"three_state_disable positive_unate: no state where TE rising disables Z"),
    "nand3_1 B group missing": (
        "nand3_1", lambda t, lib: _drop_group(t, _timing(lib, "nand3_1", "B", C, NEG)),
        r"no combinational negative_unate group for B -> Y"),
    "xor2_1 A negative group missing": (
        "xor2_1", lambda t, lib: _drop_group(t, _timing(lib, "xor2_1", "A", C, NEG)),
        r"no combinational negative_unate group for A -> X, but A rising moves X 1->0 at B=1"),
    "einvp_2 TE disable group missing": (
        "einvp_2", lambda t, lib: _drop_group(t, _timing(lib, "einvp_2", "TE", DIS, NEG)),
        r"no three_state_disable negative_unate group for TE -> Z"),
    "einvp_2 extra combinational TE group": (
        "einvp_2", lambda t, lib: _copy_group(t, _timing(lib, "einvp_2", "A", C, NEG), pin="TE"),
        r"TE -> Z combinational negative_unate: no state where TE rising moves Z 1->0"),
    "clkbuf_8 extra group for a pin not on the cell": (
        "clkbuf_8", lambda t, lib: _copy_group(t, _timing(lib, "clkbuf_8", "A", C, POS), pin="B"),
        r"related_pin B is not an input"),
    "xor2_1 A positive group twice": (
        "xor2_1", lambda t, lib: _copy_group(t, _timing(lib, "xor2_1", "A", C, POS)),
        r"second combinational positive_unate group for A"),
    "a21oi_2 B1 timing_type dropped": (
        "a21oi_2", lambda t, lib: _drop_attr(t, _timing(lib, "a21oi_2", "B1", C, NEG), "timing_type"),
        r"timing_type None is not one of"),
}


def _plant(name, change, base_path=None):
    base_path = base_path or base()
    text = base_path.read_text()
    lib = parse_liberty(base_path)
    new = change(text, lib)
    assert new != text, name
    out = planted_folder() / (re.sub(r"\W+", "_", name) + ".lib")
    planted.write(out, new, f"{name} (copy of {base_path.name})")
    assert planted.is_planted(out)
    return out


def _judge_copy(path, src=None, kind="plain", required=None, misses=MISSES):
    src = src or base()
    m = re.match(r"^hd_([a-z0-9]+)_([a-z]+)\.lib$", src.name)
    names = [c for c in _cells_in(src)]
    return judge(path, m.group(1), kind, required=names if required is None else required, misses=misses)


def test_unchanged_base_passes():
    """The base of the planted cases, and a control copy whose only change is a first comment
    line, pass."""
    v = _judge_copy(base())
    fail_unless_ok(v)
    ctl = planted_folder() / "control.lib"
    planted.write_control(ctl, base().read_text(), "control copy, unchanged but for this line")
    fail_unless_ok(_judge_copy(ctl))


@pytest.mark.parametrize("name", list(PLANTS))
def test_planted_fault_fails_on_its_cell_alone(name):
    cell, change, expect = PLANTS[name]
    if P + cell not in _cells_in(base()):
        pytest.fail(f"{base()}: holds no {cell}, the cell of this planted case", pytrace=False)
    v = _judge_copy(_plant(name, change))
    assert not v.problems, v.problems
    verdicts = {c.cell: c for c in v.cells}
    assert not verdicts[P + cell].ok, f"{name}: {cell} passed"
    assert any(re.search(expect, p) for p in verdicts[P + cell].problems), verdicts[P + cell].problems
    others = [f"{c.cell}: {c.problems}" for c in v.cells if c.cell != P + cell and not c.ok]
    assert not others, others


def test_enable_disable_types_swapped_fail_by_their_senses():
    """einvp_2's timing_type exchanged between its enable (TE positive_unate) and disable (TE
    negative_unate) groups: the truth table fails both groups (no state where TE rising
    disables Z, none where TE falling enables it) and finds the enable positive_unate and
    disable negative_unate groups missing; nothing else of the library fails."""
    name = "einvp_2 enable and disable timing_type swapped"
    cell, change, _ = PLANTS[name]
    v = _judge_copy(_plant(name, change))
    (ev,) = [c for c in v.cells if c.cell == P + cell]
    want = [r"TE -> Z three_state_disable positive_unate: no state where TE rising disables Z",
            r"TE -> Z three_state_enable negative_unate: no state where TE falling enables Z",
            r"no three_state_enable positive_unate group for TE -> Z",
            r"no three_state_disable negative_unate group for TE -> Z"]
    assert len(ev.problems) == len(want), ev.problems
    for w in want:
        assert any(re.search(w, x) for x in ev.problems), (w, ev.problems)
    assert not v.problems and all(c.ok for c in v.cells if c.cell != P + cell)


@pytest.mark.parametrize("new", ["!(A&B&C)", "A' + B' + C'", "(A B C)'"])
def test_equivalent_function_passes(new):
    """The function is judged by its truth table, not by its text."""
    v = _judge_copy(_plant(f"nand3_1 function written as {new}",
                           lambda t, lib: _set_attr(t, _out_pin(lib, "nand3_1"), "function", new)))
    fail_unless_ok(v)


def test_garbled_function_fails_naming_file_and_line():
    lib = parse_liberty(base())
    line = _out_pin(lib, "nand3_1").attrs["function"][1]
    path = _plant("nand3_1 function garbled", lambda t, lb: _set_attr(t, _out_pin(lb, "nand3_1"), "function", "(!A) | (!B"))
    v = _judge_copy(path)
    bad = [c for c in v.cells if not c.ok]
    assert [c.cell for c in bad] == [P + "nand3_1"]
    # the copy has one line more than the base (its first line)
    assert any(p.startswith(f"{path}:{line + 1}: function") for p in bad[0].problems), bad[0].problems


def test_listed_cell_missing_fails():
    path = _plant("a21oi_2 left out", lambda t, lib: _drop_group(t, lib.sub("cell", P + "a21oi_2")[0]))
    v = _judge_copy(path, required=_cells_in(base()))
    assert any("a21oi_2 is missing" in p for p in v.problems), v.problems
    assert all(c.ok for c in v.cells)


def test_extracted_cell_left_out_with_its_misses_row(tmp_path):
    """An extracted library may leave out a cell MISSES.md names with the corner and
    'extracted'; a row without 'extracted' or for another corner does not excuse it."""
    src = base("hd_hot150_extracted.lib")
    path = _plant("a21oi_2 left out of the extracted library",
                  lambda t, lib: _drop_group(t, lib.sub("cell", P + "a21oi_2")[0]), src)
    req = _cells_in(src)
    rows = {"good": "| C-hd-a21oi_2-hot150 extracted | G1 median 12.3 % (made-up row) | 10 % | test |\n",
            "no kind": "| C-hd-a21oi_2-hot150 | G1 median 12.3 % | 10 % | extracted in another cell |\n",
            "corner": "| C-hd-a21oi_2-tt100 extracted | G1 median 12.3 % | 10 % | test |\n"}
    for what, row in rows.items():
        m = tmp_path / f"MISSES-{what.replace(' ', '_')}.md"
        m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n" + row)
        v = _judge_copy(path, src, kind="extracted", required=req, misses=m)
        if what == "good":
            fail_unless_ok(v)
            assert [n for n, _ in v.left_out] == [P + "a21oi_2"]
        else:
            assert not v.ok and any("a21oi_2 is missing" in p for p in v.problems), (what, v.problems)
    # the same cell left out of a plain library fails even with the row
    plain = _plant("a21oi_2 left out of the plain library",
                   lambda t, lib: _drop_group(t, lib.sub("cell", P + "a21oi_2")[0]))
    v = _judge_copy(plain, required=req, misses=tmp_path / "MISSES-good.md")
    assert any("a21oi_2 is missing" in p for p in v.problems), v.problems


def test_library_missing_fails(tmp_path):
    v = judge(tmp_path / "hd_hot150_plain.lib", "hot150", "plain")
    assert not v.ok and "not written" in v.problems[0]


def test_wrong_corner_temperature_fails():
    lib = parse_liberty(base())
    oc = lib.sub("operating_conditions")[0]
    path = _plant("operating_conditions temperature 100 in a hot150 library",
                  lambda t, lb: _set_attr(t, lb.sub("operating_conditions")[0], "temperature", "100.00000000"))
    assert oc.attr("temperature") != "100.00000000"
    v = _judge_copy(path)
    assert not v.ok and any("temperature" in p for p in v.problems), v.problems


def test_truth_line_missing_from_ngspice_output_fails():
    """A deck copy that leaves out the line of one state of xor2_1: the table cannot be read."""
    cell = P + "xor2_1"
    deck, tags = E.truth_deck("plain", 150.0, [cell])
    tag = [t for t, r in tags.items() if r[0] == cell][0]
    old = f"  echo SIMCHECK-STATE {tag} "
    assert deck.count(old) == 1
    bad = deck.replace(old, f"  if k <> 2\n  echo SIMCHECK-STATE {tag} ", 1)
    bad = bad.replace(f"$&v(od{tag})\n", f"$&v(od{tag})\n  end\n", 1)
    name = "truth_missing_line"
    where = planted_folder() / f"{name}.sp"
    text = planted.first_line(where, "the echo of state 2 of xor2_1 left out") + "\n" + bad
    with pytest.raises(CheckError, match=r"no line for state\(s\) A=1,B=0"):
        E.run_truth("plain", 150.0, [cell], planted_folder(), name=name, deck=(text, tags))
    assert planted.is_planted(where)


# --------------------------------------------------------------------------------------------
# The report


def test_entry_types_report_written():
    lines = ["Entry types: function, three_state and timing groups against a DC truth table of "
             "each cell's netlist (checks/test_entry_types.py, checks/judge_entry.py, "
             "checks/decks/truth_dc.sp).",
             f"Libraries judged under {ROOT.relative_to(REPO) if str(ROOT).startswith(str(REPO)) else ROOT}"
             + (f" ({ROOT_ENV} set)" if os.environ.get(ROOT_ENV) else "")
             + f"; cell list {', '.join(c[len(P):] for c in listed_cells())}.",
             f"Output 1: both copies above {E.HIGH * E.VDD:.3g} V; 0: both below {E.LOW * E.VDD:.3g} V; "
             f"Z: pulled-up copy above, pulled-down copy below; pull resistors {E.R_PULL / 1e6:g} MOhm.",
             f"Run folder: {folder().relative_to(REPO)} (one ngspice session per netlist kind and "
             "temperature).", ""]
    for (_, _, _, percell), lid in zip(LIBS, LIB_IDS):
        if lid in RESULTS:
            lines += E.report_lines(RESULTS[lid], compact=bool(percell)) + [""]
        else:
            lines += [f"{lid}: not judged in this session", ""]
    if KIT_RESULT:
        lines.append("The kit's sky130_fd_sc_hd__tt_100C_1v80.lib entries (plain netlist, 100 C):")
        fake = E.LibVerdict(kit_liberty(), "tt_100C_1v80", "plain", 100.0, KIT_RESULT)
        lines += E.report_lines(fake)[1:]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    assert RESULTS, "no library was judged in this session"
