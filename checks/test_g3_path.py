"""G3, timed paths (the specification, sections 5.4 and 7).

Each written library (conftest.merged_libraries(): work/lib/hd_<corner>_<kind>.lib, corners
hot150 and tt100, netlist kinds plain and extracted) is timed by OpenSTA (tcl/g3_path.tcl,
sourcing tcl/setup_sec7.tcl: clock period 10 ns, input transition 0.05 ns, output load
0.005 pF, input and output delay 0, derate 1.0, ideal wires) on its paths, each against one
ngspice transient of the whole path at transistor level (checks/decks/g3_path.sp, tt models) of
the netlist the library was made from (the kit's hd SPICE netlist, or Magic's
work/layout/<cell>.spice, ports connected by name) at the temperature of the library's
operating_conditions, checked against its corner name. The ngspice side takes its input
transition and output load from the same set-up file. Paths (judge_g3.g3_paths):
  chain  three nand3_1, A driven, B and C high (every library);
  kinds  once the library holds more than one cell kind, one path through every kind it holds,
         in the order nand3_1 A, a21oi_2 A1, o22ai_1 A1, xor2_1 A (B low: positive_unate),
         mux2i_1 A0, einvp_2 A (TE high: enabled), clkbuf_8 A, each side input tied to a
         sensitising state (judge_g3.G3_KINDS; checked against the library's own functions).
         The CI sample's libraries give a path through five kinds, `make all`'s through seven;
         a library of two to four kinds gets its path through those.
For a rise and a fall at each path's input: within 10 % each. The library must hold every cell
the run's cell list names (conftest.listed_cells(); an extracted cell left out for missing G1
must be named on MISSES.md) and no cell that G3 cannot place on its path.

Controls, like G2's: each library against the other netlist kind's paths at its own temperature
must fail G3 on both edges of each path (test_g3_wrong_netlist_kind_is_caught). The library
against its own netlist kind at the other corner's temperature is run and reported
(test_g3_wrong_temperature_control): G3 does not catch it (see that test). Writes REPORT.
150 C lies outside the models' -40 to 125 C range: the hot150 runs extrapolate the models.
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_g3 as J  # noqa: E402
from madeup import MADEUP_CELLS, write_madeup_cells_lib, write_madeup_lib  # noqa: E402
from shared.kit import CELL, HD, PINS, kit_netlist  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.liberty_tables import KINDS  # noqa: E402
from shared.libraries import (CORNERS, LIBRARIES, NETLIST_KINDS,  # noqa: E402
                              corner_condition_name, library_corner, library_path, savt_runs)
from shared.misses import listed_miss  # noqa: E402
from shared.netlists import cell_netlist, cell_ports, cell_subckt_ports, subckt_ports  # noqa: E402
from shared.ngspice import run_ngspice  # noqa: E402
from shared.tools import CheckError, REPO, REPORTS, session_folder, sha256_file  # noqa: E402
import planted  # noqa: E402
from conftest import listed_cells, merged_libraries  # noqa: E402

REPORT = REPORTS / "g3-timed-path.txt"
LIB_IDS = [f"{c}-{k}" for c, k in LIBRARIES]
PATHS = ("chain", "kinds")
SEVEN = [HD + c for c in ("nand3_1", "a21oi_2", "o22ai_1", "xor2_1", "mux2i_1", "einvp_2", "clkbuf_8")]
CI_FIVE = [HD + c for c in ("nand3_1", "a21oi_2", "xor2_1", "einvp_2", "clkbuf_8")]

# ----------------------------------------------------------------------------- this session's runs

_SIM = {}     # (netlist kind, temperature, stages) -> parse_g3_sim result or the CheckError
_STA = {}     # (corner, netlist kind) -> dict(path, temp, paths {name: stages}, sta {name: result})
_NAMES = {}   # run name -> stages


def folder():
    return session_folder("g3")


def _run_name(pname, kind, temp, stages):
    base = f"g3_{pname}{'' if pname == 'chain' else len(stages)}_{kind}_{temp:g}C"
    name, n = base, 1
    while _NAMES.get(name, stages) != stages:
        n += 1
        name = f"{base}_{n}"
    _NAMES[name] = stages
    return name


def _sim_one(key_name):
    (kind, temp, stages), name = key_name
    try:
        return J.g3_sim(kind, temp, folder(), stages, name)
    except CheckError as e:
        return e


def _prefetch():
    """Every transient the session's G3 tests will ask for, two at a time: for each library
    that reads, each of its paths at its own temperature in both netlist kinds and in its own
    kind at the other corner's temperature."""
    want = []
    for corner, kind in LIBRARIES:
        try:
            s = sta_for(corner, kind)
        except CheckError:
            continue
        other_t = CORNERS[_other(CORNERS, corner)][1]
        for pname, stages in s["paths"].items():
            for k, t in ((kind, s["temp"]), (_other(NETLIST_KINDS, kind), s["temp"]), (kind, other_t)):
                key = (k, t, stages)
                if key not in _SIM and key not in [w[0] for w in want]:
                    want.append((key, _run_name(pname, k, t, stages)))
    with ThreadPoolExecutor(max_workers=2) as ex:
        for (key, _), res in zip(want, ex.map(_sim_one, want)):
            _SIM[key] = res


def sim_for(kind, temp, pname, stages):
    """ngspice of the path of the netlist kind at temp, once per session."""
    key = (kind, temp, stages)
    if key not in _SIM:
        _prefetch()
    if key not in _SIM:
        _SIM[key] = _sim_one((key, _run_name(pname, kind, temp, stages)))
    if isinstance(_SIM[key], CheckError):
        raise _SIM[key]
    return _SIM[key]


def sta_for(corner, kind):
    """The written library of (corner, kind): corner and cells checked, its paths' ties checked
    against its functions, and OpenSTA's path for each."""
    if (corner, kind) not in _STA:
        path = library_path(corner, kind)
        try:
            lib = parse_liberty(path)
            temp = library_corner(lib, corner)
            cells = J.g3_library_cells(lib, listed_cells(), kind)
            paths = J.g3_paths(cells)
            for stages in paths.values():
                J.g3_check_ties(lib, stages)
            sub = folder() / f"sta-{corner}-{kind}"
            sub.mkdir(exist_ok=True)
            sta = {p: J.g3_sta(path, sub, st, f"g3_{p}") for p, st in paths.items()}
        except (CheckError, FileNotFoundError, ValueError) as e:
            _STA[(corner, kind)] = CheckError(str(e))
        else:
            _STA[(corner, kind)] = dict(path=path, temp=temp, paths=paths, sta=sta)
    if isinstance(_STA[(corner, kind)], CheckError):
        raise _STA[(corner, kind)]
    return _STA[(corner, kind)]


def _rel(path):
    return Path(path).relative_to(REPO)


def _ps(x):
    return f"{x * 1e12:.2f}"


def path_lines(sta, sim, stages, res, w, ok):
    lines = []
    for e in J.G3_EDGES:
        rel, eok = res[e]
        st = ", ".join(f"{u.inst} {_ps(sta[e]['stages'][u.inst])}/{_ps(sim['stages'][(e, u.inst)])}"
                       for u in stages)
        lines.append(f"  input {e}: sta {_ps(sta[e]['arrival'])} ps, ngspice {_ps(sim[e])} ps, "
                     f"error {rel * 100:+.2f} %, limit {J.G3_BOUND * 100:g} % -> "
                     f"{'pass' if eok else 'FAIL'} (stages sta/ngspice ps: {st})")
    lines.append(f"  worst: input {w}, {res[w][0] * 100:+.2f} % -> {'pass' if ok else 'FAIL'}"
                 f" (ngspice run {_rel(sim['run'])}, {sim['points']} time points of at most "
                 f"{sim['bound']}, fastest net edge {_ps(sim['fastest'])} ps 20-80)")
    return lines


def judge(corner, kind, sim_kind, sim_temp):
    """(verdict over paths, passes, worst (path, edge), lines) of the library of (corner, kind)
    against its paths simulated in sim_kind at sim_temp."""
    s = sta_for(corner, kind)
    per, sims = {}, {}
    for pname, stages in s["paths"].items():
        sims[pname] = sim_for(sim_kind, sim_temp, pname, stages)
        per[pname] = ({e: sims[pname][e] for e in J.G3_EDGES},
                      {e: s["sta"][pname][e]["arrival"] for e in J.G3_EDGES})
    res, ok, w = J.g3_library_verdict(per)
    lines = []
    for pname, stages in s["paths"].items():
        r, pok, pw = res[pname]
        lines.append(f" path {pname}: {J.g3_path_text(stages)}")
        lines += path_lines(s["sta"][pname], sims[pname], stages, r, pw, pok)
    lines.append(f"  library: worst path {w[0]} input {w[1]}, {res[w[0]][0][w[1]][0] * 100:+.2f} % "
                 f"-> {'pass' if ok else 'FAIL'}")
    return res, ok, w, lines


def library_header(corner, kind):
    s = sta_for(corner, kind)
    path = s["path"]
    return (f"{_rel(path)} (sha256 {sha256_file(path)[:12]}, savt run {savt_runs(path)}), "
            f"operating conditions {corner_condition_name(corner)}")


def _other(seq, x):
    return next(y for y in seq if y != x)


def test_g3_libraries_are_the_merged_libraries():
    assert [library_path(c, k) for c, k in LIBRARIES] == merged_libraries()


@pytest.mark.parametrize("corner,kind", LIBRARIES, ids=LIB_IDS)
def test_g3_gate_on_written_library(corner, kind):
    path = library_path(corner, kind)
    try:
        temp = sta_for(corner, kind)["temp"]
        res, ok, w, lines = judge(corner, kind, kind, temp)
    except CheckError as e:
        pytest.fail(f"G3 on {_rel(path)} cannot run: {e}", pytrace=False)
    head = f"G3 {_rel(path)} against its {kind} paths at {temp:g} C (run {_rel(folder())}):"
    print("\n".join([head] + lines))
    assert ok, "\n".join([head] + lines)


@pytest.mark.parametrize("corner,kind", LIBRARIES, ids=LIB_IDS)
def test_g3_library_with_several_kinds_has_its_path_through_them(corner, kind):
    """Section 5.4: once the library holds more than one cell kind, G3 times a path through
    more than one (here: through every kind it holds)."""
    try:
        s = sta_for(corner, kind)
    except CheckError as e:
        pytest.fail(f"G3 on {_rel(library_path(corner, kind))} cannot run: {e}", pytrace=False)
    held = sorted({st.cell for stages in s["paths"].values() for st in stages})
    lib_cells = sorted(c.name() for c in parse_liberty(s["path"]).sub("cell"))
    assert held == lib_cells
    if len(lib_cells) > 1:
        assert "kinds" in s["paths"] and sorted(st.cell for st in s["paths"]["kinds"]) == lib_cells


@pytest.mark.parametrize("corner,kind", LIBRARIES, ids=LIB_IDS)
def test_g3_wrong_netlist_kind_is_caught(corner, kind):
    """The library against the paths of the other netlist kind at its own temperature fails
    G3 on both edges of every path. Measured for the chain in run
    work/checks/g3-20261217-103721-5246 (REPORT; libraries of savt runs
    hot-hot150-plain-20261217T103331Z-5163, hot-hot150-extracted-20261217T103332Z-5169,
    hot-tt100-plain-20261217T103333Z-5191, hot-tt100-extracted-20261217T103334Z-5198): the
    plain libraries' path delays lie 29-31 % below the extracted chain's, the extracted
    libraries' 35-38 % above the plain chain's. The path through the seven kinds moves more:
    782/771 ps extracted against 585/579 ps plain at 100 C (rise/fall at the input, run
    work/checks/g3dev2-20261217-145819-21162)."""
    wrong = _other(NETLIST_KINDS, kind)
    try:
        temp = sta_for(corner, kind)["temp"]
        res, ok, w, lines = judge(corner, kind, wrong, temp)
    except CheckError as e:
        pytest.fail(f"G3 on {library_path(corner, kind).name} against the {wrong} paths cannot "
                    f"run: {e}", pytrace=False)
    passed = [(p, e) for p, r in res.items() for e, (_, eok) in r[0].items() if eok]
    assert not ok and not passed, (f"{library_path(corner, kind).name} timed against the {wrong} "
                                   f"paths at {temp:g} C passes G3 on {passed}:\n" + "\n".join(lines))


MISSES_ROW = "G3 wrong-temperature control"


@pytest.mark.parametrize("corner,kind", LIBRARIES, ids=LIB_IDS)
def test_g3_wrong_temperature_control(corner, kind):
    """The library against its own netlist kind's paths at the other corner's temperature
    (150 C for a tt100 library, 100 C for a hot150 one) must fail G3, as G2's control does. It
    does not today: between 100 and 150 C the chain's path delay moves by about 4 % on a rising
    input and under 0.5 % on a falling one (run work/checks/g3-20261217-103721-5246: worst
    errors 3.2-6.3 % against the other temperature, 1.8-3.4 % against the right one), and the
    path through the seven kinds by under 0.6 % on either edge (585.45/587.74 ps plain,
    782.33/782.40 ps extracted on a rise, 579.15/578.40 and 770.52/766.31 ps on a fall, at 100/150 C,
    run work/checks/g3dev2-20261217-145819-21162), its stages moving some up, some down. That
    failing case stays in as a listed miss: where G3 passes the wrong pairing, MISSES.md must
    hold the row MISSES_ROW (it does not fail CI then); where G3 catches it, the row must be
    gone. A library made at the wrong temperature is caught by G2
    (test_g2_wrong_temperature_is_caught) and by its operating_conditions (library_corner).
    Either way the control must have run at the other temperature (the ngspice wrapper checks
    every analysis temperature ngspice prints) and timed each path differently."""
    other = _other(CORNERS, corner)
    wrong_temp = CORNERS[other][1]
    try:
        s = sta_for(corner, kind)
        temp = s["temp"]
        moved = {}
        for pname, stages in s["paths"].items():
            right = sim_for(kind, temp, pname, stages)
            wrong = sim_for(kind, wrong_temp, pname, stages)
            moved[pname] = max([abs(wrong[e] - right[e]) / right[e] for e in J.G3_EDGES]
                               + [abs(wrong["stages"][k] - right["stages"][k]) / right["stages"][k]
                                  for k in right["stages"]])
        res, ok, w, lines = judge(corner, kind, kind, wrong_temp)
    except CheckError as e:
        pytest.fail(f"G3 control of {library_path(corner, kind).name} at {wrong_temp:g} C cannot "
                    f"run: {e}", pytrace=False)
    print(f"G3 {corner} {kind} against its {kind} paths at {wrong_temp:g} C:\n" + "\n".join(lines))
    assert wrong_temp != temp
    for pname, m in moved.items():
        assert m > 1e-3, f"the {pname} path at {wrong_temp:g} C times as at {temp:g} C (moved {m:.2e})"
    row = listed_miss(MISSES_ROW)
    if ok:
        assert row is not None, (
            f"G3 passes {corner} {kind} against its paths at {wrong_temp:g} C (worst {w} "
            f"{res[w[0]][0][w[1]][0] * 100:+.2f} %) and MISSES.md has no row '{MISSES_ROW}'")
    else:
        assert row is None, f"G3 now catches the wrong temperature; drop the MISSES.md row: {row}"


def test_listed_miss_reads_the_first_cell(tmp_path):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 "| G3 wrong-temperature control | 6.3 % | 10 % | why |\n")
    assert listed_miss(MISSES_ROW, m).startswith("| G3 wrong-temperature")
    m.write_text("| what |\n|---|\n| D3 split C-V | G3 wrong-temperature control | x | y |\n")
    assert listed_miss(MISSES_ROW, m) is None
    with pytest.raises(CheckError):
        listed_miss(MISSES_ROW, tmp_path / "none.md")


def test_g3_report_written():
    """REPORT: each library's figures on each path, the wrong pairings, with the runs."""
    lines = ["G3 timed paths (the specification, sections 5.4 and 7): OpenSTA's path delay with each",
             "written library against one ngspice transient of the whole path of the netlist the",
             "library was made from, at the library's corner temperature; section 7 set-up from",
             "tcl/setup_sec7.tcl (input transition 0.05 ns, output load 0.005 pF, ideal wires). Paths:",
             f"three {CELL} in a chain (A driven, B and C high), and, once a library holds more than",
             "one cell kind, a path through every kind it holds, side inputs tied to sensitising states",
             "(where a cell has several, the state of the longest delay for its output's edge: the",
             "simulated path is built twice, one copy timed on the input's rise, one on its fall).",
             "Limit 10 % on each edge at each path's input. Each stage's own 50-50 delay in the path",
             "(sta/ngspice) stands beside the path's, not judged: the gate is the path's delay.",
             "150 C lies outside the models' -40 to 125 C range: every 150 C run extrapolates the models.",
             "Written by checks/test_g3_path.py."]
    try:
        lines.append(f"ngspice and sta run: {_rel(folder())}")
        for corner, kind in LIBRARIES:
            temp = sta_for(corner, kind)["temp"]
            net = "Magic's work/layout/<cell>.spice" if kind == "extracted" else "the kit's hd SPICE netlist"
            lines += ["", f"{corner} {kind}: {library_header(corner, kind)}",
                      f" against its {kind} paths ({net}) at {temp:g} C:"]
            lines += judge(corner, kind, kind, temp)[3]
        lines += ["", "Wrong pairings. Against the other netlist kind each library must fail on both",
                  "edges of every path. At the other corner's temperature G3 does not catch the error",
                  "(the paths' delays move by under 0.6 % to about 4 % between 100 and 150 C; G2 catches",
                  "it, in cell_rise and cell_fall):"]
        for corner, kind in LIBRARIES:
            temp = sta_for(corner, kind)["temp"]
            wrong = _other(NETLIST_KINDS, kind)
            lines.append(f"{corner} {kind} against its {wrong} paths at {temp:g} C:")
            lines += judge(corner, kind, wrong, temp)[3]
            wt = CORNERS[_other(CORNERS, corner)][1]
            lines.append(f"{corner} {kind} against its {kind} paths at {wt:g} C:")
            lines += judge(corner, kind, kind, wt)[3]
    except CheckError as e:
        pytest.fail(f"G3 report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "g3-summary.txt").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------- paths and cells


def test_g3_paths_of_each_cell_set():
    assert J.g3_paths([CELL]) == {"chain": J.G3_CHAIN}
    assert [s.cell for s in J.G3_CHAIN] == [CELL] * 3
    five = J.g3_paths(CI_FIVE)
    assert [s.cell for s in five["kinds"]] == CI_FIVE
    assert [s.inst for s in five["kinds"]] == ["u1", "u2", "u3", "u4", "u5"]
    seven = J.g3_paths(list(reversed(SEVEN)))
    assert [s.cell for s in seven["kinds"]] == SEVEN
    two = J.g3_paths([HD + "clkbuf_8", CELL])
    assert [s.cell for s in two["kinds"]] == [CELL, HD + "clkbuf_8"]
    assert seven["chain"] == J.G3_CHAIN
    assert [s.pin for s in seven["kinds"]] == ["A", "A1", "A1", "A", "A0", "A", "A"]


def test_g3_path_needs_nand3_1_and_a_place_for_every_cell():
    with pytest.raises(CheckError, match="no sky130_fd_sc_hd__nand3_1"):
        J.g3_paths([HD + "a21oi_2", HD + "xor2_1"])
    with pytest.raises(CheckError, match="no place on its path for sky130_fd_sc_hd__nor2_1"):
        J.g3_paths(CI_FIVE + [HD + "nor2_1"])


def test_g3_net_edges_follow_the_senses():
    st = J.g3_paths(SEVEN)["kinds"]
    assert J.g3_nets(st) == ("in", "n1", "n2", "n3", "n4", "n5", "n6", "out")
    assert J.g3_net_edges(st, "rise") == ("rise", "fall", "rise", "fall", "fall", "rise", "fall", "fall")
    assert J.g3_net_edges(st, "fall") == ("fall", "rise", "fall", "rise", "rise", "fall", "rise", "rise")


class _Lib:
    """A stand-in for a parsed library that holds only cell names."""

    def __init__(self, names):
        self.names = names

    def sub(self, kind, name=None):
        return [type("C", (), {"name": (lambda self, n=n: n)})() for n in self.names]

    def where(self):
        return "lib.lib:1"


def test_g3_library_cells_against_the_list(tmp_path):
    misses = tmp_path / "MISSES.md"
    misses.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                      "| C-hd-einvp_2-tt100 | not built | G1: 25 % plain, 10 % extracted | not built yet |\n"
                      "| G1 xor2_1 tt100 extracted | 12.5 % | 10 % | left out of the extracted library |\n"
                      "| G1 clkbuf_8 tt100 extracted | not measured | 10 % | no figure |\n")
    assert J.g3_library_cells(_Lib(CI_FIVE), CI_FIVE, "plain", misses) == CI_FIVE
    short = [c for c in CI_FIVE if "xor2" not in c]
    with pytest.raises(CheckError, match="names sky130_fd_sc_hd__xor2_1"):
        J.g3_library_cells(_Lib(short), CI_FIVE, "plain", misses)
    assert J.g3_library_cells(_Lib(short), CI_FIVE, "extracted", misses) == short
    no_einvp = [c for c in CI_FIVE if "einvp" not in c]
    with pytest.raises(CheckError, match="einvp_2"):
        J.g3_library_cells(_Lib(no_einvp), CI_FIVE, "extracted", misses)
    no_clkbuf = [c for c in CI_FIVE if "clkbuf" not in c]
    with pytest.raises(CheckError, match="clkbuf_8"):
        J.g3_library_cells(_Lib(no_clkbuf), CI_FIVE, "extracted", misses)
    with pytest.raises(CheckError, match="does not name"):
        J.g3_library_cells(_Lib(CI_FIVE + [HD + "o22ai_1"]), CI_FIVE, "plain", misses)
    with pytest.raises(CheckError, match="twice"):
        J.g3_library_cells(_Lib(CI_FIVE + [CELL]), CI_FIVE, "plain", misses)
    with pytest.raises(CheckError, match="missing"):
        J.g3_library_cells(_Lib(short), CI_FIVE, "extracted", tmp_path / "none.md")


# ----------------------------------------------------------------------------- the ties


def test_liberty_function_reads_the_operators():
    f = J.liberty_function
    for a in (0, 1):
        for b in (0, 1):
            v = {"A": a, "B": b, "C": 1}
            assert f("(!A) | (!B) | (!C)", v) == int(not (a and b))
            assert f("A B", v) == f("A&B", v) == f("A*B", v) == (a & b)
            assert f("A'", v) == 1 - a and f("(A&B)'", v) == 1 - (a & b)
            assert f("A^B", v) == a ^ b and f("A+B", v) == (a | b)
            assert f("A | B & 0", v) == a and f("!A&B | A&!B", v) == a ^ b
            assert f("(!A1&!S) | (!A0&S)", {"A1": a, "A0": b, "S": 1}) == 1 - b
    for bad in ("(A&B", "A & & B", "A $ B", "", "A B)", "D&A"):
        with pytest.raises(CheckError):
            f(bad, {"A": 1, "B": 0})


@pytest.fixture(scope="module")
def madeup_seven(tmp_path_factory):
    d = tmp_path_factory.mktemp("g3seven")
    return write_madeup_cells_lib(d / "seven.lib", _kinds_value)


def _stage(cell, pin, out, inverting, ties_rise, ties_fall=None):
    return J.G3Stage("u1", HD + cell, pin, out, inverting, ties_rise,
                     ties_rise if ties_fall is None else ties_fall)


def test_g3_ties_sensitise_in_the_library(madeup_seven):
    lib = parse_liberty(madeup_seven)
    J.g3_check_ties(lib, J.g3_paths(SEVEN)["kinds"])
    J.g3_check_ties(lib, J.G3_CHAIN)
    bad = {
        "o22ai_1 with both B low": (_stage("o22ai_1", "A1", "Y", True, (("A2", 0), ("B1", 0), ("B2", 0))),
                                    "does not depend"),
        "o22ai_1 with A2 high on the fall": (_stage("o22ai_1", "A1", "Y", True, (("A2", 0), ("B1", 1), ("B2", 1)),
                                                    (("A2", 1), ("B1", 1), ("B2", 0))), "does not depend"),
        "xor2_1 with B high taken as positive": (_stage("xor2_1", "A", "X", False, (("B", 1),)),
                                                 "negative_unate .* not positive_unate"),
        "einvp_2 disabled": (_stage("einvp_2", "A", "Z", True, (("TE", 0),)), "high impedance"),
        "a21oi_2 with B1 untied": (_stage("a21oi_2", "A1", "Y", True, (("A2", 1),)), "inputs"),
        "mux2i_1 with a pin tied twice": (_stage("mux2i_1", "A0", "Y", True, (("A1", 1), ("S", 0), ("S", 0))),
                                          "inputs"),
        "a cell the library does not hold": (_stage("nor2_1", "A", "Y", True, (("B", 0),)), "0 cell groups"),
    }
    for what, (st, match) in bad.items():
        with pytest.raises(CheckError, match=match):
            J.g3_check_ties(lib, (st,))


def test_g3_ties_fail_on_a_library_whose_function_is_changed(tmp_path):
    def xnor(cell, text):
        return text.replace('"(A&!B) | (!A&B)"', '"(A&B) | (!A&!B)"') if "xor2_1" in cell else text
    lib = planted.write(tmp_path / "xnor.lib",
                        write_madeup_cells_lib(tmp_path / "x.lib", _kinds_value, cell_text=xnor).read_text(),
                        "xor2_1's function changed to xnor")
    with pytest.raises(CheckError, match="xor2_1 A -> X is negative_unate"):
        J.g3_check_ties(parse_liberty(lib), J.g3_paths(SEVEN)["kinds"])


# ----------------------------------------------------------------------------- the judge

SIM = {"rise": 200e-12, "fall": 180e-12}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("f,passes", [(1.1001, False), (0.8999, False), (1.0999, True), (0.9001, True)])
def test_g3_just_past_each_side_on_one_edge(edge, f, passes):
    sta = dict(SIM)
    sta[edge] = SIM[edge] * f
    res, ok, w = J.g3_judge(SIM, sta)
    assert res[edge][1] is passes and ok is passes
    assert w == edge
    other = "fall" if edge == "rise" else "rise"
    assert res[other][1]


@pytest.mark.parametrize("errors,worst,passes", [
    ({"rise": 0.02, "fall": 0.12}, "fall", False),
    ({"rise": -0.12, "fall": 0.02}, "rise", False),
    ({"rise": 0.09, "fall": -0.03}, "rise", True),
    ({"rise": 0.01, "fall": -0.0999}, "fall", True),
    ({"rise": -0.1001, "fall": 0.0999}, "rise", False),
])
def test_g3_verdict_takes_the_worst_edge_in_both_orders(errors, worst, passes):
    """g3_judge itself, on unequal edges given in both orders: the worst edge and the verdict
    do not depend on the order."""
    for order in (("rise", "fall"), ("fall", "rise")):
        sim = {e: SIM[e] for e in order}
        sta = {e: SIM[e] * (1 + errors[e]) for e in order}
        res, ok, w = J.g3_judge(sim, sta)
        assert w == worst, order
        assert ok is passes, order
        assert res[worst][0] == pytest.approx(errors[worst])


KINDS_SIM = {"rise": 780e-12, "fall": 770e-12}


def _per_path(chain_err, kinds_err):
    return {"chain": (dict(SIM), {e: SIM[e] * (1 + chain_err[e]) for e in J.G3_EDGES}),
            "kinds": (dict(KINDS_SIM), {e: KINDS_SIM[e] * (1 + kinds_err[e]) for e in J.G3_EDGES})}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("err,passes", [(0.1001, False), (-0.1001, False), (0.0999, True), (-0.0999, True)])
def test_g3_one_edge_of_one_path_just_past_each_side(edge, err, passes):
    """One edge of the path through the kinds just past 10 % on each side while the chain and
    the other edge pass: the library fails with it, and only with it."""
    kinds = {"rise": 0.01, "fall": -0.02}
    kinds[edge] = err
    res, ok, w = J.g3_library_verdict(_per_path({"rise": 0.03, "fall": -0.04}, kinds))
    assert ok is passes
    assert res["chain"][1] and res["kinds"][0][_other(J.G3_EDGES, edge)][1]
    assert res["kinds"][0][edge][1] is passes
    assert w == ("kinds", edge)


@pytest.mark.parametrize("chain,kinds,worst,passes", [
    ({"rise": 0.02, "fall": -0.11}, {"rise": 0.05, "fall": 0.08}, ("chain", "fall"), False),
    ({"rise": 0.02, "fall": -0.05}, {"rise": 0.09, "fall": 0.08}, ("kinds", "rise"), True),
    ({"rise": 0.0999, "fall": 0.0}, {"rise": -0.1001, "fall": 0.0}, ("kinds", "rise"), False),
    ({"rise": -0.09, "fall": 0.0}, {"rise": 0.0, "fall": 0.089}, ("chain", "rise"), True),
])
def test_g3_library_verdict_takes_the_worst_path_in_both_orders(chain, kinds, worst, passes):
    per = _per_path(chain, kinds)
    for order in (("chain", "kinds"), ("kinds", "chain")):
        for edges in (("rise", "fall"), ("fall", "rise")):
            given = {p: ({e: per[p][0][e] for e in edges}, {e: per[p][1][e] for e in edges}) for p in order}
            res, ok, w = J.g3_library_verdict(given)
            assert w == worst, (order, edges)
            assert ok is passes, (order, edges)
            err = (chain if worst[0] == "chain" else kinds)[worst[1]]
            assert res[worst[0]][0][worst[1]][0] == pytest.approx(err)


def test_g3_missing_value_fails():
    with pytest.raises(CheckError):
        J.g3_judge({"rise": 1e-10}, {"rise": 1e-10, "fall": 1e-10})
    with pytest.raises(CheckError):
        J.g3_judge({"rise": 1e-10, "fall": 1e-10}, {"fall": 1e-10})
    with pytest.raises(CheckError):
        J.g3_judge({"rise": 1e-10, "fall": float("nan")}, {"rise": 1e-10, "fall": 1e-10})
    with pytest.raises(CheckError):
        J.g3_library_verdict({})
    with pytest.raises(CheckError):
        J.g3_library_verdict({"chain": (dict(SIM), dict(SIM)), "kinds": ({"rise": 1e-10}, dict(SIM))})


# ----------------------------------------------------------------------------- OpenSTA's side


def _bilinear(pin, kind, s, c):
    return 0.01 + (1 + PINS.index(pin)) * 0.1 * s + (1 + KINDS.index(kind)) * 2.0 * c + 0.3 * s * c


def _kinds_value(cell, pin, sense, ttype, kind, s, c):
    """Bilinear in slew and load, different for each cell, pin, sense and table kind."""
    k = list(MADEUP_CELLS).index(cell)
    return (0.01 + 0.002 * k + 0.001 * len(pin) + (0.004 if sense == "positive_unate" else 0.0)
            + (0.05 if ttype != "combinational" else 0.0)
            + (0.2 + 0.01 * k) * s + (2.0 + KINDS.index(kind) + 0.1 * k) * c + 0.3 * s * c)


def _kinds_caps(cell, pin):
    k = list(MADEUP_CELLS).index(cell)
    return 0.0021 + 0.0002 * k + 0.0001 * len(pin), 0.0020 + 0.00015 * k + 0.0001 * len(pin)


def test_g3_sta_reads_a_madeup_chain_exactly(tmp_path):
    """Made-up tables exact under bilinear interpolation: the arrival is the sum of the three
    stages, each at the slew the stage before gives and the load of the next pin (its
    rise or fall capacitance) or the output load."""
    caps = {"A": (0.0030, 0.0020), "B": (0.0024, 0.0023), "C": (0.0025, 0.0024)}
    lib = write_madeup_lib(tmp_path / "m.lib", _bilinear, caps=caps)
    got = J.g3_sta(lib, tmp_path)
    for edge in ("rise", "fall"):
        slew, t, y = 0.05, 0.0, edge  # y: the edge at the stage's input
        for stage in range(3):
            out = "fall" if y == "rise" else "rise"
            load = 0.005 if stage == 2 else (caps["A"][0] if out == "rise" else caps["A"][1])
            d = _bilinear("A", f"cell_{out}", slew, load)
            assert got[edge]["stages"][J.G3_STAGES[stage]] * 1e9 == pytest.approx(d, abs=2e-7)
            t += d
            slew = _bilinear("A", f"{out}_transition", slew, load)
            y = out
        assert got[edge]["arrival"] * 1e9 == pytest.approx(t, abs=2e-7), edge


@pytest.mark.parametrize("cells", [SEVEN, CI_FIVE], ids=["seven", "ci-five"])
def test_g3_sta_reads_a_madeup_kinds_path_exactly(tmp_path, cells):
    """The path through the kinds of a made-up library: each stage at the slew the stage before
    gives and the load of the next cell's driven pin (its rise or fall capacitance) or the
    output load, through the timing group of the stage's sense with its ties (xor2_1 with B low:
    the positive_unate group, whose made-up values differ from the negative_unate one's)."""
    lib = write_madeup_cells_lib(tmp_path / "m.lib", _kinds_value, cells=cells, caps=_kinds_caps)
    stages = J.g3_paths(cells)["kinds"]
    got = J.g3_sta(lib, tmp_path, stages, "kinds")
    for edge in J.G3_EDGES:
        slew, t, y = 0.05, 0.0, edge
        for k, st in enumerate(stages):
            out = _other(J.G3_EDGES, y) if st.inverting else y
            if k + 1 < len(stages):
                r, f = _kinds_caps(stages[k + 1].cell, stages[k + 1].pin)
                load = r if out == "rise" else f
            else:
                load = 0.005
            sense = "negative_unate" if st.inverting else "positive_unate"
            d = _kinds_value(st.cell, st.pin, sense, "combinational", f"cell_{out}", slew, load)
            assert got[edge]["stages"][st.inst] * 1e9 == pytest.approx(d, abs=2e-7), (edge, st.inst)
            t += d
            slew = _kinds_value(st.cell, st.pin, sense, "combinational", f"{out}_transition", slew, load)
            y = out
        assert got[edge]["arrival"] * 1e9 == pytest.approx(t, abs=5e-7), edge


def test_g3_verilog_ties_the_side_inputs():
    v = J.g3_verilog(J.g3_paths(SEVEN)["kinds"], "g3_x")
    assert "module g3_x (in, out);" in v and "  wire n1, n2, n3, n4, n5, n6;" in v
    assert "sky130_fd_sc_hd__o22ai_1 u3 (.A1(n2), .A2(1'b0), .B1(1'b1), .B2(1'b0), .Y(n3));" in v
    assert "sky130_fd_sc_hd__xor2_1 u4 (.A(n3), .B(1'b0), .X(n4));" in v
    assert "sky130_fd_sc_hd__einvp_2 u6 (.A(n5), .TE(1'b1), .Z(n6));" in v
    assert "sky130_fd_sc_hd__clkbuf_8 u7 (.A(n6), .X(out));" in v


def test_g3_setup_file_missing_or_garbled_fails(tmp_path):
    assert J.sec7_values()["output_load"] == 0.005
    with pytest.raises(CheckError, match="missing"):
        J.sec7_values(tmp_path / "setup_sec7.tcl")
    text = J.SEC7_TCL.read_text()
    control = planted.write_control(tmp_path / "control.tcl", text, "control copy, unchanged but for this line")
    assert J.sec7_values(control) == J.sec7_values()
    cases = ((re.sub(r"set sec7_output_load\s+\S+", "set sec7_output_load 0.05", text), "output load 0.05 pF"),
             (re.sub(r"set sec7_input_transition\s+\S+", "set sec7_input_transition 0.o5", text),
              "input transition garbled to 0.o5"),
             (text.replace("set sec7_derate", "set derate"), "sec7_derate renamed to derate"))
    for n, (bad, what) in enumerate(cases):
        assert bad != text
        p = planted.write(tmp_path / f"s{n}.tcl", bad, what)
        with pytest.raises(CheckError):
            J.sec7_values(p)


def test_g3_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        J.g3_sta(tmp_path / "hd_hot150_plain.lib", tmp_path)
    with pytest.raises(CheckError, match="missing"):
        J.g3_sta(tmp_path / "hd_hot150_plain.lib", tmp_path, J.g3_paths(CI_FIVE)["kinds"], "kinds")


def test_g3_garbled_library_fails(tmp_path):
    lib = write_madeup_lib(tmp_path / "m.lib", _bilinear)
    t = lib.read_text()
    cut = planted.write(tmp_path / "cut.lib", t[: len(t) // 3], "the library cut at a third of its length")
    with pytest.raises(CheckError):
        J.g3_sta(cut, tmp_path)
    seven = write_madeup_cells_lib(tmp_path / "s.lib", _kinds_value).read_text()
    nomux = planted.write(tmp_path / "nomux.lib", seven.replace('cell ("sky130_fd_sc_hd__mux2i_1")',
                                                                'cell ("sky130_fd_sc_hd__mux2i_9")'),
                          "mux2i_1 renamed mux2i_9")
    with pytest.raises(CheckError):
        J.g3_sta(nomux, tmp_path, J.g3_paths(SEVEN)["kinds"], "kinds")


@pytest.fixture(scope="module")
def madeup_sta_text(tmp_path_factory):
    d = tmp_path_factory.mktemp("g3sta")
    lib = write_madeup_lib(d / "m.lib", _bilinear)
    J.g3_sta(lib, d)
    out = (d / "g3_path.log").read_text()
    J.parse_g3_paths(out)
    return out


@pytest.fixture(scope="module")
def madeup_kinds_text(tmp_path_factory):
    d = tmp_path_factory.mktemp("g3kinds")
    lib = write_madeup_cells_lib(d / "m.lib", _kinds_value, caps=_kinds_caps)
    J.g3_sta(lib, d, J.g3_paths(SEVEN)["kinds"], "kinds")
    out = (d / "kinds.log").read_text()
    J.parse_g3_paths(out, stages=J.g3_paths(SEVEN)["kinds"])
    return out


def _replace_line(text, pred, new):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if pred(l))
    lines[k] = new(lines[k]) if callable(new) else new
    return "\n".join(lines) + "\n"


def _set_tokens(line, values):
    """A path line with the numbers at the given token positions replaced."""
    tok = line.split()
    for k, v in values.items():
        tok[k] = f"{v:.7f}"
    return "   " + "   ".join(tok[:-3]) + " " + " ".join(tok[-3:])


STA_GARBLES = {
    "the fall report removed": (lambda t: t[:t.index("SIMCHECK-REPORT fall")] + "SIMCHECK-END\n", "no path report"),
    "no end line": (lambda t: t.replace("SIMCHECK-END", ""), "SIMCHECK-END"),
    "out reached rising on a rising input": (lambda t: t.replace(" v out (out)", " ^ out (out)", 1), "not"),
    "arrival label garbled": (lambda t: t.replace("data arrival time", "data arrival tmie", 1), "not understood"),
    "a warning line": (lambda t: t.replace("Path Type: max", "Path Type: max\nWarning: something sta might say", 1),
                       "not understood"),
    "an unknown line": (lambda t: t.replace("Startpoint:", "Some new line\nStartpoint:", 1), "not understood"),
    "a line after the end": (lambda t: t + "Path Type: max\n", "after SIMCHECK-END"),
    "arrival not at out": (lambda t: _replace_line(t, lambda l: l.endswith("data arrival time"),
                                                   "   9.9999999   data arrival time"), "not the arrival"),
    "a stage time off its sum": (lambda t: _replace_line(t, lambda l: l.endswith("u2/Y (sky130_fd_sc_hd__nand3_1)"),
                                                         lambda l: _set_tokens(l, {-4: 7.7777777})), "is not"),
    "another cell in the path": (lambda t: t.replace("u2/Y (sky130_fd_sc_hd__nand3_1)",
                                                     "u2/Y (sky130_fd_sc_hd__nand2_1)", 1), "not"),
    "a path from another port": (lambda t: t.replace("Startpoint: in (input", "Startpoint: a (input", 1), "starts at"),
    "path type min": (lambda t: t.replace("Path Type: max", "Path Type: min", 1), "path type"),
    "a wire delay": (lambda t: _replace_line(t, lambda l: l.endswith("u2/A (sky130_fd_sc_hd__nand3_1)"),
                                             lambda l: _set_tokens(l, {-5: 0.001, -4: float(l.split()[-4]) + 0.001})),
                     "wire delay"),
    "cut short": (lambda t: t[: len(t) // 3], ""),
    "slack changed": (lambda t: _replace_line(t, lambda l: "slack (MET)" in l, "   1.0000000   slack (MET)"), "slack"),
}


@pytest.mark.parametrize("how", sorted(STA_GARBLES))
def test_g3_garbled_sta_output_fails(madeup_sta_text, how):
    change, match = STA_GARBLES[how]
    bad = change(madeup_sta_text)
    assert bad != madeup_sta_text
    with pytest.raises(CheckError, match=match):
        J.parse_g3_paths(bad)


def _drop_stage(t, inst):
    return "\n".join(l for l in t.splitlines() if f" {inst}/" not in l) + "\n"


KINDS_GARBLES = {
    "xor2_1 taken negative_unate": (lambda t: t.replace("v u4/X (sky130_fd_sc_hd__xor2_1)",
                                                        "^ u4/X (sky130_fd_sc_hd__xor2_1)", 1), "not v u4/X"),
    "mux2i_1 missing from the path": (lambda t: _drop_stage(t, "u5"), "not"),
    "clkbuf_8 and einvp_2 swapped": (lambda t: t.replace("u6/A (sky130_fd_sc_hd__einvp_2)",
                                                         "u6/A (sky130_fd_sc_hd__clkbuf_8)", 1), "not"),
    "load at out off": (lambda t: _replace_line(t, lambda l: l.endswith("u7/X (sky130_fd_sc_hd__clkbuf_8)"),
                                                lambda l: _set_tokens(l, {0: 0.006})), "load at out"),
}


@pytest.mark.parametrize("how", sorted(KINDS_GARBLES))
def test_g3_garbled_kinds_sta_output_fails(madeup_kinds_text, how):
    change, match = KINDS_GARBLES[how]
    bad = change(madeup_kinds_text)
    assert bad != madeup_kinds_text
    with pytest.raises(CheckError, match=match):
        J.parse_g3_paths(bad, stages=J.g3_paths(SEVEN)["kinds"])


def test_g3_chain_report_is_not_the_kinds_path(madeup_sta_text):
    with pytest.raises(CheckError):
        J.parse_g3_paths(madeup_sta_text, stages=J.g3_paths(CI_FIVE)["kinds"])


# ----------------------------------------------------------------------------- ngspice's side


def _path_output(stages, delays=None, tts=None, levels=None, points=20000, extra=""):
    """A G3 deck's output as ngspice 45 prints it: delays {(edge, inst): s}, tts {(net, edge): s},
    levels {(net, when): V} override the made-up values."""
    delays = delays or {}
    tts = tts or {}
    levels = levels or {}
    out = [f"SIMCHECK-POINTS {points}"]
    for e in J.G3_EDGES:
        ds = [delays.get((e, st.inst), (40 + 5 * k + (3 if e == "fall" else 0)) * 1e-12)
              for k, st in enumerate(stages)]
        out.append(f"path_in_{e}            =  {sum(ds):e} targ=  3.7e-10 trig=  2.2e-10")
        for st, d in zip(stages, ds):
            out.append(f"{st.inst}_in_{e}          =  {d:e} targ=  3.7e-10 trig=  2.2e-10")
    for copy, _ in J.G3_COPIES:
        nets = J.g3_copy_nets(stages, copy)
        for e in J.G3_EDGES:
            for k, n in enumerate(nets[1:], 1):
                v = tts.get((n, e), (25 + k) * 1e-12)
                out.append(f"{n}_tt_{e}        =  {v:e} targ=  3.7e-10 trig=  2.2e-10")
    for copy, _ in J.G3_COPIES:
        for when, e in (("t2", "rise"), ("end", "fall")):
            for n, ed in zip(J.g3_copy_nets(stages, copy), J.g3_net_edges(stages, e)):
                if n == "in" and copy != "r":
                    continue
                v = levels.get((n, when), 1.8 if ed == "rise" else 1e-6)
                out.append(f"{n}_at_{when}         =  {v:e}")
    out += [extra, "SIMCHECK-END"]
    return "\n".join(out) + "\n"


def test_g3_ngspice_output_read_and_garbled_fails():
    for stages in (J.G3_CHAIN, J.g3_paths(SEVEN)["kinds"]):
        good = _path_output(stages)
        got = J.parse_g3_sim(good, stages)
        assert got["rise"] == pytest.approx(sum((40 + 5 * k) * 1e-12 for k in range(len(stages))))
        assert got["stages"][("fall", "u3")] == pytest.approx(53e-12)
        assert got["fastest"] == pytest.approx(26e-12) and got["points"] == 20000
        last = J.g3_copy_nets(stages, "f")[-1]
        bads = {
            "path delay missing": (good.replace("path_in_fall ", "path_in_fal "), "missing"),
            "stage missing": (good.replace("u2_in_rise", "u2_in_ris"), "missing"),
            "stages do not add up": (re.sub(r"^u2_in_rise\s+=\s+\S+", "u2_in_rise          =  8.000000e-11",
                                            good, flags=re.M), "add to"),
            "copy f's output not high at the end": (_path_output(stages, levels={(last, "end"): 1.7}), "did not settle"),
            "copy r's first net not low before the fall": (_path_output(stages, levels={("r_n1", "t2"): 0.05}),
                                                           "did not settle"),
            "the input not high before its fall": (_path_output(stages, levels={("in", "t2"): 1.7}), "did not settle"),
            "printed twice": (good + good.splitlines()[1] + "\n", "twice"),
            "no time point count": (good.replace("SIMCHECK-POINTS 20000\n", ""), "SIMCHECK-POINTS"),
            "an edge faster than the step's": (_path_output(stages, tts={(last, "rise"): 14.9e-12}), "faster than"),
        }
        for what, (text, match) in bads.items():
            assert text != good, what
            with pytest.raises(CheckError, match=match):
                J.parse_g3_sim(text, stages)


def test_g3_fastest_edge_is_the_least_in_both_orders():
    """parse_g3_sim's fastest net edge (a least value, judged against G3_FASTEST_NS) on two
    unequal edges swapped between the first and the last net: the least is taken, not the
    greatest, whichever way round."""
    stages = J.g3_paths(CI_FIVE)["kinds"]
    first, last = J.g3_copy_nets(stages, "r")[1], J.g3_copy_nets(stages, "f")[-1]
    for a, b in ((first, last), (last, first)):
        got = J.parse_g3_sim(_path_output(stages, tts={(a, "rise"): 16e-12, (b, "fall"): 90e-12}), stages)
        assert got["fastest"] == pytest.approx(16e-12)
        with pytest.raises(CheckError, match=f"net {a} takes 14.90 ps"):
            J.parse_g3_sim(_path_output(stages, tts={(a, "rise"): 14.9e-12, (b, "fall"): 90e-12}), stages)


def test_g3_run_at_its_bound_fails():
    stages = J.G3_CHAIN
    deck = J.g3_deck("plain", 100.0, stages)
    bound = int(re.search(r"^stop after (\d+)$", deck, re.M).group(1))
    assert J.parse_g3_sim(_path_output(stages, points=bound - 1), stages, deck=deck)["bound"] == bound
    with pytest.raises(CheckError, match="bound"):
        J.parse_g3_sim(_path_output(stages, points=bound), stages, deck=deck)
    with pytest.raises(CheckError, match="stop after"):
        J.parse_g3_sim(_path_output(stages), stages, deck=deck.replace("stop after", "stop when"))


def test_g3_ngspice_run_stopped_by_its_bound_fails(tmp_path):
    """A real run of the chain's deck with its bound cut to 1000 time points stops there and
    fails (ngspice says the transient was interrupted; the measurements past it fail)."""
    deck = J.g3_deck("plain", 100.0)
    bad = re.sub(r"^stop after \d+$", "stop after 1000", deck, flags=re.M)
    assert bad != deck
    bad = planted.first_line(tmp_path / "x.sp", "the bound cut to 1000 time points") + "\n" + bad
    with pytest.raises(CheckError, match="interrupted|failed|out of interval"):
        run_ngspice(bad, tmp_path, "g3_bound", temp_c=100.0)


def _instance_map(deck, name, ports):
    line = next(l for l in deck.splitlines() if l.startswith(f"x{name} "))
    return dict(zip(ports, line.split()[1:-1]))


def test_g3_deck_connects_ports_by_name():
    for kind in NETLIST_KINDS:
        try:
            deck = J.g3_deck(kind, 150)
        except CheckError as e:
            pytest.fail(f"{kind} chain deck: {e}", pytrace=False)
        path, ports, _ = cell_ports(kind)
        assert f'.include "{path}"' in deck
        for copy, _ in J.G3_COPIES:
            for k, (a, y) in enumerate((("in", "n1"), ("n1", "n2"), ("n2", "out")), 1):
                a = a if a == "in" else f"{copy}_{a}"
                assert _instance_map(deck, f"{copy}_u{k}", ports) == {
                    "A": a, "B": "vpwr", "C": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
                    "VPWR": "vpwr", "Y": f"{copy}_{y}"}
        assert "option temp=150" in deck and ".temp 150" in deck


def _reordered_netlists(tmp_path, cells):
    """Each cell's kit subcircuit with its ports in reverse order, one file a cell, as a
    stand-in for Magic's extractions (whose port order differs from the kit's)."""
    text = kit_netlist().read_text()
    for cell in cells:
        m = re.search(rf"^\.subckt {cell} ([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
        ports = m.group(1).split()
        (tmp_path / f"{cell}.spice").write_text(
            f".subckt {cell} {' '.join(reversed(ports))}{m.group(2)}.ends\n")
    return tmp_path


def test_g3_kinds_deck_connects_ports_by_name_and_ties_per_edge(tmp_path):
    stages = J.g3_paths(SEVEN)["kinds"]
    lay = _reordered_netlists(tmp_path, SEVEN)
    for kind in NETLIST_KINDS:
        deck = J.g3_deck(kind, 100.0, stages, layout_dir=lay)
        for copy, e in J.G3_COPIES:
            nets = J.g3_copy_nets(stages, copy)
            edges = J.g3_net_edges(stages, e)
            for k, st in enumerate(stages):
                path = cell_netlist(kind, st.cell, lay)
                ports = cell_subckt_ports(path, st.cell)
                if kind == "extracted":
                    assert ports == list(reversed(subckt_ports(kit_netlist(), st.cell, want=None)[0]))
                    assert f'.include "{path}"' in deck
                want = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd",
                        st.pin: nets[k], st.out: nets[k + 1]}
                want.update({p: "vpwr" if v else "vgnd" for p, v in st.ties(edges[k + 1])})
                assert _instance_map(deck, f"{copy}_{st.inst}", ports) == want, (kind, copy, st.inst)
        assert f'.include "{kit_netlist()}"' in deck or kind == "extracted"
        assert "option temp=100" in deck and ".temp 100" in deck
    # the two o22ai_1 and mux2i_1 instances differ: each copy takes its edge's state
    deck = J.g3_deck("plain", 100.0, stages)
    o22 = {c: next(l for l in deck.splitlines() if l.startswith(f"x{c}_u3 ")) for c in "rf"}
    mux = {c: next(l for l in deck.splitlines() if l.startswith(f"x{c}_u5 ")) for c in "rf"}
    assert o22["r"].split()[1:4] == ["r_n2", "vgnd", "vpwr"] and o22["r"].split()[4] == "vgnd"
    assert o22["f"].split()[1:5] == ["f_n2", "vgnd", "vpwr", "vpwr"]
    assert mux["r"].split()[1:4] == ["r_n4", "vpwr", "vgnd"] and mux["f"].split()[1:4] == ["f_n4", "vgnd", "vgnd"]


def test_g3_deck_step_and_bound():
    for stages in (J.G3_CHAIN, J.g3_paths(SEVEN)["kinds"]):
        deck = J.g3_deck("plain", 150.0, stages)
        t2, tstop, tend, step = J.g3_times(stages)
        assert step == pytest.approx(min(0.05 / 0.6, J.G3_FASTEST_NS) / J.G3_STEPS_PER_EDGE)
        assert f"tran {step:.6g}n {tstop:.6g}n 0 {step:.6g}n" in deck
        assert re.search(rf"^stop after {J.G3_BOUND_FACTOR * math.ceil(tstop / step)}$", deck, re.M)
        assert f".param t2={t2:.6g}n" in deck and tend < tstop


def test_g3_deck_fails_on_a_missing_or_wrong_netlist(tmp_path):
    stages = J.g3_paths(CI_FIVE)["kinds"]
    lay = _reordered_netlists(tmp_path, CI_FIVE[:-1])
    with pytest.raises(CheckError, match="clkbuf_8.spice is missing"):
        J.g3_deck("extracted", 100.0, stages, layout_dir=lay)
    _reordered_netlists(tmp_path, CI_FIVE)
    t = (tmp_path / f"{HD}xor2_1.spice").read_text()
    planted.write(tmp_path / f"{HD}xor2_1.spice", t.replace(" X ", " Q ", 1), "xor2_1's port X renamed Q")
    with pytest.raises(CheckError, match="ports"):
        J.g3_deck("extracted", 100.0, stages, layout_dir=lay)
    with pytest.raises(CheckError, match="neither plain nor extracted"):
        J.g3_deck("nokit", 100.0, stages)
