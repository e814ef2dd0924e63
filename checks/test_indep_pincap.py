"""Independent input pin capacitance (the specification, section 4.4; issue 2, item 7).

savt's written capacitance, rise_capacitance and fall_capacitance of A, B, C of
sky130_fd_sc_hd__nand3_1 (plain netlist; lib/hd_hot150_plain.lib at 150 C and
lib/hd_tt100_plain.lib at 100 C) against the checks' own figure by another method
(checks/decks/pincap_ac.sp): the small-signal input capacitance from an AC analysis at 1 Hz at
each input voltage from 0 to 1.8 V in 2 mV steps (other inputs high), integrated over the
input voltage and divided by the supply. That is the charge one full input swing moves between
the two steady states, over the supply.

Tolerances (judge_sim.PINCAP_REL_*) and why:
- rise_capacitance within 0.5 %. A rising input starts from the steady state with the output
  high and, once settled, ends in the one with the output low, so its charge is the
  steady-state difference this check integrates. test_tolerances_leave_room_for_the_edges
  measures it in every run with the checks' own transient deck and requires agreement within a
  third of the bound (run pincap-150C-20261217-071116-29234: -0.08 % on each pin). A factor 2 is
  far outside; a rise/fall swap is caught wherever savt's rise and fall differ by more than
  about 0.5 % (the same run: the falling edge differs from the rising one by 0.9-1.1 % on B and
  C, by 0.001 % on A, where a swap is not observable and changes no timing).
- fall_capacitance within 3 %. After a falling input the cell's floating internal nodes charge
  only through sub-threshold current and are still short of their steady state when the next
  edge starts, so the falling edge's charge falls short of the steady-state difference by an
  amount that depends on how long the edge is held (the same run, 2 ns hold at 150 C: -0.92 %
  on B, -1.06 % on C; the test requires under half the bound).
- capacitance (the mean of the two) within 2 %: half of the falling edge's shortfall and more.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402

CASES = {"hot150": (J.REPO / "lib" / "hd_hot150_plain.lib", 150),
         "tt100": (J.REPO / "lib" / "hd_tt100_plain.lib", 100)}


_OWN = {}


def own_ac(temp):
    """The checks' own AC figure at a temperature, run once per session: (folder, {pin: F})."""
    if temp not in _OWN:
        folder = J.run_folder(f"pincap-{temp}C")
        _OWN[temp] = (folder, J.pincap_sim(folder, temp))
    return _OWN[temp]


@pytest.mark.parametrize("corner", ["hot150", "tt100"])
def test_pin_capacitance_against_own_measurement(corner):
    path, temp = CASES[corner]
    try:
        lib = J.parse_liberty(path)
        if abs(J.nom_temperature(lib) - temp) > 1e-9:
            raise J.CheckError(f"{path}: nom_temperature is not {temp}")
        written = J.pin_caps(lib)
        folder, mine = own_ac(temp)
        res = J.pincap_judge(written, mine)
    except J.CheckError as e:
        pytest.fail(f"pin capacitance check ({corner}) cannot run: {e}", pytrace=False)
    lines = [f"pin capacitance, own run {folder.relative_to(J.REPO)} at {temp} C against "
             f"{path.relative_to(J.REPO)} (sha256 {J.sha256_file(path)[:12]}, savt run {J.savt_runs(path)})"]
    for pin, key, w, m, rel, lim, ok in res:
        lines.append(f"  {pin} {key:17s} savt {w * 1e15:.5f} fF, own {m * 1e15:.5f} fF, "
                     f"{rel * 100:+.3f} % (limit {lim * 100:.1f} %) -> {'pass' if ok else 'FAIL'}")
    (folder / "pincap-summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    assert all(r[6] for r in res), "\n".join(lines)


# ----------------------------------------------------------------------------- the judge

MINE = {"A": 2.16e-15, "B": 2.14e-15, "C": 2.13e-15}


def _written(**change):
    w = {p: {"rise_capacitance": MINE[p], "fall_capacitance": MINE[p] * 0.98,
             "capacitance": MINE[p] * 0.99} for p in J.PINS}
    for k, v in change.items():
        pin, key = k.split("__")
        w[pin][key] = v
    return w


def _ok(res, pin, key):
    return next(r[6] for r in res if r[0] == pin and r[1] == key)


def test_pincap_base_passes():
    assert all(r[6] for r in J.pincap_judge(_written(), MINE))


@pytest.mark.parametrize("key,lim", [("rise_capacitance", J.PINCAP_REL_RISE),
                                     ("fall_capacitance", J.PINCAP_REL_FALL),
                                     ("capacitance", J.PINCAP_REL_CAP)])
@pytest.mark.parametrize("f,passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_pincap_just_past_each_side_on_one_pin(key, lim, f, passes):
    w = _written(**{f"B__{key}": MINE["B"] * (1 + f * lim)})
    res = J.pincap_judge(w, MINE)
    assert _ok(res, "B", key) is passes
    assert all(r[6] for r in res if not (r[0] == "B" and r[1] == key))


def test_pincap_factor_two_caught():
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        for f in (2.0, 0.5):
            w = _written(**{f"C__{key}": MINE["C"] * f})
            assert not _ok(J.pincap_judge(w, MINE), "C", key)


def test_pincap_rise_fall_swap_caught():
    w = _written()
    w["B"]["rise_capacitance"], w["B"]["fall_capacitance"] = w["B"]["fall_capacitance"], w["B"]["rise_capacitance"]
    res = J.pincap_judge(w, MINE)
    assert not _ok(res, "B", "rise_capacitance")


def test_pincap_missing_pin_fails():
    w = _written()
    del w["C"]
    with pytest.raises(J.CheckError):
        J.pincap_judge(w, MINE)


# ----------------------------------------------------------------------------- input


def _deck_output(nsteps=4, cs=(2.0, 3.0), low=1.8, high=0.0):
    lines = [f"SIMCHECK-Y-LOW {low} {low} {low}"]
    for k in range(nsteps + 1):
        v = 1.8 * k / nsteps
        c = (cs[0] + (cs[1] - cs[0]) * k / nsteps) * 1e-15
        lines.append(f"SIMCHECK-C {v:.6e} {c:.6e} {c:.6e} {c:.6e}")
    lines.append(f"SIMCHECK-Y-HIGH {high} {high} {high}")
    return "\n".join(lines) + "\n"


def test_pincap_parse_integrates():
    caps = J.parse_pincap(_deck_output(), 4)
    assert caps["A"] == pytest.approx(2.5e-15)  # a straight line from 2 to 3 fF


def test_pincap_garbled_output_fails():
    good = _deck_output()
    for bad in (good.replace("SIMCHECK-C 9.000000e-01", "SIMCHECK-C 9.00000x-01"),
                "\n".join(l for l in good.splitlines() if "SIMCHECK-C 1.800000e+00" not in l),
                good.replace("SIMCHECK-Y-HIGH", "SIMCHECK-Y-HIHG"),
                _deck_output(high=0.9),
                _deck_output(cs=(2.0, -1.0))):
        with pytest.raises(J.CheckError):
            J.parse_pincap(bad, 4)


def test_pincap_missing_library_fails(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.pin_caps(J.parse_liberty(tmp_path / "hd_hot150_plain.lib"))


def test_pincap_garbled_library_fails(tmp_path):
    lib = J.write_madeup_lib(tmp_path / "m.lib", lambda p, k, s, c: 0.1)
    text = lib.read_text()
    for n, bad in enumerate((text.replace("rise_capacitance", "rise_capacitence", 1),
                             text.replace("fall_capacitance : ", "fall_capacitance : x", 1),
                             text.replace("capacitive_load_unit (1.0, \"pf\");", ""))):
        p = tmp_path / f"b{n}.lib"
        p.write_text(bad)
        with pytest.raises(J.CheckError):
            J.pin_caps(J.parse_liberty(p))


def test_tolerances_leave_room_for_the_edges():
    """The reason for the bounds, measured in this run at 150 C with the checks' own transient
    deck (checks/decks/pincap_tran.sp; fastest grid slew 0.01 ns, lightest load 0.0005 pF, each
    edge held 2 ns): the rising edge's charge agrees with the AC figure within a third of the
    rise bound, and the falling edge's shortfall stays under half of the fall bound."""
    try:
        folder, mine = own_ac(150)
        tran = J.pincap_tran(folder, 150, 2.0)
    except J.CheckError as e:
        pytest.fail(f"cannot run: {e}", pytrace=False)
    lines = [f"edges against the AC figure, run {folder.relative_to(J.REPO)}, 150 C, hold 2 ns:"]
    for pin in J.PINS:
        r, f = tran[pin]
        dr, df = r / mine[pin] - 1, f / mine[pin] - 1
        lines.append(f"  {pin}: AC {mine[pin] * 1e15:.5f} fF, rising edge {dr * 100:+.3f} %, "
                     f"falling edge {df * 100:+.3f} %")
        assert abs(dr) < J.PINCAP_REL_RISE / 3, lines
        assert abs(df) < J.PINCAP_REL_FALL / 2, lines
    (folder / "pincap-edges.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
