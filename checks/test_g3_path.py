"""G3, timed path (the specification, sections 5.4 and 7).

Three sky130_fd_sc_hd__nand3_1 in a chain (input A of each driven, B and C tied high), timed by
OpenSTA with each written library (work/lib/hd_<corner>_<kind>.lib, corners hot150 and tt100,
netlist kinds plain and extracted) and the section 7 set-up (tcl/g3_path.tcl sources
tcl/setup_sec7.tcl: clock period 10 ns, input transition 0.05 ns, output load 0.005 pF, input
and output delay 0, derate 1.0, ideal wires; the ngspice deck takes its input transition and
load from the same file), against one ngspice transient of the whole chain at transistor level
(checks/decks/g3_chain.sp, tt models) of the netlist the library was made from (the kit's hd
SPICE netlist, or Magic's work/layout/sky130_fd_sc_hd__nand3_1.spice, ports connected by name)
at the temperature of the library's operating_conditions, checked against its corner name. For
a rise and a fall at the chain input: within 10 % each. The written libraries hold nand3_1
only: a library holding another cell kind fails G3 here, since its path would have to run
through more than one cell kind (section 5.4), which this chain does not.

Controls, like G2's: each library against the other netlist kind's chain at its own
temperature must fail G3 (test_g3_wrong_netlist_kind_is_caught). The library against its own
netlist kind at the other corner's temperature is run and reported
(test_g3_wrong_temperature_control): G3 does not catch it (see that test). Writes REPORT.
150 C lies outside the models' -40 to 125 C range: the hot150 runs extrapolate the models.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402
import planted  # noqa: E402

REPORT = J.REPORTS / "g3-timed-path.txt"
LIB_IDS = [f"{c}-{k}" for c, k in J.LIBRARIES]

# ----------------------------------------------------------------------------- this session's runs

_SIM = {}     # (netlist kind, temperature) -> parse_g3_sim result
_STA = {}     # (corner, netlist kind) -> (library path, temperature, parse_g3_paths result)


def folder():
    return J.session_folder("g3")


def sim_for(kind, temp):
    """ngspice of the chain of the netlist kind at temp, once per session."""
    if (kind, temp) not in _SIM:
        _SIM[(kind, temp)] = J.g3_sim(kind, temp, folder())
    return _SIM[(kind, temp)]


def one_cell_kind(lib, path):
    """The library holds nand3_1 and no other cell: the chain is then the library's only path
    kind. Another cell kind would need a path through more than one kind (section 5.4)."""
    names = sorted(c.name() for c in lib.sub("cell"))
    if names != [J.CELL]:
        raise J.CheckError(f"{path}: holds cells {', '.join(names) or 'none'}; G3 times a chain of "
                           f"{J.CELL} only, and a library with more than one cell kind needs a "
                           f"path through more than one (the specification, section 5.4)")


def sta_for(corner, kind):
    """The written library of (corner, kind): corner and cells checked, OpenSTA's chain path."""
    if (corner, kind) not in _STA:
        path = J.library_path(corner, kind)
        lib = J.parse_liberty(path)
        temp = J.library_corner(lib, corner)
        one_cell_kind(lib, path)
        sub = folder() / f"sta-{corner}-{kind}"
        sub.mkdir(exist_ok=True)
        _STA[(corner, kind)] = (path, temp, J.g3_sta(path, sub))
    return _STA[(corner, kind)]


def _rel(path):
    return path.relative_to(J.REPO)


def judge(corner, kind, sim_kind, sim_temp):
    """(results, passes, worst edge, lines) of the library of (corner, kind) against the chain
    of sim_kind at sim_temp."""
    _, _, sta = sta_for(corner, kind)
    sim = sim_for(sim_kind, sim_temp)
    arr = {e: sta[e]["arrival"] for e in J.G3_EDGES}
    res, ok, w = J.g3_judge({e: sim[e] for e in J.G3_EDGES}, arr)
    lines = []
    for e in J.G3_EDGES:
        rel, eok = res[e]
        st = ", ".join(f"{u} {sta[e]['stages'][u] * 1e12:.2f}/{sim['stages'][(e, u)] * 1e12:.2f}"
                       for u in J.G3_STAGES)
        lines.append(f"  input {e}: sta {arr[e] * 1e12:.2f} ps, ngspice {sim[e] * 1e12:.2f} ps, "
                     f"error {rel * 100:+.2f} %, limit {J.G3_BOUND * 100:g} % -> "
                     f"{'pass' if eok else 'FAIL'} (stages sta/ngspice ps: {st})")
    lines.append(f"  worst: input {w}, {res[w][0] * 100:+.2f} % -> {'pass' if ok else 'FAIL'}")
    return res, ok, w, lines


def library_header(corner, kind):
    path, _, _ = sta_for(corner, kind)
    return (f"{_rel(path)} (sha256 {J.sha256_file(path)[:12]}, savt run {J.savt_runs(path)}), "
            f"operating conditions {J.corner_condition_name(corner)}")


def _other(seq, x):
    return next(y for y in seq if y != x)


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g3_gate_on_written_library(corner, kind):
    path = J.library_path(corner, kind)
    try:
        _, temp, _ = sta_for(corner, kind)
        res, ok, w, lines = judge(corner, kind, kind, temp)
    except J.CheckError as e:
        pytest.fail(f"G3 on {_rel(path)} cannot run: {e}", pytrace=False)
    head = f"G3 {_rel(path)} against the {kind} chain at {temp:g} C (run {_rel(folder())}):"
    print("\n".join([head] + lines))
    assert ok, "\n".join([head] + lines)


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g3_wrong_netlist_kind_is_caught(corner, kind):
    """The library against the chain of the other netlist kind at its own temperature fails G3
    on both edges. Measured in run work/checks/g3-20261217-103721-5246 (REPORT; libraries of
    savt runs hot-hot150-plain-20261217T103331Z-5163, hot-hot150-extracted-20261217T103332Z-5169,
    hot-tt100-plain-20261217T103333Z-5191, hot-tt100-extracted-20261217T103334Z-5198): the
    plain libraries' path delays lie 29-31 % below the extracted chain's, the extracted
    libraries' 35-38 % above the plain chain's."""
    wrong = _other(J.NETLIST_KINDS, kind)
    try:
        _, temp, _ = sta_for(corner, kind)
        res, ok, w, lines = judge(corner, kind, wrong, temp)
    except J.CheckError as e:
        pytest.fail(f"G3 on {J.library_path(corner, kind).name} against the {wrong} chain cannot "
                    f"run: {e}", pytrace=False)
    passed = [e for e, (_, eok) in res.items() if eok]
    assert not ok and not passed, (f"{J.library_path(corner, kind).name} timed against the {wrong} "
                                   f"chain at {temp:g} C passes G3 on {passed}:\n" + "\n".join(lines))


MISSES_ROW = "G3 wrong-temperature control"


@pytest.mark.parametrize("corner,kind", J.LIBRARIES, ids=LIB_IDS)
def test_g3_wrong_temperature_control(corner, kind):
    """The library against its own netlist kind's chain at the other corner's temperature (150 C
    for a tt100 library, 100 C for a hot150 one) must fail G3, as G2's control does. It does not
    today: between 100 and 150 C the chain's path delay moves by about 4 % on a rising input and
    under 0.5 % on a falling one (run work/checks/g3-20261217-103721-5246: worst errors 3.2-6.3 %
    against the other temperature, 1.8-3.4 % against the right one), its stages moving some up,
    some down. That failing case stays in as a listed miss: where G3 passes the wrong pairing,
    MISSES.md must hold the row MISSES_ROW (it does not fail CI then); where G3 catches it, the row
    must be gone. A library made at the wrong temperature is caught by G2
    (test_g2_wrong_temperature_is_caught) and by its operating_conditions (library_corner).
    Either way the control must have run at the other temperature (the ngspice wrapper checks
    every analysis temperature ngspice prints) and timed the chain differently."""
    other = _other(J.CORNERS, corner)
    wrong_temp = J.CORNERS[other][1]
    try:
        _, temp, _ = sta_for(corner, kind)
        right = sim_for(kind, temp)
        wrong = sim_for(kind, wrong_temp)
        res, ok, w, lines = judge(corner, kind, kind, wrong_temp)
    except J.CheckError as e:
        pytest.fail(f"G3 control of {J.library_path(corner, kind).name} at {wrong_temp:g} C cannot "
                    f"run: {e}", pytrace=False)
    print(f"G3 {corner} {kind} against the {kind} chain at {wrong_temp:g} C:\n" + "\n".join(lines))
    assert wrong_temp != temp
    assert any(abs(wrong[e] - right[e]) > 1e-3 * right[e] for e in J.G3_EDGES), \
        f"the chain at {wrong_temp:g} C times as at {temp:g} C: {wrong} against {right}"
    row = J.listed_miss(MISSES_ROW)
    if ok:
        assert row is not None, (
            f"G3 passes {corner} {kind} against the chain at {wrong_temp:g} C (worst {w} "
            f"{res[w][0] * 100:+.2f} %) and MISSES.md has no row '{MISSES_ROW}'")
    else:
        assert row is None, f"G3 now catches the wrong temperature; drop the MISSES.md row: {row}"


def test_listed_miss_reads_the_first_cell(tmp_path):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 "| G3 wrong-temperature control | 6.3 % | 10 % | why |\n")
    assert J.listed_miss(MISSES_ROW, m).startswith("| G3 wrong-temperature")
    m.write_text("| what |\n|---|\n| D3 split C-V | G3 wrong-temperature control | x | y |\n")
    assert J.listed_miss(MISSES_ROW, m) is None
    with pytest.raises(J.CheckError):
        J.listed_miss(MISSES_ROW, tmp_path / "none.md")


def test_g3_report_written():
    """REPORT: each library's figures, the wrong pairings, with the runs."""
    lines = ["G3 timed path (the specification, sections 5.4 and 7): OpenSTA's path delay through",
             f"three {J.CELL} in a chain (A driven, B and C high) with each written library, against",
             "one ngspice transient of the chain of the netlist the library was made from, at the",
             "library's corner temperature; section 7 set-up from tcl/setup_sec7.tcl (input transition",
             "0.05 ns, output load 0.005 pF, ideal wires). Limit 10 % on each edge at the chain input.",
             "Each stage's own 50-50 delay in the chain (sta/ngspice) stands beside the path's, not judged:",
             "the gate is the path's delay.",
             "150 C lies outside the models' -40 to 125 C range: every 150 C run extrapolates the models.",
             "Written by checks/test_g3_path.py."]
    try:
        lines.append(f"ngspice and sta run: {_rel(folder())}")
        for corner, kind in J.LIBRARIES:
            _, temp, _ = sta_for(corner, kind)
            net = _rel(J.netlist_path(kind)) if kind == "extracted" else "the kit's hd SPICE netlist"
            lines += ["", f"{corner} {kind}: {library_header(corner, kind)}",
                      f" against the {kind} chain ({net}) at {temp:g} C:"]
            lines += judge(corner, kind, kind, temp)[3]
        lines += ["", "Wrong pairings. Against the other netlist kind each library must fail on both",
                  "edges. At the other corner's temperature G3 does not catch the error (the chain's",
                  "delay moves by a few % between 100 and 150 C; G2 catches it, in cell_rise and",
                  "cell_fall):"]
        for corner, kind in J.LIBRARIES:
            _, temp, _ = sta_for(corner, kind)
            wrong = _other(J.NETLIST_KINDS, kind)
            lines.append(f"{corner} {kind} against the {wrong} chain at {temp:g} C:")
            lines += judge(corner, kind, wrong, temp)[3]
            wt = J.CORNERS[_other(J.CORNERS, corner)][1]
            lines.append(f"{corner} {kind} against the {kind} chain at {wt:g} C:")
            lines += judge(corner, kind, kind, wt)[3]
    except J.CheckError as e:
        pytest.fail(f"G3 report cannot be written: {e}", pytrace=False)
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
    (folder() / "g3-summary.txt").write_text("\n".join(lines) + "\n")


def test_g3_library_with_another_cell_kind_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    one_cell_kind(J.parse_liberty(lib), lib)
    text = lib.read_text()
    end = text.rindex("}")
    cell = text[text.index(f'  cell ("{J.CELL}")'):end]
    two = planted.write(tmp_path / "two.lib",
                        text[:end] + cell.replace(J.CELL, "sky130_fd_sc_hd__madeup_2", 1) + "}\n",
                        "a second cell kind added to a made-up one-cell library")
    assert len(J.parse_liberty(two).sub("cell")) == 2
    with pytest.raises(J.CheckError, match="more than one"):
        one_cell_kind(J.parse_liberty(two), two)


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


def test_g3_missing_value_fails():
    with pytest.raises(J.CheckError):
        J.g3_judge({"rise": 1e-10}, {"rise": 1e-10, "fall": 1e-10})
    with pytest.raises(J.CheckError):
        J.g3_judge({"rise": 1e-10, "fall": 1e-10}, {"fall": 1e-10})
    with pytest.raises(J.CheckError):
        J.g3_judge({"rise": 1e-10, "fall": float("nan")}, {"rise": 1e-10, "fall": 1e-10})


# ----------------------------------------------------------------------------- input


def _bilinear(pin, kind, s, c):
    return 0.01 + (1 + J.PINS.index(pin)) * 0.1 * s + (1 + J.KINDS.index(kind)) * 2.0 * c + 0.3 * s * c


def test_g3_sta_reads_a_madeup_chain_exactly(tmp_path):
    """Made-up tables exact under bilinear interpolation: the arrival is the sum of the three
    stages, each at the slew the stage before gives and the load of the next pin (its
    rise or fall capacitance) or the output load."""
    caps = {"A": (0.0030, 0.0020), "B": (0.0024, 0.0023), "C": (0.0025, 0.0024)}
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear, caps=caps)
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


def test_g3_setup_file_missing_or_garbled_fails(tmp_path):
    assert J.sec7_values()["output_load"] == 0.005
    with pytest.raises(J.CheckError, match="missing"):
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
        with pytest.raises(J.CheckError):
            J.sec7_values(p)


def test_g3_missing_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.g3_sta(tmp_path / "hd_hot150_plain.lib", tmp_path)


def test_g3_garbled_library_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    t = lib.read_text()
    cut = planted.write(tmp_path / "cut.lib", t[: len(t) // 3], "the library cut at a third of its length")
    with pytest.raises(J.CheckError):
        J.g3_sta(cut, tmp_path)


@pytest.fixture(scope="module")
def madeup_sta_text(tmp_path_factory):
    d = tmp_path_factory.mktemp("g3sta")
    lib = J.write_madeup_lib(d / "m.lib", _bilinear)
    J.g3_sta(lib, d)
    out = (d / "g3_path.log").read_text()
    J.parse_g3_paths(out)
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
    with pytest.raises(J.CheckError, match=match):
        J.parse_g3_paths(bad)


def _chain_output(rise=1.711708e-10, fall=1.636932e-10, low=1.0e-06, high=1.8):
    st = {"rise": (0.5e-10, 0.5e-10, rise - 1e-10), "fall": (0.6e-10, 0.4e-10, fall - 1e-10)}
    out = [f"chain_in_rise       =  {rise:e} targ=  3.7e-10 trig=  2.2e-10",
           f"chain_in_fall       =  {fall:e} targ=  3.2e-09 trig=  3.0e-09"]
    for e in ("rise", "fall"):
        for u, v in zip(J.G3_STAGES, st[e]):
            out.append(f"{u}_in_{e}          =  {v:e} targ=  3.7e-10 trig=  2.2e-10")
    out += [f"out_low_end         =  {low:e}", f"out_high_end        =  {high:e}", "SIMCHECK-END"]
    return "\n".join(out) + "\n"


def test_g3_ngspice_output_read_and_garbled_fails():
    got = J.parse_g3_sim(_chain_output())
    assert got["rise"] == pytest.approx(1.711708e-10) and got["fall"] == pytest.approx(1.636932e-10)
    assert got["stages"][("fall", "u3")] == pytest.approx(1.636932e-10 - 1e-10)
    good = _chain_output()
    bads = {
        "chain delay missing": (good.replace("chain_in_fall       =  1.636932e-10", "chain_in_fall  failed"), "missing"),
        "stage missing": (good.replace("u2_in_rise", "u2_in_ris"), "missing"),
        "stages do not add up": (good.replace("u3_in_rise          =  7.117080e-11", "u3_in_rise          =  8.1e-11"),
                                 "add to"),
        "output not low": (_chain_output(low=0.05), "did not settle"),
        "output not high": (_chain_output(high=1.7), "did not settle"),
        "printed twice": (good + good.splitlines()[0] + "\n", "twice"),
    }
    for what, (text, match) in bads.items():
        assert text != good, what
        with pytest.raises(J.CheckError, match=match):
            J.parse_g3_sim(text)


def test_g3_deck_connects_ports_by_name():
    for kind in J.NETLIST_KINDS:
        try:
            deck = J.g3_deck(kind, 150)
        except J.CheckError as e:
            pytest.fail(f"{kind} chain deck: {e}", pytrace=False)
        path, ports, _ = J.cell_ports(kind)
        assert f'.include "{path}"' in deck
        for k, (a, y) in enumerate((("in", "n1"), ("n1", "n2"), ("n2", "out")), 1):
            line = next(l for l in deck.splitlines() if l.startswith(f"xu{k} "))
            nodes = line.split()[1:-1]
            assert dict(zip(ports, nodes)) == {"A": a, "B": "vpwr", "C": "vpwr", "VGND": "vgnd",
                                               "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Y": y}
        assert "option temp=150" in deck and ".temp 150" in deck
