"""G5 (the specification, section 5.5, row G5): Yosys maps a small design onto every written
library, and the mapped netlist is proven equal to the design; a library holding more than one
cell kind is mapped onto more than one.

ABC's own Liberty mapping cannot map onto savt's libraries (no plain inverter, no NAND2), so the
route (checks/judge_g5.py, g5_plan) reads the cells a library holds and chooses per generic gate
type the cell that implements it: NAND onto nand3_1 (A tied high), else a21oi_2, o22ai_1 or
mux2i_1 with tied inputs; the inverter onto nand3_1 (B, C tied high), else a21oi_2, o22ai_1,
mux2i_1, xor2_1 or einvp_2 (TE tied high); AOI3 onto a21oi_2, OAI4 onto o22ai_1, XOR onto xor2_1,
NMUX onto mux2i_1, the buffer onto clkbuf_8, the three-state buffer onto einvp_2 (after an
inverter). `abc -g` gets the gate types the library implements; the techmaps are
yosys/g5_map/<gate>_<cell>.v. A cell kind the library lacks is not used: the route maps through
the others, and fails, saying why, when the cells make no design. The designs:
yosys/g5_alu.v (a 4-bit ALU slice, for a library with a NAND and an inverter), else
yosys/g5_parity.v (an XOR and an inverter), else yosys/g5_wires.v (a buffer); and
yosys/g5_tristate.v where the library holds einvp_2. insbuf places a buffer on each input passed
on to an output when the library holds clkbuf_8.

The proof (yosys/g5_map_prove.tcl): the cells read with the function and three_state the written
library states (`read_liberty` without -lib), `miter -equiv`, `sat -verify -prove-asserts
-enable_undef -set-def-inputs`. What is proven of the three-state outputs: each of g5_tristate's
single-driver outputs is undefined (high impedance) exactly where the design's is and equal to it
where driven (read_liberty's $tribuf modelled by yosys/g5_tribuf_model.v, since Yosys's SAT has
no model of $tribuf). Not proven: buses with several drivers (no SAT model of their resolution).

Every cell a library holds must be used by a mapping, each of its input pins driven by a design
signal in some mapping (so every part of its written function is proven); a library of several
kinds mapped onto one fails. A merged library must hold every cell the cell list names (an
extracted cell left out must be named on MISSES.md with its measured error).

Planted cases run on copies of a base library: the real sample that `make all` writes,
work/lib/hd_hot150_plain.lib, and the made-up test library tests/cases/madeup_nand3_1.lib (one
cell kind, nand3_1: the more-than-one-kind requirement does not apply to it).
Writes work/reports/g5-yosys.txt (`make reports` copies it into reports/).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import judge_g5 as J
from shared.liberty import parse_liberty_for_tools
from shared.libraries import savt_runs
from shared.tools import REPORTS, numbered_run_folder
import planted
from conftest import (CORNERS, KINDS, LIB, MADEUP_LIB, REPO, all_libraries, lib_id,
                      listed_cells, require_file)

P = J.G5_PREFIX
REPORT = REPORTS / "g5-yosys.txt"
SAT_LINE = "yosys sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports g5_miter\n"


def short(cell):
    return cell[len(P):] if cell.startswith(P) else cell


LISTED = [short(c) for c in listed_cells()]


def g5_libraries():
    """Every library G5 judges: the written ones (conftest) and the per-cell library of every
    listed cell in every corner and kind, written or not (a missing one fails)."""
    out = list(all_libraries())
    for c in CORNERS:
        for k in KINDS:
            for cell in LISTED:
                p = LIB / c / k / f"{P}{cell}.lib"
                if p not in out:
                    out.append(p)
    return out


def kind_corner(lib: Path):
    rel = lib.relative_to(LIB)
    if len(rel.parts) == 1:
        _, corner, kind = rel.stem.split("_")
        return corner, kind, True
    return rel.parts[0], rel.parts[1], False


def extracted_miss(cell, corner, misses=None):
    """The MISSES.md table row naming the extracted cell at the corner whose measured-value
    column holds an error in %, or None."""
    p = Path(misses or REPO / "MISSES.md")
    for line in p.read_text().splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        low = line.lower()
        if line.startswith("|") and len(cols) == 4 and cell in low and "extracted" in low \
                and corner in low and re.search(r"\d\s*%", cols[1]):
            return line
    return None


def missing_listed(lib: Path, held) -> list[str]:
    """The listed cells a merged library lacks that no MISSES.md row excuses."""
    corner, kind, merged = kind_corner(lib)
    if not merged:
        return []
    return [c for c in LISTED if c not in held
            and not (kind == "extracted" and extracted_miss(c, corner))]


_RESULTS = {}


def g5_result(lib: Path):
    """G5 on one real library, run once per session (the test and the report share it)."""
    if lib not in _RESULTS:
        run = numbered_run_folder("g5_" + re.sub(r"[^\w-]", "_", lib_id(lib)))
        problems, summary = J.g5(lib, run)
        _RESULTS[lib] = (problems, summary, run)
    return _RESULTS[lib]


def used_text(summary):
    return ", ".join(f"{c} {n}" for c, n in sorted(summary["used"].items())) or "none"


# ------------------------------------------------------------------ the real libraries
@pytest.mark.parametrize("lib", g5_libraries(), ids=lib_id)
def test_g5_maps_and_proves(lib, yosys_tool):
    corner, kind, merged = kind_corner(lib)
    if not lib.is_file() and not merged and kind == "extracted":
        row = extracted_miss(lib.stem[len(P):], corner)
        if row:
            print(f"G5 {lib_id(lib)}: not written, named on MISSES.md: {row}")
            return
    require_file(lib)
    problems, summary, run = g5_result(lib)
    assert problems == [], "\n".join(problems)
    held, used = summary["held"], summary["used"]
    assert set(used) == set(held), (held, used)
    if len(held) > 1:
        assert len(used) > 1, used
    lack = missing_listed(lib, held)
    assert not lack, f"{lib}: the listed cells {lack} are not in the library"
    print(f"G5 {lib_id(lib)}: {len(used)} cell kind(s) used ({used_text(summary)}), "
          f"designs {[d['top'] for d in summary['designs']]}, proven equal, in {run}")


def test_g5_report_written(yosys_tool):
    lines = ["G5 (the specification, section 5.5): Yosys maps a small design onto each written",
             "library and a SAT miter proves the mapped netlist equal to the design, with the",
             "cells' functions as the library states them. Written by checks/test_g5_yosys.py;",
             "the route is in that file's documentation. Three-state outputs (g5_tristate):",
             "each single-driver output is proven undefined (high impedance) exactly where the",
             "design's is and equal to it where driven; buses with several drivers are not",
             "proven (Yosys's SAT has no model of their resolution).", ""]
    lacking = []
    for lib in g5_libraries():
        rel = lib.relative_to(REPO)
        if not lib.is_file():
            corner, kind, merged = kind_corner(lib)
            row = None if merged or kind != "extracted" else extracted_miss(lib.stem[len(P):], corner)
            lines.append(f"{rel}: not written" + (f" (MISSES.md: {row})" if row else ""))
            if not row:
                lacking.append(str(rel))
            continue
        problems, summary, run = g5_result(lib)
        verdict = "proven equal" if not problems else f"FAILED ({len(problems)} problems)"
        runs = savt_runs(lib)
        lines.append(f"{rel} ({runs if runs == 'run not stated' else 'savt run ' + runs}): "
                     f"{verdict}; cells held {len(summary['held'])}, kinds used "
                     f"{len(summary['used'])}: {used_text(summary)}")
        if summary["impl"]:
            lines.append("  gate types onto: " + ", ".join(
                f"{g.strip('$_')} {c}" for g, c in summary["impl"].items()))
        for d in summary["designs"]:
            cells = ", ".join(f"{short(c)} {n}" for c, n in sorted(d["mapped"].items()))
            lines.append(f"  {d['top']}: abc -g {d['gates'] or '(no ABC run)'}; mapped {cells}; "
                         f"yosys run {d['run'].relative_to(REPO)}")
        for x in problems[:5]:
            lines.append(f"  problem: {x}")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    assert not lacking, f"libraries not written: {lacking}"


# ------------------------------------------------------------------ base libraries
@pytest.fixture(params=["real", "madeup"])
def base_path(request):
    """The base library's path; each test requires it itself, so a missing one FAILS it."""
    return LIB / "hd_hot150_plain.lib" if request.param == "real" else MADEUP_LIB


def base_of(which, cell=None):
    """The base library, required; with cell, it must hold that cell (a listed one)."""
    base = require_file(LIB / "hd_hot150_plain.lib" if which == "real" else MADEUP_LIB)
    if cell and f'cell ("{P}{cell}")' not in base.read_text():
        pytest.fail(f"{base}: base library holds no {P}{cell}", pytrace=False)
    return base


def base_cells(which):
    """The cells a base library is to hold: the listed ones (real) or nand3_1 (made-up)."""
    return LISTED if which == "real" else ["nand3_1"]


def cell_span(text, cell):
    """(start, end) of the cell's group in a library text (its `cell (...)` line to its
    closing brace)."""
    start = text.index(f'cell ("{P}{cell}")')
    depth, i = 0, text.index("{", start)
    while True:
        ch = text[i]
        depth += ch == "{"
        depth -= ch == "}"
        i += 1
        if depth == 0:
            return start, i


def with_attr(text, cell, value, attr="function"):
    """The library text with the first `attr` of the cell replaced by value."""
    start, end = cell_span(text, cell)
    m = re.compile(r'(^\s*' + attr + r'\s*:\s*)"[^"]*"(\s*;)', re.M).search(text, start, end)
    assert m, f"no {attr} in the base library's {cell}"
    return text[:m.start()] + m.group(1) + f'"{value}"' + m.group(2) + text[m.end():]


def without_cell(text, cell):
    start, end = cell_span(text, cell)
    return text[:start] + text[end:]


def proof_failed(problems):
    return any("SAT proof finished - model found: FAIL!" in p for p in problems)


# ------------------------------------------------------------------ planted library faults
# Per cell, functions that differ from the kit's for some input where the mapping drives the
# pins (einvp_2's only while enabled).
WRONG = {
    "nand3_1": ["!(A&B)", "!(B&C)", "!(A&C)", "(A&B&C)", "!(A|B|C)"],
    "a21oi_2": ["(!A1&!B1)", "(!A2&!B1)", "(!A1&!A2) | (!B1)", "(!A1&!B1) | (!A2)"],
    "o22ai_1": ["(!B1&!B2) | (!A1)", "(!B1) | (!A1&!A2)", "(!B1&!B2) | (!A2)", "(B1&B2) | (A1&A2)"],
    "xor2_1": ["(A&B) | (!A&!B)", "(A) | (B)", "(A&!B)", "(!A&B)"],
    "mux2i_1": ["(!A0&S) | (!A1&!S)", "(!A0&!S) | (!A1)", "(!A0) | (!A1&S)"],
    "einvp_2": ["(A)", "(!TE)"],
    "clkbuf_8": ["(!A)", "0"],
}
WRONG_THREE_STATE = ["(TE)", "(A)", "0"]
WRONG_CASES = ([("real", c, "function", f) for c in LISTED for f in WRONG[c]]
               + [("real", "einvp_2", "three_state", f) for f in WRONG_THREE_STATE
                  if "einvp_2" in LISTED]
               + [("madeup", "nand3_1", "function", f) for f in WRONG["nand3_1"]])


@pytest.mark.parametrize("which,cell,attr,value", WRONG_CASES,
                         ids=lambda v: re.sub(r"[^\w]", "", str(v)) or "_")
def test_g5_wrong_function_of_one_cell_fails(which, cell, attr, value, yosys_tool, run_dir):
    """One cell's function (or three_state) wrong, the rest right: the proof fails, and only in
    designs whose mapping uses that cell (a design that uses it with tied pins only, as the
    three-state design's inverters on nand3_1, may pass when the wrong part is tied off)."""
    base = base_of(which, cell)
    copy = planted.write(run_dir / "wrong.lib", with_attr(base.read_text(), cell, value, attr),
                         f"the {attr} of {cell} made {value}")
    problems, summary = J.g5(copy, run_dir)
    assert proof_failed(problems), problems
    using = {d["top"] for d in summary["designs"] if P + cell in d["mapped"]}
    failed = {d["top"] for d in summary["designs"]
              if any(f"({d['top']}): yosys: SAT proof finished - model found: FAIL!" in p
                     for p in problems)}
    assert failed and failed <= using, (using, failed)


@pytest.mark.parametrize("which,cell", [("real", c) for c in LISTED] + [("madeup", "nand3_1")])
def test_g5_function_removed_fails(which, cell, yosys_tool, run_dir):
    base = base_of(which, cell)
    text = base.read_text()
    start, end = cell_span(text, cell)
    m = re.compile(r'^\s*function\s*:\s*"[^"]*"\s*;\n', re.M).search(text, start, end)
    assert m
    copy = planted.write(run_dir / "no_function.lib", text[:m.start()] + text[m.end():],
                         f"the function of {cell} removed")
    problems, _ = J.g5(copy, run_dir)
    assert any(f"{P}{cell}: output" in p and "states no function" in p for p in problems), problems


def test_g5_removed_library_fails(yosys_tool, run_dir):
    problems, _ = J.g5(run_dir / "hd_hot150_plain.lib", run_dir)
    assert problems and "no such library" in problems[0]


def test_g5_garbled_library_fails(base_path, yosys_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    copy = planted.write(run_dir / "truncated.lib", text[: len(text) // 2],
                         "the library cut at half its length")
    problems, _ = J.g5(copy, run_dir)
    assert problems
    # the same garbled file given to Yosys directly fails there too
    held, _ = J.g5_cells(parse_liberty_for_tools(base), base)
    impl, designs, _ = J.g5_plan(held)
    p, result = J.g5_run(copy, run_dir, designs[0])
    assert p == [] and J.g5_judge(copy, result, designs[0], impl)


@pytest.mark.parametrize("which,cell", [("real", c) for c in LISTED] + [("madeup", "nand3_1")])
def test_g5_library_missing_a_cell_kind(which, cell, yosys_tool, run_dir):
    """A library without one of the route's cell kinds maps through the kinds it holds, and
    fails, saying why, where they make no design (the made-up library's only cell removed). The
    merged-library check names the listed cell missing."""
    base = base_of(which, cell)
    copy = planted.write(run_dir / "missing_cell.lib", without_cell(base.read_text(), cell),
                         f"cell {cell} removed")
    problems, summary = J.g5(copy, run_dir)
    rest = [c for c in base_cells(which) if c != cell]
    if not rest:
        assert any("no design G5 can map onto the cells none" in p for p in problems), problems
        return
    assert problems == [], problems
    assert set(summary["used"]) == set(rest)
    assert cell not in summary["impl"].values()
    if len(rest) > 1:
        assert len(summary["used"]) > 1
    assert missing_listed(LIB / "hd_hot150_plain.lib", set(rest)) == [cell]


def test_g5_library_with_an_unknown_cell_fails(base_path, yosys_tool, run_dir):
    """A cell G5 has no mapping for (nand3_1 renamed): G5 judges every cell a library holds."""
    base = require_file(base_path)
    copy = planted.write(run_dir / "renamed_cell.lib",
                         base.read_text().replace(f'cell ("{P}nand3_1")', 'cell ("madeup_other")'),
                         "cell nand3_1 renamed madeup_other")
    problems, _ = J.g5(copy, run_dir)
    assert any("madeup_other: G5 has no mapping for it" in p for p in problems), problems
    # and Yosys itself, given the plan for the base library, finds no such cell
    held, _ = J.g5_cells(parse_liberty_for_tools(base), base)
    impl, designs, _ = J.g5_plan(held)
    p, result = J.g5_run(copy, run_dir, designs[0])
    assert p == [] and J.g5_judge(copy, result, designs[0], impl)


def test_g5_library_with_wrong_pins_fails(base_path, yosys_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    start, end = cell_span(text, "nand3_1")
    cell = text[start:end].replace('pin ("C")', 'pin ("D")')
    copy = planted.write(run_dir / "wrong_pin.lib", text[:start] + cell + text[end:],
                         "pin C of nand3_1 renamed D")
    problems, _ = J.g5(copy, run_dir)
    assert any(f"{P}nand3_1: inputs ['A', 'B', 'D']" in p for p in problems), problems


def test_g5_madeup_library_one_kind(yosys_tool, run_dir):
    """The made-up library holds one kind, nand3_1: the ALU maps onto it alone, with both the
    NAND (B, C) and the inverter (A) uses, and passes; the more-than-one-kind requirement does
    not apply to it."""
    problems, summary = J.g5(require_file(MADEUP_LIB, "made-up test library"), run_dir)
    assert problems == [], problems
    assert list(summary["used"]) == ["nand3_1"] and summary["used"]["nand3_1"] > 1
    assert [d["top"] for d in summary["designs"]] == ["g5_alu"]


# ------------------------------------------------------------------ the more-than-one-kind limit
def two_kinds(run_dir):
    """A copy of the real base holding nand3_1 and clkbuf_8 only (both listed cells)."""
    base = base_of("real", "nand3_1")
    base_of("real", "clkbuf_8")
    text = base.read_text()
    for c in J.G5_CELLS:
        if c not in ("nand3_1", "clkbuf_8") and f'cell ("{P}{c}")' in text:
            text = without_cell(text, c)
    return text


def test_g5_two_kinds_pass(yosys_tool, run_dir):
    """Just inside the limit: a library of two kinds mapped onto both passes."""
    lib = planted.write_control(run_dir / "two_kinds.lib", two_kinds(run_dir),
                                "control copy: the real base with nand3_1 and clkbuf_8 only")
    problems, summary = J.g5(lib, run_dir)
    assert problems == [], problems
    assert set(summary["used"]) == {"nand3_1", "clkbuf_8"}


def test_g5_two_kinds_mapped_onto_one_fails(yosys_tool, run_dir):
    """Just outside: the same library, the buffer mapped onto two nand3_1 inverters (a right
    function, so the proof passes), uses one kind and fails."""
    lib = planted.write_control(run_dir / "two_kinds.lib", two_kinds(run_dir),
                                "control copy: the real base with nand3_1 and clkbuf_8 only")
    tm = planted.write(run_dir / "buf_map.v",
                       "module \\$_BUF_ (input A, output Y);\n  wire n;\n"
                       f"  {P}nand3_1 g1 (.A(A), .B(1'b1), .C(1'b1), .Y(n));\n"
                       f"  {P}nand3_1 g2 (.A(n), .B(1'b1), .C(1'b1), .Y(Y));\nendmodule\n",
                       "the buffer mapped onto two nand3_1 inverters")
    problems, summary = J.g5(lib, run_dir, maps={"$_BUF_": tm})
    assert not proof_failed(problems), problems
    assert list(summary["used"]) == ["nand3_1"]
    assert any(f"cell {P}clkbuf_8 is held but no mapping uses it" in p for p in problems)
    assert any("holds 2 cell kinds, the mappings use ['nand3_1']: not more than one" in p
               for p in problems), problems


# ------------------------------------------------------------------ planted techmap and script faults
def plan_for(base):
    held, p = J.g5_cells(parse_liberty_for_tools(base), base)
    assert p == []
    impl, designs, p = J.g5_plan(held)
    assert p == []
    return impl, designs


def test_g5_control_copies_pass(base_path, yosys_tool, run_dir):
    """The control for the planted copies: the library, every techmap and the script, each
    copied unchanged but for a first comment line of the planted copies' syntax, pass G5."""
    base = require_file(base_path)
    what = "control copy, unchanged but for this line"
    lib = planted.write_control(run_dir / "control.lib", base.read_text(), what)
    impl, designs = plan_for(base)
    maps = {}
    for d in designs:
        files = dict(d["techmaps"])
        if d["tri"]:
            files["$_TBUF_"] = d["tbuf"]
        for g, f in files.items():
            maps[g] = planted.write_control(run_dir / f"control_{Path(f).name}", Path(f).read_text(), what)
    sc = planted.write_control(run_dir / "control.tcl", J.G5_SCRIPT.read_text(), what)
    problems, summary = J.g5(lib, run_dir, script=sc, maps=maps)
    assert problems == [] and summary["used"], problems


# (techmap file, text in it, planted text, what): each a wrong mapping the proof must catch
WRONG_MAPS = [
    ("nand_nand3_1.v", "  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(1'b1), .B(A), .C(B), .Y(Y));\n",
     "  wire n;\n  sky130_fd_sc_hd__nand3_1 g1 (.A(1'b1), .B(A), .C(B), .Y(n));\n"
     "  sky130_fd_sc_hd__nand3_1 g2 (.A(n), .B(1'b1), .C(1'b1), .Y(Y));\n",
     "the generic NAND mapped to an AND (two nand3_1)"),
    ("not_nand3_1.v", ".A(A), .B(1'b1), .C(1'b1)", ".A(1'b1), .B(1'b1), .C(1'b1)",
     "the generic NOT mapped to a nand3_1 with every input tied high"),
    ("aoi3_a21oi_2.v", ".A2(B), .B1(C)", ".A2(C), .B1(B)", "AOI3 pins B and C swapped"),
    ("oai4_o22ai_1.v", ".A2(B), .B1(C)", ".A2(C), .B1(B)", "OAI4 pins B and C swapped"),
    ("xor_xor2_1.v", ".B(B)", ".B(A)", "XOR pin B driven by A"),
    ("nmux_mux2i_1.v", ".A0(A), .A1(B)", ".A0(B), .A1(A)", "NMUX data pins swapped"),
    ("buf_clkbuf_8.v", ".A(A)", ".A(1'b0)", "the buffer's input tied low"),
    ("tbuf_einvp_2.v", ".A(n)", ".A(A)", "the three-state buffer without its inverter"),
]
WRONG_MAP_CASES = ([("real", m) for m in WRONG_MAPS if m[0][:-2].split("_", 1)[1] in LISTED]
                   + [("madeup", m) for m in WRONG_MAPS if m[0].endswith("nand3_1.v")])


@pytest.mark.parametrize("which,case", WRONG_MAP_CASES, ids=lambda v: v[0] if isinstance(v, tuple) else v)
def test_g5_wrong_techmap_fails(which, case, yosys_tool, run_dir):
    name, old, new, what = case
    base = base_of(which, name[:-2].split("_", 1)[1])
    good = (J.YOSYS / "g5_map" / name).read_text()
    assert old in good
    tm = planted.write(run_dir / name, good.replace(old, new), what)
    gate = next(g for g in J.G5_IMPL if J.g5_techmap(g, name[:-2].split("_", 1)[1]).name == name)
    problems, _ = J.g5(base, run_dir, maps={gate: tm})
    assert proof_failed(problems), problems


def script_copy(run_dir, old, new, what):
    text = J.G5_SCRIPT.read_text()
    assert old in text
    return planted.write(run_dir / "g5_changed.tcl", text.replace(old, new), what)


def test_g5_failed_proof_without_verify_still_fails(base_path, yosys_tool, run_dir):
    """With -verify dropped, Yosys ends with status 0 after a failed proof: the judge reads the
    proof's own line, so the wrong techmap still fails."""
    base = require_file(base_path)
    impl, designs = plan_for(base)
    d = designs[0]
    good = (J.YOSYS / "g5_map" / "not_nand3_1.v").read_text()
    d["techmaps"]["$_NOT_"] = planted.write(
        run_dir / "wrong_map.v", good.replace(".A(A), .B(1'b1), .C(1'b1)", ".A(1'b1), .B(1'b1), .C(1'b1)"),
        "the generic NOT mapped to a nand3_1 with every input tied high")
    sc = script_copy(run_dir, SAT_LINE, SAT_LINE.replace("-verify ", ""),
                     "the proof run without -verify")
    p, result = J.g5_run(base, run_dir, d, script=sc)
    assert p == [] and result["rc"] == 0
    problems = J.g5_judge(base, result, d, impl)
    assert proof_failed(problems), problems


@pytest.mark.parametrize("how", ["no_proof_asked", "proof_removed"])
def test_g5_undecided_proof_fails(base_path, how, yosys_tool, run_dir):
    base = require_file(base_path)
    impl, designs = plan_for(base)
    new = "yosys sat -enable_undef -set-def-inputs -show-ports g5_miter\n" if how == "no_proof_asked" else ""
    sc = script_copy(run_dir, SAT_LINE, new, "the sat line without -verify and -prove-asserts"
                     if new else "the sat line removed")
    for d in designs:
        p, result = J.g5_run(base, run_dir, d, script=sc)
        assert p == []
        problems = J.g5_judge(base, result, d, impl)
        assert any("no decided proof" in x for x in problems), problems


@pytest.fixture(scope="module")
def good_result():
    run = numbered_run_folder("g5_good_madeup")
    base = require_file(MADEUP_LIB, "made-up test library")
    impl, designs = plan_for(base)
    d = designs[0]
    p, result = J.g5_run(base, run, d)
    assert p == []
    assert J.g5_judge(MADEUP_LIB, result, d, impl) == []
    return result, d, impl


@pytest.mark.parametrize("how", ["timeout", "no_end_marker", "two_success", "warning",
                                 "status", "no_stat", "other_cell", "one_fewer", "other_gate"])
def test_g5_judge_planted_logs(good_result, how):
    """Planted changes of a passing run's log and statistics: each must fail."""
    good, d, impl = good_result
    r = {k: (dict(v) if isinstance(v, dict) else v) for k, v in good.items()}
    log = r["log"]
    top = "\\" + r["top"]
    mapped = J.cells_by_type(good["mapped"], r["top"])
    if how == "timeout":
        r["log"] = log.replace(J.G5_SUCCESS, "Interrupted SAT solver: TIMEOUT!")
    elif how == "no_end_marker":
        r["log"] = log.replace("G5 proof_done", "")
    elif how == "two_success":
        r["log"] = log.replace(J.G5_SUCCESS, J.G5_SUCCESS + "\n" + J.G5_SUCCESS)
    elif how == "warning":
        r["log"] = log.replace("G5 mapped", "Warning: Replacing memory \\x with list of "
                               "registers.\nG5 mapped")
    elif how == "status":
        r["rc"] = 1
    elif how == "no_stat":
        r["mapped"] = None
    elif how == "other_cell":
        r["mapped"] = {"modules": {top: {"num_cells_by_type": dict(mapped, **{"$_NAND_": 1})}}}
    elif how == "one_fewer":
        r["mapped"] = {"modules": {top: {"num_cells_by_type":
                                         {c: n - 1 for c, n in mapped.items()}}}}
    else:
        gen = J.cells_by_type(good["generic"], r["top"])
        r["generic"] = {"modules": {top: {"num_cells_by_type": dict(gen, **{"$_AOI3_": 1})}}}
    assert r != good or how == "status"
    assert J.g5_judge(MADEUP_LIB, r, d, impl), how


def test_g5_coverage_planted():
    """The coverage judge on made-up statistics: a held cell unused, a pin of nand3_1 never
    driven (no inverter, so A is always tied), several kinds mapped onto one."""
    held = ["nand3_1", "xor2_1"]
    impl, designs, p = J.g5_plan(held)
    assert p == [] and impl["$_XOR_"][0] == "xor2_1"
    d = designs[0]

    def res(generic, mapped):
        return {"top": d["top"],
                "generic": {"modules": {"\\" + d["top"]: {"num_cells_by_type": generic}}},
                "mapped": {"modules": {"\\" + d["top"]: {"num_cells_by_type": mapped}}}}
    good = res({"$_NAND_": 3, "$_NOT_": 1, "$_XOR_": 2},
               {P + "nand3_1": 4, P + "xor2_1": 2})
    used, p = J.g5_coverage(held, impl, [(d, good)])
    assert p == [] and used == {"nand3_1": 4, "xor2_1": 2}
    no_not = res({"$_NAND_": 3, "$_XOR_": 2}, {P + "nand3_1": 3, P + "xor2_1": 2})
    _, p = J.g5_coverage(held, impl, [(d, no_not)])
    assert p and "no mapping drives pin(s) ['A']" in p[0], p
    one = res({"$_NAND_": 3, "$_NOT_": 1}, {P + "nand3_1": 4})
    _, p = J.g5_coverage(held, impl, [(d, one)])
    assert any("xor2_1 is held but no mapping uses it" in x for x in p)
    assert any("not more than one" in x for x in p), p


def test_g5_extracted_miss_rows(tmp_path):
    """An extracted cell left out is excused only by a MISSES.md row with its measured error;
    a row of a row not built (limits in %, no measured value) is no excuse."""
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 "| C-hd-o22ai_1-tt100 | not built | G1: 25 % plain, 10 % extracted | not built |\n")
    assert extracted_miss("o22ai_1", "tt100", m) is None
    m.write_text(m.read_text() + "| G1 o22ai_1 tt100 extracted | 13.2 % | 10 % | left out |\n")
    assert extracted_miss("o22ai_1", "tt100", m).startswith("| G1 o22ai_1")
    assert extracted_miss("o22ai_1", "hot150", m) is None
    assert extracted_miss("mux2i_1", "tt100", m) is None


def test_g5_plan_choices():
    """The route's choices: the CI sample and the seven map the ALU with their own gate types;
    a library without nand3_1 takes NAND and the inverter from a21oi_2; xor2_1 alone the parity,
    clkbuf_8 alone the wires, einvp_2 alone the three-state design; no cell, no design."""
    impl, designs, p = J.g5_plan(["nand3_1", "a21oi_2", "xor2_1", "einvp_2", "clkbuf_8"])
    assert p == [] and [d["top"] for d in designs] == ["g5_alu", "g5_tristate"]
    assert designs[0]["gates"] == "NAND,AOI3,XOR" and designs[0]["buf"]
    impl, designs, p = J.g5_plan(list(J.G5_CELLS))
    assert designs[0]["gates"] == "NAND,AOI3,OAI4,XOR,NMUX"
    impl, designs, p = J.g5_plan(["a21oi_2", "xor2_1"])
    assert impl["$_NAND_"][0] == impl["$_NOT_"][0] == "a21oi_2"
    assert [d["top"] for d in J.g5_plan(["xor2_1"])[1]] == ["g5_parity"]
    assert [d["top"] for d in J.g5_plan(["clkbuf_8"])[1]] == ["g5_wires"]
    assert [d["top"] for d in J.g5_plan(["einvp_2"])[1]] == ["g5_tristate"]
    assert J.g5_plan([])[2] and not J.g5_plan([])[1]
