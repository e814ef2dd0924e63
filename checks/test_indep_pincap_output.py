"""Independent capacitance of an output pin (the specification, section 4.4: an output whose kit
Liberty writes a pin capacitance, einvp_2's Z, gets its own measured capacitance), judged by
checks/judge_pincap.py with the input pins (checks/test_indep_pincap.py judges every written
library; this file holds the output's own rules and planted cases).

What is judged (judge_pincap's docstring): the kit's tt_100C_1v80 pin group of the output says
whether it is measured (kit_output_cap); a measured output must carry capacitance,
rise_capacitance and fall_capacitance, an output the kit writes none on must carry none
(presence). The output is measured in every state in which the written three_state releases it
(einvp_2: TE=0 with A=0 and with A=1) on its own source: the AC sweep, and the rising and
falling edges at the cell's fastest slew with the charge counted beyond the released output's
steady leakage. Judged within 0.5 % (judge_pincap.REL, the pins' bound): rise_capacitance against
the greatest settled rising edge over the states, fall_capacitance against the greatest settled
falling edge, capacitance against their mean.

The planted cases are changed copies of the written hot150 plain library, whose first line says
that they are a deliberate test bug. They are planted on the library as savt writes it where
its einvp_2 Z carries the three values. Where it carries none (savt's libraries before the
output's capacitance was written), they are planted on a stand-in: a copy of that library with Z's
three values written from this session's own figures (standin(); its first line says so).
On the stand-in, "the unchanged copy passes" shows only that the planting and the judging agree
with the own figures, not that savt's values do: savt's values are judged by
test_indep_pincap.py on every written library.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from shared.liberty import parse_liberty  # noqa: E402
from shared.liberty_tables import lib_units  # noqa: E402
from shared.tools import CheckError  # noqa: E402
import judge_pincap as P  # noqa: E402
import planted  # noqa: E402
import test_indep_pincap as T  # noqa: E402
from conftest import CORNERS, KINDS, LIB  # noqa: E402

ZCELL = "sky130_fd_sc_hd__einvp_2"
YCELL = "sky130_fd_sc_hd__nand3_1"
Z = "Z"
ORDER = ("capacitance", "rise_capacitance", "fall_capacitance")   # as section 4.4's form writes them
PERCELL = [LIB / c / k / f"{ZCELL}.lib" for c in CORNERS for k in KINDS]
PERCELL_IDS = [f"{c}-{k}" for c in CORNERS for k in KINDS]


# ----------------------------------------------------------------------------- the stand-in


def _own_z(base):
    """The Own of einvp_2 from the session's verdict of the written library base."""
    v = T.verdict(base)
    c = next((c for c in v.cells if c.cell == ZCELL), None)
    if c is None or c.own is None or Z not in c.own.pins():
        pytest.fail(f"{base.name}: no own figure of {ZCELL} {Z}: "
                    + "; ".join(c.problems if c else ["the cell is not in the library"]), pytrace=False)
    return c.own


def standin(base, folder):
    """(library path, what its Z values are): base itself where its einvp_2 Z carries the three
    values; where it carries none, a copy of base in folder with Z's capacitance,
    rise_capacitance and fall_capacitance written after its direction line from the session's
    own figures (the settled edges' greatest, their mean)."""
    if not Path(base).is_file():
        pytest.fail(f"{base}: library not written (run `make all` first)", pytrace=False)
    own = _own_z(base)
    _, cells, _ = P.read_library(base, T.where_of(base)[0])
    w = cells.get(ZCELL)
    if isinstance(w, CheckError) or w is None:
        pytest.fail(f"{base}: {ZCELL} cannot be read: {w}", pytrace=False)
    if all(k in w.out_caps for k in P.KEYS):
        return Path(base), "savt's written values"
    if w.out_caps:
        pytest.fail(f"{base}: {ZCELL} {Z} carries {sorted(w.out_caps)} only", pytrace=False)
    figs = own.figures(Z)
    _, cunit = lib_units(parse_liberty(base))
    vals = {k: P.greatest(figs[k])[1] / cunit for k in P.KEYS}
    text = Path(base).read_text()
    a, b = T._pin_span(text, ZCELL, Z)
    seg, n = re.subn(r'(\n([ \t]*)direction\s*:\s*"?output"?\s*;)',
                     lambda m: m.group(1) + "".join(f"\n{m.group(2)}{k} : {vals[k]:.10f};" for k in ORDER),
                     text[a:b], count=1)
    assert n == 1, f"{base}: no direction line in {ZCELL} {Z}"
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / Path(base).name
    path.write_text(planted.comment(path, f"copy of {Path(base).name} with {ZCELL} {Z}'s capacitance "
                                          f"written from the checks' own figures (a stand-in, no test bug)")
                    + "\n" + text[:a] + seg + text[b:])
    return path, "the checks' own figures (stand-in)"


@pytest.fixture
def zlib(tmp_path):
    """(base, library to plant on) of the written hot150 plain library."""
    base = T._base()
    path, what = standin(base, tmp_path / "standin")
    print(f"{ZCELL} {Z} values: {what}")
    return base, path


def _zrows(v, cell=ZCELL, pin=Z):
    c = next(c for c in v.cells if c.cell == cell)
    return {r.key: r for r in c.rows if r.pin == pin}


def _set(key, value_pf, cell=ZCELL, pin=Z):
    return lambda t: T._in_pin(t, cell, pin, key, lambda v: f"{value_pf:.10f}")


def _written_pf(path, key):
    t = Path(path).read_text()
    a, b = T._pin_span(t, ZCELL, Z)
    return float(re.search(rf"\n\s*{key}\s*:\s*([^;]*);", t[a:b]).group(1))


def _plant_z(tmp_path, lib, fn, what):
    Path(tmp_path).mkdir(parents=True, exist_ok=True)
    return T._plant(tmp_path, lib, fn, what)


# ----------------------------------------------------------------------------- the library


def test_z_unchanged_passes(zlib):
    """The library to plant on, unchanged: passes, with Z's three rows judged (on the stand-in,
    written from the own figures: module text)."""
    base, lib = zlib
    v = T._judge_copy(lib, base)
    lines = P.report_lines(v)
    print("\n".join(lines))
    assert v.ok, "\n".join(v.failures())
    assert sorted(_zrows(v)) == sorted(P.KEYS)


@pytest.mark.parametrize("key", P.KEYS)
@pytest.mark.parametrize("f", [2.0, 0.5])
def test_z_value_doubled_or_halved_fails_alone(tmp_path, zlib, key, f):
    base, lib = zlib
    p = _plant_z(tmp_path, lib, _set(key, _written_pf(lib, key) * f), f"{ZCELL} {Z} {key} times {f}")
    v = T._judge_copy(p, base)
    assert not v.ok and T._failing(v) == [(ZCELL, Z, key)], T._failing(v)


@pytest.mark.parametrize("f", [2.0, 0.5])
def test_z_capacitance_doubled_or_halved_fails(tmp_path, zlib, f):
    """All three of Z's values times f: Z's three rows fail, nothing else."""
    base, lib = zlib

    def plant(t):
        for key in P.KEYS:
            t = _set(key, _written_pf(lib, key) * f)(t)
        return t
    p = _plant_z(tmp_path, lib, plant, f"{ZCELL} {Z} capacitance, rise and fall times {f}")
    v = T._judge_copy(p, base)
    assert sorted(T._failing(v)) == sorted((ZCELL, Z, k) for k in P.KEYS), T._failing(v)


@pytest.mark.parametrize("key", P.KEYS)
@pytest.mark.parametrize("f,passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_z_just_past_each_side(tmp_path, zlib, key, f, passes):
    """One of Z's values at the own figure times 1 + f x the bound: just within passes, just past
    fails; every other value of every cell passes (one pin failing fails the library)."""
    base, lib = zlib
    r = _zrows(T._judge_copy(lib, base))[key]
    _, cunit = lib_units(parse_liberty(base))
    p = _plant_z(tmp_path, lib, _set(key, r.greatest * (1 + f * P.REL[key]) / cunit),
                 f"{ZCELL} {Z} {key} at the own figure times 1 {f:+g} x the bound")
    v = T._judge_copy(p, base)
    assert T._failing(v) == ([] if passes else [(ZCELL, Z, key)]), T._failing(v)
    assert v.ok is passes


@pytest.mark.parametrize("key", list(P.KEYS) + ["all"])
def test_z_value_removed_fails_naming_the_line(tmp_path, zlib, key):
    """One of Z's values, or all three, removed: einvp_2 fails, naming the file and line of Z's
    pin group; its input pins and the other cells are still judged and pass."""
    base, lib = zlib

    def plant(t):
        for k in (P.KEYS if key == "all" else (key,)):
            t = T._drop_in_pin(t, ZCELL, Z, k)
        return t
    p = _plant_z(tmp_path, lib, plant, f"{ZCELL} {Z} {key} removed")
    v = T._judge_copy(p, base)
    bad = T._failing(v)
    assert bad and all(b[:2] == (ZCELL, "-") for b in bad), bad
    assert all(re.search(rf"{re.escape(p.name)}:\d+: {ZCELL} output {Z} has no ", b[2]) for b in bad), bad
    assert len(bad) == (3 if key == "all" else 1), bad
    c = next(c for c in v.cells if c.cell == ZCELL)
    assert c.rows and all(r.ok for r in c.rows) and Z not in {r.pin for r in c.rows}
    assert all(x.ok for x in v.cells if x.cell != ZCELL)


@pytest.mark.parametrize("key", P.KEYS)
def test_capacitance_added_on_nand3_1_y_fails(tmp_path, zlib, key):
    """nand3_1's Y, on which the kit writes no capacitance, given one: nand3_1 fails, naming the
    line of the value written; every other cell passes."""
    base, lib = zlib

    def plant(t):
        a, b = T._pin_span(t, YCELL, "Y")
        seg, n = re.subn(r'(\n([ \t]*)direction\s*:\s*"?output"?\s*;)',
                         lambda m: f"{m.group(1)}\n{m.group(2)}{key} : 0.0025430000;", t[a:b], count=1)
        assert n == 1
        return t[:a] + seg + t[b:]
    p = _plant_z(tmp_path, lib, plant, f"{YCELL} Y given {key} 0.002543")
    v = T._judge_copy(p, base)
    bad = T._failing(v)
    assert len(bad) == 1 and bad[0][:2] == (YCELL, "-"), bad
    assert re.match(rf"{re.escape(str(p))}:\d+: {YCELL} output Y writes {key}; ", bad[0][2]), bad
    assert all(x.ok for x in v.cells if x.cell != YCELL)


def test_z_not_released_fails(tmp_path, zlib):
    """einvp_2's three_state written as (TE): the copies that should hold Z released drive it
    (TE=1), and its source draws the driver's current at the end opposite the driven level:
    einvp_2 fails, naming the copy; the other cells pass (one ngspice run)."""
    base, lib = zlib

    def plant(t):
        a, b = T._span(t, "cell", ZCELL)
        seg, n = re.subn(r'(three_state\s*:\s*)"[^"]*"', r'\1"(TE)"', t[a:b], count=1)
        assert n == 1
        return t[:a] + seg + t[b:]
    p = _plant_z(tmp_path, lib, plant, f"{ZCELL} three_state (TE') written as (TE)")
    v = T._judge_copy(p, base)
    bad = T._failing(v)
    print(bad)
    assert bad and all(b[0] == ZCELL for b in bad), bad
    assert any(re.search(rf"output {Z}, A=[01],TE=1\): its source draws .* beyond", b[2]) for b in bad), bad
    assert all(x.ok for x in v.cells if x.cell != ZCELL)


# ----------------------------------------------------------------------------- rise/fall swap


def _swap(t):
    a, b = T._pin_span(t, ZCELL, Z)
    seg = t[a:b]
    r = re.search(r"\n\s*rise_capacitance\s*:\s*([^;]*);", seg).group(1)
    f = re.search(r"\n\s*fall_capacitance\s*:\s*([^;]*);", seg).group(1)
    seg = re.sub(r"(\n\s*rise_capacitance\s*:\s*)[^;]*;", lambda m: m.group(1) + f + ";", seg, count=1)
    seg = re.sub(r"(\n\s*fall_capacitance\s*:\s*)[^;]*;", lambda m: m.group(1) + r + ";", seg, count=1)
    return t[:a] + seg + t[b:]


@pytest.mark.parametrize("base", PERCELL, ids=PERCELL_IDS)
def test_z_swap_on_each_netlist_and_corner(tmp_path, base):
    """Z's rise and fall swapped on einvp_2's per-cell library (savt's values, or the stand-in
    of the module text) fails wherever a swapped value lies past the bound of the other edge's
    own figure. Released, Z's settled edges differ (rise and fall move different charges beyond
    the steady leakage, judge_pincap's docstring): in the greatest state (A=0) on the plain
    netlist by 0.62 % at 150 C and 0.57 % at 100 C (run work/checks/pincap-20261218-012514-1390):
    a swap of values at the own figures shows there; on the extracted netlist by 0.13 %, within
    the bound: there such a swap stays inside it, and the swap is shown on a planted copy whose
    rise and fall differ by more (test_z_swap_caught_where_planted)."""
    lib, what = standin(base, tmp_path / "standin")
    own = _own_z(base).figures(Z)
    r, f = P.greatest(own["rise_capacitance"])[1], P.greatest(own["fall_capacitance"])[1]
    p = _plant_z(tmp_path, lib, _swap, f"{ZCELL} {Z} rise_capacitance and fall_capacitance swapped")
    v = T._judge_copy(p, base)
    rows = _zrows(v)
    w_r, w_f = rows["rise_capacitance"].written, rows["fall_capacitance"].written
    print(f"{base.relative_to(LIB)} ({what}): own rise {r * 1e15:.5f} fF, fall {f * 1e15:.5f} fF "
          f"({(f / r - 1) * 100:+.3f} %); swapped: rise {(w_r / r - 1) * 100:+.3f} %, fall "
          f"{(w_f / f - 1) * 100:+.3f} % -> {'caught' if not v.ok else 'passes'}")
    past = abs(w_r / r - 1) > P.REL["rise_capacitance"] or abs(w_f / f - 1) > P.REL["fall_capacitance"]
    assert (not v.ok) is past
    if base == LIB / "hot150" / "plain" / f"{ZCELL}.lib" and what != "savt's written values":
        assert past, "the own rise and fall of the plain netlist at 150 C no longer differ past the bound"


def test_z_swap_caught_where_planted(tmp_path, zlib):
    """Where the written rise and fall differ by more than the bound (fall 2.4 x the bound below
    the own figure, rise at it): the copy fails on fall_capacitance alone; swapped, it fails on
    rise_capacitance: the swap shows."""
    base, lib = zlib
    rows = _zrows(T._judge_copy(lib, base))
    _, cunit = lib_units(parse_liberty(base))
    g_r, g_f = rows["rise_capacitance"].greatest, rows["fall_capacitance"].greatest

    def plant(t):
        t = _set("rise_capacitance", g_r / cunit)(t)
        return _set("fall_capacitance", g_f * (1 - 2.4 * P.REL["fall_capacitance"]) / cunit)(t)
    p = _plant_z(tmp_path, lib, plant, f"{ZCELL} {Z} fall_capacitance 2.4 x the bound below the own figure")
    assert T._failing(T._judge_copy(p, base)) == [(ZCELL, Z, "fall_capacitance")]
    q = _plant_z(tmp_path / "swapped", p, _swap, f"{ZCELL} {Z} the same, rise and fall swapped")
    bad = T._failing(T._judge_copy(q, base))
    assert (ZCELL, Z, "rise_capacitance") in bad and all(b[:2] == (ZCELL, Z) for b in bad), bad


def test_z_report_lines(zlib):
    """The report's lines of einvp_2: Z's AC states, each state's release currents and settled
    edges, the kit's 0.002543 pF as a reference line (not a gate), and Z's three rows."""
    base, lib = zlib
    lines = P.report_lines(T._judge_copy(lib, base))
    text = "\n".join(lines)
    print(text)
    assert re.search(r"\n    Z states \(AC\): A=0,TE=0 [\d.]+ fF, A=1,TE=0 [\d.]+ fF", text)
    assert len(re.findall(r"\n      A=[01],TE=0: output released .* settled edges \(judged\) rise", text)) == 2
    assert re.search(r"\n    Z reference \(not a gate\): own capacitance [\d.]+ fF \(mean of rise A=[01],TE=0 "
                     r"and fall A=[01],TE=0\) against the kit's tt_100C_1v80 capacitance 2\.54300 fF "
                     r"\(\$PDK_ROOT/sky130A/\S+sky130_fd_sc_hd__tt_100C_1v80\.lib:\d+\): [-+][\d.]+ %", text)
    assert all(re.search(rf"\n    Z {k}: savt [\d.]+ fF, own greatest .* -> pass", text) for k in P.KEYS)


# ----------------------------------------------------------------------------- the parts


def test_kit_output_capacitance():
    """The kit's word on the outputs: einvp_2's Z has 0.002543 pF (named by $PDK_ROOT, not the
    machine's kit path); nand3_1's Y has none; a cell or pin the kit lacks is an error."""
    got = P.kit_output_cap(ZCELL, Z)
    assert got[0] == pytest.approx(2.543e-15, rel=1e-9)
    assert re.match(r"\$PDK_ROOT/sky130A/libs\.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80\.lib:\d+$", got[1])
    assert P.kit_output_cap(YCELL, "Y") is None
    with pytest.raises(CheckError, match="cells named"):
        P.kit_output_cap("sky130_fd_sc_hd__nokit_1", "Y")
    with pytest.raises(CheckError, match="pins named"):
        P.kit_output_cap(ZCELL, "Y")


def _wcell(kit_cap, out_caps, three_state="(TE')", inputs=("A", "TE")):
    w = P.WrittenCell(ZCELL, "made-up:1", tuple(inputs), Z, ("(!A)", "made-up:2"),
                      None if three_state is None else (three_state, "made-up:3"), out_where="made-up:4",
                      kit_cap=kit_cap)
    w.out_caps = dict(out_caps)
    w.out_lines = {k: f"made-up:{10 + i}" for i, k in enumerate(out_caps)}
    return w


KIT = (2.543e-15, "kit:1")
FULL = {"rise_capacitance": 3.6e-15, "fall_capacitance": 3.6e-15, "capacitance": 3.6e-15}


def test_presence_rules():
    assert P.presence(_wcell(KIT, FULL)) == []
    for k in P.KEYS:
        got = P.presence(_wcell(KIT, {x: v for x, v in FULL.items() if x != k}))
        assert len(got) == 1 and got[0].startswith(f"made-up:4: {ZCELL} output Z has no {k} ") and "kit:1" in got[0]
    assert len(P.presence(_wcell(KIT, {}))) == 3
    assert P.presence(_wcell(None, {})) == []
    for k in P.KEYS:
        got = P.presence(_wcell(None, {k: 1e-15}))
        assert len(got) == 1 and re.match(rf"made-up:10: {ZCELL} output Z writes {k}; ", got[0]), got


def test_output_copies_from_the_written_three_state():
    """The output's copies: every input assignment the written three_state releases it in;
    none where the kit writes no capacitance; a measured output released in no state fails."""
    out = [cp for cp in P.copies(_wcell(KIT, FULL)) if cp.output]
    assert [(cp.pin, cp.state_name(), cp.low, cp.high, cp.pull) for cp in out] == [
        ("Z", "A=0,TE=0", "Z", "Z", None), ("Z", "A=1,TE=0", "Z", "Z", None)]
    assert [cp.state_name() for cp in P.copies(_wcell(KIT, FULL, "(TE)")) if cp.output] == ["A=0,TE=1", "A=1,TE=1"]
    assert not any(cp.output for cp in P.copies(_wcell(None, {})))
    w = P.WrittenCell(ZCELL, "made-up:1", ("A",), Z, ("(!A)", "made-up:2"), None, out_where="made-up:4", kit_cap=KIT)
    with pytest.raises(CheckError, match="made-up:4: .* releases it in no state"):
        P.copies(w)


ZCPS = [P.Copy("A", (("TE", 1),), "1", "0"), P.Copy("Z", (("A", 0), ("TE", 0)), "Z", "Z", None, True)]


def _zout(lo, hi, n=900):
    lines = [f"SIMCHECK-OUT-LOW 1.8 {lo!r}"]
    lines += [f"SIMCHECK-C {1.8 * k / n:.6e} 3.0e-15 3.6e-15" for k in range(n + 1)]
    lines.append(f"SIMCHECK-OUT-HIGH 0.0 {hi!r}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("sign", [1, -1])
def test_release_current_just_past_each_side(end, sign):
    """An output copy's source current at an end of the sweep: within ILEAK passes (its AC
    figure read), just past fails naming the copy."""
    for f, ok in ((0.999, True), (1.001, False)):
        i = sign * f * P.ILEAK
        text = _zout(i if end == "low" else 3e-10, i if end == "high" else 3e-10)
        if ok:
            caps, levels, _ = P.parse_ac(text, ZCPS)
            assert caps[1] == pytest.approx(3.6e-15)
        else:
            with pytest.raises(CheckError, match=rf"copy 2 \(output Z, A=0,TE=0\): its source draws .* at the {end} end"):
                P.parse_ac(text, ZCPS)


def _edges(r_early, r_last, f_early=1.0, f_last=1.0):
    ws = P.windows()
    e = {w: (3.6e-15, 3.6e-15) for w in ws}
    e[ws[-3]] = (r_early * 3.6e-15, f_early * 3.6e-15)
    e[ws[-1]] = (r_last * 3.6e-15, f_last * 3.6e-15)
    return {0: {w: (1.0, 1.0) for w in ws}, 1: e}


def test_settled_edge_just_past_each_side():
    """An output copy's edge within SETTLE from a quarter of the hold to the hold passes, just
    past fails; a charge not positive fails; an input copy's edges are not held to it."""
    for d in (1, -1):
        P.settle_problems(ZCPS, _edges(1 + d * 0.999 * P.SETTLE, 1.0))
        P.settle_problems(ZCPS, _edges(1.0, 1.0, 1 + d * 0.999 * P.SETTLE, 1.0))
        with pytest.raises(CheckError, match="rising edge .* not settled"):
            P.settle_problems(ZCPS, _edges(1 + d * 1.001 * P.SETTLE, 1.0))
        with pytest.raises(CheckError, match="falling edge .* not settled"):
            P.settle_problems(ZCPS, _edges(1.0, 1.0, 1 + d * 1.001 * P.SETTLE, 1.0))
    with pytest.raises(CheckError, match="not settled"):
        P.settle_problems(ZCPS, _edges(-1.0, -1.0))
    e = _edges(1.0, 1.0)
    e[0] = {w: (0.0, 5.0) for w in e[0]}
    P.settle_problems(ZCPS, e)


def test_key_states_judged_per_key():
    """A released output's figures differ by key: rise against the rising edges' greatest, fall
    against the falling edges', capacitance against their mean; one pin failing among passing
    ones fails that row alone."""
    own = {"A": {"TE=1": 4.3e-15},
           Z: P.KeyStates(rise_capacitance={"s0": 3.62e-15, "s1": 2.83e-15},
                          fall_capacitance={"s0": 3.60e-15, "s1": 2.85e-15},
                          capacitance={"mean": 3.61e-15})}
    a = {k: 4.3e-15 for k in P.KEYS}
    ok = {"rise_capacitance": 3.62e-15, "fall_capacitance": 3.60e-15, "capacitance": 3.61e-15}
    res = P.judge_values("c", {"A": a, Z: ok}, own)
    assert all(r.ok for r in res)
    zr = {r.key: r for r in res if r.pin == Z}
    assert (zr["rise_capacitance"].greatest, zr["fall_capacitance"].greatest) == (3.62e-15, 3.60e-15)
    assert zr["rise_capacitance"].state == "s0" and zr["capacitance"].nstates == 1
    for key in P.KEYS:
        for f, passes in ((1.001, False), (-1.001, False), (0.999, True), (-0.999, True)):
            w = dict(ok)
            w[key] = ok[key] * (1 + f * P.REL[key])
            res = P.judge_values("c", {"A": a, Z: w}, own)
            assert [(r.pin, r.key) for r in res if not r.ok] == ([] if passes else [(Z, key)])
    swapped = dict(ok, rise_capacitance=2.0e-15, fall_capacitance=3.62e-15)
    assert not all(r.ok for r in P.judge_values("c", {"A": a, Z: swapped}, own))


def _own(edges):
    cps = [ZCPS[0], ZCPS[1], P.Copy("Z", (("A", 1), ("TE", 0)), "Z", "Z", None, True)]
    ws = P.windows()
    ac = {0: 4.3e-15, 1: 3.607e-15, 2: 2.835e-15}
    eds = {0: {w: (4.3e-15, 4.3e-15) for w in ws}}
    for i, (r, f) in enumerate(edges, 1):
        eds[i] = {w: (r, f) for w in ws}
    return P.Own(ZCELL, "plain", 150.0, Path("made-up.sp"), cps, ac, {}, eds)


def test_output_rows_only_with_all_three_written():
    """judge_cell gives Z's rows where the output carries all three values, against the greatest
    settled edges (the AC figure is not judged); with one missing, no Z row (presence() fails
    the cell)."""
    own = _own([(3.621e-15, 3.599e-15), (2.829e-15, 2.848e-15)])
    fig = own.figures(Z)
    assert fig["capacitance"] == {"mean of rise A=0,TE=0 and fall A=0,TE=0": pytest.approx(3.610e-15)}
    w = _wcell(KIT, {"rise_capacitance": 3.621e-15, "fall_capacitance": 3.599e-15, "capacitance": 3.610e-15})
    w.caps = {"A": {k: 4.3e-15 for k in P.KEYS}}
    rows = P.judge_cell(w, own)
    assert all(r.ok for r in rows) and sorted(r.key for r in rows if r.pin == Z) == sorted(P.KEYS)
    w.out_caps["rise_capacitance"] = 3.607e-15 * 1.0       # the AC figure: -0.39 % of the edge's
    assert all(r.ok for r in P.judge_cell(w, own))
    w.out_caps["rise_capacitance"] = 3.621e-15 * (1 + 1.001 * P.REL["rise_capacitance"])
    assert [(r.pin, r.key) for r in P.judge_cell(w, own) if not r.ok] == [(Z, "rise_capacitance")]
    del w.out_caps["capacitance"]
    assert {r.pin for r in P.judge_cell(w, own)} == {"A"}
