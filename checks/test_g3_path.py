"""G3, timed path (the specification, sections 5.4 and 7; issue 2, item 8).

Three sky130_fd_sc_hd__nand3_1 in a chain (input A of each driven, B and C tied high). OpenSTA
with lib/hd_hot150_plain.lib and the section 7 set-up (tcl/g3_path.tcl sources
tcl/setup_sec7.tcl: clock period 10 ns, input transition 0.05 ns, output load 0.005 pF, input and
output delay 0, derate 1.0, ideal wires; the ngspice deck takes its input transition and load
from the same file) against one ngspice transient of the whole chain at transistor level at 150 C
(checks/decks/g3_chain.sp), for a rise and a fall at the chain input: within 10 % each.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402

LIB = J.REPO / "lib" / "hd_hot150_plain.lib"


@pytest.fixture(scope="module")
def g3_run():
    try:
        folder = J.run_folder("g3")
        sta = J.g3_sta(LIB, folder)
        sim = J.g3_sim(folder)
        res, ok = J.g3_judge(sim, sta)
        lines = [f"G3 run {folder.relative_to(J.REPO)}: {LIB.relative_to(J.REPO)} "
                 f"(sha256 {J.sha256_file(LIB)[:12]}, savt run {J.savt_runs(LIB)}) against one ngspice transient of the chain at 150 C"]
        for e in ("rise", "fall"):
            rel, eok = res[e]
            lines.append(f"input {e}: sta {sta[e] * 1e12:.2f} ps, ngspice {sim[e] * 1e12:.2f} ps, "
                         f"error {rel * 100:+.2f} %, limit 10 % -> {'pass' if eok else 'FAIL'}")
        lines.append("150 C lies outside the models' -40 to 125 C range: this run extrapolates the models.")
        (folder / "g3-summary.txt").write_text("\n".join(lines) + "\n")
        (J.REPORTS / "g3-timed-path.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return dict(res=res, ok=ok, text="\n".join(lines))
    except J.CheckError as e:
        pytest.fail(f"G3 cannot run: {e}", pytrace=False)


def test_g3_gate(g3_run):
    assert g3_run["ok"], g3_run["text"]


# ----------------------------------------------------------------------------- the judge

SIM = {"rise": 200e-12, "fall": 180e-12}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("f,passes", [(1.1001, False), (0.8999, False), (1.0999, True), (0.9001, True)])
def test_g3_just_past_each_side_on_one_edge(edge, f, passes):
    sta = dict(SIM)
    sta[edge] = SIM[edge] * f
    res, ok = J.g3_judge(SIM, sta)
    assert res[edge][1] is passes and ok is passes
    other = "fall" if edge == "rise" else "rise"
    assert res[other][1]


def test_g3_worst_edge_both_orders():
    for a, b in (("rise", "fall"), ("fall", "rise")):
        sta = {a: SIM[a] * 1.02, b: SIM[b] * 1.08}
        res, _ = J.g3_judge(SIM, sta)
        items = [(e, res[e][0]) for e in (a, b)]
        assert J.worst(items, key=lambda x: abs(x[1]))[0] == b
        assert J.worst(list(reversed(items)), key=lambda x: abs(x[1]))[0] == b


def test_g3_missing_value_fails():
    with pytest.raises(J.CheckError):
        J.g3_judge({"rise": 1e-10}, {"rise": 1e-10, "fall": 1e-10})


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
            t += _bilinear("A", f"cell_{out}", slew, load)
            slew = _bilinear("A", f"{out}_transition", slew, load)
            y = out
        assert got[edge] * 1e9 == pytest.approx(t, abs=2e-7), edge


def test_g3_setup_file_missing_or_garbled_fails(tmp_path):
    assert J.sec7_values()["output_load"] == 0.005
    with pytest.raises(J.CheckError, match="missing"):
        J.sec7_values(tmp_path / "setup_sec7.tcl")
    text = J.SEC7_TCL.read_text()
    for n, bad in enumerate((re.sub(r"set sec7_output_load\s+\S+", "set sec7_output_load 0.05", text),
                             re.sub(r"set sec7_input_transition\s+\S+", "set sec7_input_transition 0.o5", text),
                             text.replace("set sec7_derate", "set derate"))):
        assert bad != text
        p = tmp_path / f"s{n}.tcl"
        p.write_text(bad)
        with pytest.raises(J.CheckError):
            J.sec7_values(p)


def test_g3_missing_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.g3_sta(tmp_path / "hd_hot150_plain.lib", tmp_path)


def test_g3_garbled_library_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    t = lib.read_text()
    lib.write_text(t[: len(t) // 3])
    with pytest.raises(J.CheckError):
        J.g3_sta(lib, tmp_path)


def test_g3_garbled_sta_output_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", _bilinear)
    J.g3_sta(lib, tmp_path)
    text = (tmp_path / "g3_path.log").read_text()
    J.parse_g3_sta(text)
    fall_part = text.index("SIMCHECK-REPORT fall")
    with pytest.raises(J.CheckError, match="no path report"):
        J.parse_g3_sta(text[:fall_part])
    with pytest.raises(J.CheckError, match="reaches out"):
        J.parse_g3_sta(text.replace(" v out (out)", " ^ out (out)", 1))
    with pytest.raises(J.CheckError):
        J.parse_g3_sta(text.replace("data arrival time", "data arrival tmie"))
    k = text.index("data arrival time")
    line_start = text.rindex("\n", 0, k) + 1
    garbled = text[:line_start] + "   9.9999999   data arrival time" + text[text.index("\n", k):]
    with pytest.raises(J.CheckError, match="is not the arrival"):
        J.parse_g3_sta(garbled)


def test_g3_garbled_ngspice_output_fails():
    out = ("chain_in_rise       =  1.711708e-10 targ=  3.7e-10 trig=  2.2e-10\n"
           "chain_in_fall       =  1.636932e-10 targ=  3.2e-09 trig=  3.0e-09\n"
           "out_low_end         =  1.0e-06\nout_high_end        =  1.8\n")
    names = ["chain_in_rise", "chain_in_fall", "out_low_end", "out_high_end"]
    assert len(J.parse_meas(out, names)) == 4
    with pytest.raises(J.CheckError, match="missing"):
        J.parse_meas(out.replace("chain_in_fall       =  1.636932e-10", "chain_in_fall  failed"), names)
