"""G5 (the specification, section 5.5, row G5): Yosys maps a small combinational design
(yosys/g5_adder4.v, a 4-bit adder) onto every written library, and the mapped netlist is proven
equal to the design.

ABC cannot map onto a library of one cell class or without an inverter, so the route is
`abc -g NAND` to generic NAND/NOT gates, then the techmap yosys/g5_nand3_map.v onto
sky130_fd_sc_hd__nand3_1 with tied inputs, after `read_liberty -lib` of the written library.
The proof: the cell read with the function the written library states (`read_liberty` without
-lib), `miter -equiv` of design against mapped netlist, `sat -verify -prove-asserts`
(yosys/g5_map_prove.tcl). TMPDIR is a folder of the run; TERM is set.

Planted cases run on copies of a base library: the real sample that `make all` writes,
work/lib/hd_hot150_plain.lib and the made-up test library tests/cases/madeup_nand3_1.lib.
"""
from __future__ import annotations

import re

import pytest

import judge_sta as J
import planted
from conftest import LIB, MADEUP_LIB, all_libraries, lib_id, require_file

FUNCTION = re.compile(r'(^\s*function\s*:\s*)"[^"]*"(\s*;)', re.M)


# ------------------------------------------------------------------ the real libraries
@pytest.mark.parametrize("lib", all_libraries(), ids=lib_id)
def test_g5_maps_and_proves(lib, yosys_tool, run_dir):
    require_file(lib)
    problems, n = J.g5(lib, run_dir)
    assert problems == [], "\n".join(problems)
    assert n and n >= 1
    print(f"G5 {lib_id(lib)}: the 4-bit adder became {n} {J.G5_CELL} and the SAT miter "
          f"proved it equal to the design, in {run_dir}")


# ------------------------------------------------------------------ planted library faults
@pytest.fixture(params=["real", "madeup"])
def base_path(request):
    """The base library's path; each test requires it itself, so a missing one FAILS it."""
    return LIB / "hd_hot150_plain.lib" if request.param == "real" else MADEUP_LIB


def with_function(text, func):
    """The library text with the output function of the nand3_1 cell replaced."""
    cell = text.index(f'cell ("{J.G5_CELL}")')
    m = FUNCTION.search(text, cell)
    assert m, "no function in the base library's nand3_1"
    return text[:m.start()] + m.group(1) + f'"{func}"' + m.group(2) + text[m.end():]


def proof_failed(problems):
    return any("SAT proof finished - model found: FAIL!" in p for p in problems)


@pytest.mark.parametrize("func", ["!(A&B)", "!(B&C)", "!(A&C)", "(A&B&C)", "!(A|B|C)"])
def test_g5_garbled_function_fails(base_path, func, yosys_tool, run_dir):
    base = require_file(base_path)
    copy = planted.write(run_dir / "garbled_function.lib", with_function(base.read_text(), func),
                         f"the function of {J.G5_CELL} made {func}")
    problems, _ = J.g5(copy, run_dir)
    assert problems
    assert proof_failed(problems), problems   # caught by the proof, not by an error


def test_g5_function_removed_fails(base_path, yosys_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    cell = text.index(f'cell ("{J.G5_CELL}")')
    m = FUNCTION.search(text, cell)
    assert m
    copy = planted.write(run_dir / "no_function.lib", text[:m.start()] + text[m.end():].lstrip(" ;\n"),
                         f"the function of {J.G5_CELL} removed")
    problems, _ = J.g5(copy, run_dir)
    assert problems


def test_g5_removed_library_fails(yosys_tool, run_dir):
    problems, _ = J.g5(run_dir / "hd_hot150_plain.lib", run_dir)
    assert problems and "no such library" in problems[0]


def test_g5_garbled_library_fails(base_path, yosys_tool, run_dir):
    base = require_file(base_path)
    text = base.read_text()
    copy = planted.write(run_dir / "truncated.lib", text[: len(text) // 2], "the library cut at half its length")
    problems, _ = J.g5(copy, run_dir)
    assert problems
    # the same garbled file given to Yosys directly fails there too
    p, result = J.g5_run(copy, run_dir)
    assert p == [] and J.g5_judge(copy, result)


def test_g5_library_without_the_cell_fails(base_path, yosys_tool, run_dir):
    base = require_file(base_path)
    copy = planted.write(run_dir / "renamed_cell.lib",
                         base.read_text().replace(f'cell ("{J.G5_CELL}")', 'cell ("madeup_other")'),
                         f"cell {J.G5_CELL} renamed madeup_other")
    problems, _ = J.g5(copy, run_dir)
    assert problems
    p, result = J.g5_run(copy, run_dir)     # and Yosys itself finds no such cell
    assert p == [] and J.g5_judge(copy, result)


# ------------------------------------------------------------------ planted techmap and script faults
def test_g5_control_copies_pass(base_path, yosys_tool, run_dir):
    """The control for the planted copies: the library, the techmap and the script, each
    copied unchanged but for a first comment line of the planted copies' syntax, pass G5."""
    base = require_file(base_path)
    what = "control copy, unchanged but for this line"
    lib = planted.write_control(run_dir / "control.lib", base.read_text(), what)
    tm = planted.write_control(run_dir / "control_map.v", (J.YOSYS / "g5_nand3_map.v").read_text(), what)
    sc = planted.write_control(run_dir / "control.tcl", (J.YOSYS / "g5_map_prove.tcl").read_text(), what)
    problems, n = J.g5(lib, run_dir, techmap=tm, script=sc)
    assert problems == [] and n, problems

def test_g5_wrong_techmap_fails(base_path, yosys_tool, run_dir):
    """A techmap that maps the generic NAND to an AND (nand3_1 followed by nand3_1 as an
    inverter) fails the proof."""
    base = require_file(base_path)
    good = (J.YOSYS / "g5_nand3_map.v").read_text()
    old = "  sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(1'b1), .B(A), .C(B), .Y(Y));\n"
    assert old in good
    wrong = good.replace(old, "  wire n;\n"
                         "  sky130_fd_sc_hd__nand3_1 g1 (.A(1'b1), .B(A), .C(B), .Y(n));\n"
                         "  sky130_fd_sc_hd__nand3_1 g2 (.A(n), .B(1'b1), .C(1'b1), .Y(Y));\n")
    tm = planted.write(run_dir / "wrong_map.v", wrong, "the generic NAND mapped to an AND (two nand3_1)")
    problems, _ = J.g5(base, run_dir, techmap=tm)
    assert proof_failed(problems), problems


def script_copy(run_dir, old, new, what):
    text = (J.YOSYS / "g5_map_prove.tcl").read_text()
    assert old in text
    return planted.write(run_dir / "g5_changed.tcl", text.replace(old, new), what)


SAT_LINE = "yosys sat -verify -prove-asserts -show-ports g5_miter\n"


def test_g5_failed_proof_without_verify_still_fails(base_path, yosys_tool, run_dir):
    """With -verify dropped, Yosys ends with status 0 after a failed proof: the judge reads the
    proof's own line, so the wrong techmap still fails."""
    base = require_file(base_path)
    good = (J.YOSYS / "g5_nand3_map.v").read_text()
    tm = planted.write(run_dir / "wrong_map.v",
                       good.replace(".A(A), .B(1'b1), .C(1'b1)", ".A(1'b1), .B(1'b1), .C(1'b1)"),
                       "the generic NOT mapped to a nand3_1 with every input tied high")
    sc = script_copy(run_dir, SAT_LINE, "yosys sat -prove-asserts -show-ports g5_miter\n",
                     "the proof run without -verify")
    p, result = J.g5_run(base, run_dir, techmap=tm, script=sc)
    assert p == [] and result["rc"] == 0
    problems = J.g5_judge(base, result)
    assert proof_failed(problems), problems


@pytest.mark.parametrize("how", ["no_proof_asked", "proof_removed"])
def test_g5_undecided_proof_fails(base_path, how, yosys_tool, run_dir):
    base = require_file(base_path)
    new = "yosys sat -show-ports g5_miter\n" if how == "no_proof_asked" else ""
    sc = script_copy(run_dir, SAT_LINE, new, "the sat line without -verify and -prove-asserts" if new else "the sat line removed")
    p, result = J.g5_run(base, run_dir, script=sc)
    assert p == []
    problems = J.g5_judge(base, result)
    assert any("no decided proof" in x for x in problems), problems


@pytest.fixture(scope="module")
def good_result():
    run = J.run_folder("g5_good_madeup")
    p, result = J.g5_run(require_file(MADEUP_LIB, "made-up test library"), run)
    assert p == []
    assert J.g5_judge(MADEUP_LIB, result) == []
    return result


@pytest.mark.parametrize("how", ["timeout", "no_end_marker", "two_success", "warning",
                                 "status", "no_stat", "other_cell", "no_inverter"])
def test_g5_judge_planted_logs(good_result, how):
    """Planted changes of a passing run's log and statistics: each must fail."""
    r = {k: (dict(v) if isinstance(v, dict) else v) for k, v in good_result.items()}
    log = r["log"]
    top = "\\" + r["top"]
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
        m = {"modules": {top: {"num_cells_by_type": {J.G5_CELL: 60, "$_NAND_": 1}}}}
        r["mapped"] = m
    else:
        r["generic"] = {"modules": {top: {"num_cells_by_type": {"$_NAND_": 40}}}}
    assert r != good_result or how == "status"
    assert J.g5_judge(MADEUP_LIB, r), how
