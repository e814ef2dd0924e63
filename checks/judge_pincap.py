"""Independent pin capacitance of every input pin of every written cell, and of an output the
kit gives one (the specification, section 4.4): the checks' own figure, their own deck
(checks/decks/pincap.sp) and their own reading of the written library. Nothing is imported from
savt's src/ or templates/.

States. For each input pin P of a cell, the states are the assignments of the other inputs in
which P has an arc, worked out here from the written `function` and `three_state` of the
output (the checks' own expression reader, shared/expressions.py): the output seen as 0, 1 or
Z (three_state true) differs between P = 0 and P = 1. A pin whose toggling moves the output
between Z and a driven level in a state has an enable arc there (einvp_2 TE, A = 0 and A = 1);
its copy has the output pulled by R_PULL = 20 kOhm to the rail opposite the enabled level, as
savt measures it; the other copies have no pull.

The figure (AC). One ngspice process per cell, netlist kind and temperature holds one copy of
the cell per (pin, state), each pin on its own source, the other inputs tied to VPWR or VGND,
the output loaded by the cell's smallest load index (the kit's tt_100C_1v80 tables of the cell:
a source of axes). All driven inputs step together from 0 to VDD in steps of at most 2 mV; at
each step an AC analysis at 1 Hz gives each source's admittance and C = -Im(I) / (2 pi f). C
integrated over the input voltage (trapezoids) and divided by VDD is the charge one full swing
moves between the two steady states, over the supply: the state's pin capacitance (C may be
negative over a few mV where an internal node swings with the input at a gain above one; the
integral is still the charge). The steady outputs at both ends must stand where the copy's
state puts them (Copy.bounds, NEAR): each copy sits in the state it stands for.

The sweep's step adapts (HMAX, HMIN, EPS; the deck's text): where C changes fast (xor2_1 B at
A=0 swings from +7 fF to -88 fF and back within 20 mV near 0.82 V) a fixed 2 mV step took the
integral 0.11 % off; with the adaptive step it agrees with 0.2 mV steps within 0.001 % (probe
runs work/checks/pincap-fine-20261217-15*).

The edges (transient, the reason for the bounds). The same process then runs the same copies
through a rising and a falling edge (the cell's fastest slew index, each edge held HOLD_NS)
and reads the charge each source delivered from the edge's start to each window end after it
(the hold and its halves down to 2 ns).

The output's own capacitance (section 4.4: an output whose kit Liberty writes a pin capacitance,
einvp_2's Z, gets its own measured one). Whether an output is measured is the kit's word, read
here with the checks' own kit reader (shared/kit.py, the hd tt_100C_1v80 file: kit_output_cap):
an output whose kit pin group writes capacitance is measured, and its written library must
carry capacitance, rise_capacitance and fall_capacitance (one missing fails, naming the pin
group's file and line); an output whose kit pin group writes none must carry none (one written
fails, naming its line): presence(). The output's states are the assignments of the inputs in
which the written three_state is true (the output released; einvp_2 TE=0 with A=0 and A=1); an
output the kit gives a capacitance but whose three_state releases it in no state cannot be
measured and fails. What is run for it, in the same ngspice process as the inputs: one copy per
state with the output on its own source (the input copies' series dc/ac and pwl pair, no load,
no pull) and every input tied per the state; the same AC sweep of that source from 0 to VDD
(same adaptive step, C integrated over the voltage over VDD); and the same rising and falling
edges at the cell's fastest slew, each held HOLD_NS, the charge read at the same windows. The
ends of the sweep print the source's own current in place of an output voltage: a released
output draws only leakage, so each end's current must lie within ILEAK (an output still driven
draws its drive current at the end opposite its level).

A released output conducts: its source carries a steady leakage (hundreds of pA at 150 C), so
its edges' charge is counted beyond the steady current of the level the output stands at (the
deck's iq, from the two operating points). That charge then depends on how the cell's internal
nodes settle through the off devices' currents, not on the two steady states alone as an
input's does, and the AC integral does not equal it. On einvp_2's Z (run
work/checks/pincap-20261218-012514-1390) the settled rising edge at A=0 stood +0.38 % and the
falling one -0.24 % off the AC figure on the plain netlist at 150 C (+0.34 % and -0.23 % at
100 C), at A=1 -0.20 % and +0.47 %; on the extracted netlist at A=0 -0.04 % and +0.09 % (150 C),
+0.13 % and +0.01 % (100 C): rise and fall of the greatest state differ by 0.6 % (plain) and
0.13 % (extracted) where the inputs' agree within 0.005 %. The output is therefore judged on its
settled edges (the charge over each edge from the steady state, settled, over VDD, as savt
measures an output's capacitance): rise_capacitance against the greatest over the states of the rising edges' charge at
the hold over VDD, fall_capacitance against that of the falling edges, capacitance against the
mean of those two; each edge must have settled (settle_problems: within SETTLE from a quarter
of the hold to the hold). The AC figure stands beside them in the report.

Judged (judge_cell): the written rise_capacitance, fall_capacitance and capacitance of each
input pin against the GREATEST of the pin's AC state figures, and the measured output's against
its settled edges as above, each within REL (0.5 %); the output's presence rules are the cell's
problems.
"""
from __future__ import annotations

import functools
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from shared.decimals import NUM, number, numbers
from shared.decks import fill_section
from shared.expressions import ExprError, eval_expr, parse_expr
from shared.kit import HD, kit_liberty, kit_library, pdk_root
from shared.liberty import parse_liberty
from shared.liberty_tables import KINDS, lib_units
from shared.libraries import library_corner, savt_runs
from shared.misses import misses_row
from shared.netlists import POWER, netlist_file, port_order
from shared.ngspice import parse_meas, run_ngspice
from shared.tools import DECKS, REPO, CheckError

DECK = DECKS / "pincap.sp"
VDD = 1.8
R_PULL = 20e3          # ohms: the enable pin's copies (the data-flow contract)
KEYS = ("rise_capacitance", "fall_capacitance", "capacitance")
REL = {"rise_capacitance": 0.005, "fall_capacitance": 0.005, "capacitance": 0.005}
FREQ = 1.0             # Hz
HMAX = 0.002           # V, the sweep's largest step (and its first)
HMIN = 1e-6            # V, its smallest
EPS = 1e-5             # a step's h * |dC| against the copy's C(0) * VDD (the deck's text)
HOLD_NS = 1048576.0    # the transient's hold after each edge (ns)
WINDOWS = 20           # the hold and its halves down to 1/524288 of it (2 ns)
T1_NS = 0.2            # the rising edge starts here (ns)
# An output at an end of the sweep must stand where the copy's state puts it: a driven output
# with no pull within NEAR * VDD of its rail; a released (Z) output within NEAR * VDD of its
# pull's rail; a driven output pulled by R_PULL toward the other rail on its own side of VDD / 2
# (the pull moves it off its rail: einvp_2 TE, A=0, plain netlist, 150 C: 1.4323 V in run
# work/checks/pincap-20261217-154446-25401; each run's levels stand in the report).
NEAR = 0.1
# A released output's source current at each end of the sweep (A): at most ILEAK. It draws
# leakage only (einvp_2's Z: 0.0058 to 0.45 nA over the two netlists, 100 and 150 C, run
# work/checks/pincap-20261218-012514-1390); a driven output against the other rail draws its
# drive current (einvp_2 with three_state written as (TE), plain, 150 C: 143 and 287 uA, run
# work/checks/pincap-20261218-012707-2008).
ILEAK = 1e-6
# A released output's settled edge: its charge at a quarter of the hold within SETTLE of its
# charge at the hold (a tenth of REL; einvp_2's Z moved by at most 0.0044 % there in run
# work/checks/pincap-20261218-012514-1390).
SETTLE = 0.0005
PREFIX = HD


# --------------------------------------------------------------------------------------------
# The written library


@dataclass
class WrittenCell:
    name: str
    where: str                       # file:line of the cell group
    inputs: tuple                    # input pins in written order
    output: str
    function: tuple                  # (text, file:line)
    three_state: tuple = None        # (text, file:line) or None
    caps: dict = field(default_factory=dict)   # pin -> {key: farads}
    lines: dict = field(default_factory=dict)  # pin -> {key: file:line}
    out_where: str = ""                        # file:line of the output's pin group
    out_caps: dict = field(default_factory=dict)   # the output's written {key: farads}
    out_lines: dict = field(default_factory=dict)  # ... {key: file:line}
    kit_cap: tuple = None            # (farads, file:line) the kit writes on the output, or None


def _attr(group, name):
    v = group.attrs.get(name)
    return None if v is None else (v[0].strip().strip('"'), f"{group.path}:{v[1]}")


def read_cell(cell_group, cunit):
    """WrittenCell of one cell group; CheckError naming the file and line on anything missing
    or unreadable."""
    name = cell_group.name().strip('"')
    pins = {}
    for p in cell_group.sub("pin"):
        pins.setdefault(p.name().strip('"'), []).append(p)
    dup = [n for n, gs in pins.items() if len(gs) > 1]
    if dup:
        raise CheckError(f"{pins[dup[0]][1].where()}: {name} pin {dup[0]} written twice")
    ins, outs = [], []
    for n, (g,) in pins.items():
        d = _attr(g, "direction")
        if d is None:
            raise CheckError(f"{g.where()}: {name} pin {n} has no direction")
        if d[0] == "input":
            ins.append(n)
        elif d[0] == "output":
            outs.append(n)
        else:
            raise CheckError(f"{d[1]}: {name} pin {n} direction {d[0]!r}")
    if not ins or len(outs) != 1:
        raise CheckError(f"{cell_group.where()}: {name} has inputs {ins} and outputs {outs}: "
                         f"the check needs inputs and one output")
    og = pins[outs[0]][0]
    f = _attr(og, "function")
    if f is None:
        raise CheckError(f"{og.where()}: {name} output {outs[0]} has no function")
    w = WrittenCell(name, cell_group.where(), tuple(ins), outs[0], f, _attr(og, "three_state"),
                    out_where=og.where())
    for p in ins + outs:
        g = pins[p][0]
        caps, lines = ({}, {}) if p in ins else (w.out_caps, w.out_lines)
        for key in KEYS:
            v = _attr(g, key)
            if v is None:
                if p in ins:
                    raise CheckError(f"{g.where()}: {name} pin {p} has no {key}")
                continue                  # the output's: judged by presence()
            caps[key] = number(v[0], v[1]) * cunit
            lines[key] = v[1]
            if not caps[key] > 0:
                raise CheckError(f"{v[1]}: {name} pin {p} {key} {v[0]} is not positive")
        if p in ins:
            w.caps[p], w.lines[p] = caps, lines
    return w


def kit_output_cap(cell, pin):
    """(farads, file:line) of the capacitance the kit's tt_100C_1v80 Liberty writes on the
    cell's output pin, or None where it writes none; CheckError where the kit has no such cell
    or pin, or writes rise or fall capacitance without capacitance."""
    lib = kit_library()
    cs = lib.sub("cell", cell)
    if len(cs) != 1:
        raise CheckError(f"{kit_liberty()}: {len(cs)} cells named {cell}")
    ps = [p for p in cs[0].sub("pin") if p.name().strip('"') == pin]
    if len(ps) != 1:
        raise CheckError(f"{cs[0].where()}: {len(ps)} pins named {pin} in the kit's {cell}")
    got = {k: _attr(ps[0], k) for k in KEYS}
    if got["capacitance"] is None:
        if any(got.values()):
            raise CheckError(f"{ps[0].where()}: the kit's {cell} {pin} writes rise or fall "
                             f"capacitance without capacitance")
        return None
    where = got["capacitance"][1]
    root = str(Path(pdk_root()))
    if where.startswith(root + "/"):
        where = "$PDK_ROOT" + where[len(root):]       # no machine's kit path in a report
    return number(*got["capacitance"]) * lib_units(lib)[1], where


def presence(w):
    """[problem] of the written output's capacitance against the kit's word (w.kit_cap): all
    three of KEYS where the kit writes a capacitance, none where it writes none."""
    if w.kit_cap is not None:
        return [f"{w.out_where}: {w.name} output {w.output} has no {k} (the kit writes capacitance "
                f"{w.kit_cap[0] * 1e12:g} pF on it, {w.kit_cap[1]})" for k in KEYS if k not in w.out_caps]
    return [f"{w.out_lines[k]}: {w.name} output {w.output} writes {k}; the kit's "
            f"{kit_liberty().name} writes no capacitance on it" for k in KEYS if k in w.out_caps]


# --------------------------------------------------------------------------------------------
# States from the written function and three_state


@dataclass(frozen=True)
class Copy:
    """One copy of the cell: pin driven, the others tied (state: ((pin, 0 or 1), ...)), the
    output levels the function gives with the pin low and high ('0', '1' or 'Z'), and the rail
    its output is pulled to (an enable arc) or None. output: the driven pin is the cell's
    output itself, released ('Z' both ways; the ends' figures are the source's current)."""
    pin: str
    state: tuple
    low: str
    high: str
    pull: str = None
    output: bool = False

    def state_name(self):
        return ",".join(f"{p}={b}" for p, b in self.state) or "-"

    def bounds(self, which):
        """(lowest, highest) voltage the output may stand at with the pin low or high; for an
        output copy, the source's current (A)."""
        if self.output:
            return -ILEAK, ILEAK
        lv = self.low if which == "low" else self.high
        if lv == "Z":
            lv, near = ("1" if self.pull == "vpwr" else "0"), True
        else:
            near = self.pull is None
        if lv == "1":
            return ((1 - NEAR) * VDD if near else 0.5 * VDD), math.inf
        return -math.inf, (NEAR * VDD if near else 0.5 * VDD)


def output_of(w, trees, values):
    if "three_state" in trees and eval_expr(trees["three_state"], values):
        return "Z"
    return "1" if eval_expr(trees["function"], values) else "0"


def copies(w):
    """[Copy] of the cell, pin by pin in written order, states in binary order of the other
    inputs (first written input the most significant); then, where the kit writes a capacitance
    on the output (w.kit_cap), the output's copies, one per assignment of the inputs in which
    the written three_state releases it. CheckError where the function or three_state cannot
    be read, where a pin has an arc in no state, or where a measured output is released in none."""
    trees = {}
    for key, got in (("function", w.function), ("three_state", w.three_state)):
        if got is None:
            continue
        try:
            trees[key] = parse_expr(got[0], list(w.inputs))
        except ExprError as e:
            raise CheckError(f"{got[1]}: {key} {got[0]!r} of {w.name} cannot be read: {e}") from None
    out = []
    for pin in w.inputs:
        others = [p for p in w.inputs if p != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            vals = {p: bool(b) for p, b in zip(others, bits)}
            lo = output_of(w, trees, {**vals, pin: False})
            hi = output_of(w, trees, {**vals, pin: True})
            if lo == hi:
                continue
            pull = None
            if "Z" in (lo, hi):
                enabled = hi if lo == "Z" else lo
                pull = "vgnd" if enabled == "1" else "vpwr"
            found.append(Copy(pin, tuple(zip(others, bits)), lo, hi, pull))
        if not found:
            raise CheckError(f"{w.function[1]}: {w.name} pin {pin} has an arc in no state of the "
                             f"other inputs (function {w.function[0]!r}, three_state "
                             f"{w.three_state[0] if w.three_state else None!r})")
        out += found
    if w.kit_cap is not None:
        found = []
        for bits in itertools.product((0, 1), repeat=len(w.inputs)):
            vals = {p: bool(b) for p, b in zip(w.inputs, bits)}
            if output_of(w, trees, vals) == "Z":
                found.append(Copy(w.output, tuple(zip(w.inputs, bits)), "Z", "Z", None, True))
        if not found:
            raise CheckError(f"{w.out_where}: {w.name} output {w.output} has a capacitance in the "
                             f"kit ({w.kit_cap[1]}) but the written three_state "
                             f"{w.three_state[0] if w.three_state else None!r} releases it in no "
                             f"state: it cannot be measured")
        out += found
    return out


# --------------------------------------------------------------------------------------------
# The cell's grid: fastest slew and smallest load, from the kit's tables of the cell


@functools.lru_cache(maxsize=None)
def kit_grid(cell):
    """(fastest slew ns, smallest load pF) of the cell's tables in the kit's tt_100C_1v80
    Liberty (index_1 input_net_transition, index_2 total_output_net_capacitance)."""
    lib = kit_library()
    cs = lib.sub("cell", cell)
    if len(cs) != 1:
        raise CheckError(f"{kit_liberty()}: {len(cs)} cells named {cell}")
    templates = {g.name(): g for g in lib.sub("lu_table_template")}
    slews, loads = [], []
    for pin in cs[0].sub("pin"):
        for t in pin.sub("timing"):
            for kind in KINDS:
                for tab in t.sub(kind):
                    tm = templates.get(tab.name())
                    if tm is None or "index_1" not in tab.complex or "index_2" not in tab.complex:
                        continue            # the kit's scalar tables (three_state_disable)
                    v1 = (tm.attr("variable_1") or "").strip('"')
                    a = numbers(",".join(tab.complex["index_1"][0][0]), tab.where())
                    b = numbers(",".join(tab.complex["index_2"][0][0]), tab.where())
                    if v1 != "input_net_transition":
                        a, b = b, a
                    slews.append(min(a))
                    loads.append(min(b))
    if not slews:
        raise CheckError(f"{kit_liberty()}: {cell} has no table with both indexes")
    return min(slews), min(loads)


# --------------------------------------------------------------------------------------------
# The deck


def section(sec, **values):
    """A section of checks/decks/pincap.sp with its {{fields}} filled (shared/decks.py, fill_section)."""
    return fill_section(DECK, sec, values)


def windows(hold_ns=HOLD_NS):
    """The window ends (ns after each edge): the hold and its halves."""
    return tuple(hold_ns / 2 ** k for k in range(WINDOWS - 1, -1, -1))


def pwl_points(t1, t2, tstop, ramp, v=VDD, pieces=20, ratio=1.1, first=1e-3):
    """PWL corners (ns, V) of an input that rises at t1 and falls at t2 over `ramp` ns: each ramp
    in `pieces`, then corners at first * ratio**k ns after the ramp until the next edge (where
    ngspice must put a time point)."""
    pts = [(0.0, 0.0)]
    for start, a, b, until in ((t1, 0.0, v, t2), (t2, v, 0.0, tstop)):
        for k in range(pieces + 1):
            x = start + ramp * k / pieces
            if x > pts[-1][0]:
                pts.append((x, a + (b - a) * k / pieces))
        d = first
        while start + ramp + d < until - first:
            pts.append((start + ramp + d, b))
            d *= ratio
        pts.append((until, b))
    return pts


def _wrap(text, width=100):
    out, line = [], ""
    for w in text.split():
        if line and len(line) + len(w) + 1 > width:
            out.append(line)
            line = w
        else:
            line = f"{line} {w}" if line else w
    out.append(line)
    return "\n+ ".join(out)


def instance_nodes(path, cell, inputs, output, cp, n):
    """The copy's node list in the subcircuit's port order, connected by name: the driven pin
    on i<n>, the others per the state, the output on o<n> (an output copy: the output is the
    driven pin), VPWR and VPB to vpwr, VGND and VNB to vgnd."""
    ports, line = port_order(path, cell)
    want = set(inputs) | {output} | set(POWER)
    if sorted(ports) != sorted(want):
        raise CheckError(f"{path}:{line}: {cell} ports {' '.join(ports)} are not the written pins "
                         f"{' '.join(sorted(want))}")
    by = {p: ("vpwr" if b else "vgnd") for p, b in cp.state}
    by.update({output: f"o{n}", cp.pin: f"i{n}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd",
               "VNB": "vgnd"})
    return " ".join(by[p] for p in ports)


def times(slew_ns, hold_ns=HOLD_NS):
    ramp = slew_ns / 0.6            # 20-80 % time over 0.6: the full ramp
    t2 = T1_NS + ramp + hold_ns
    return ramp, t2, t2 + ramp + hold_ns


def deck(kind, temp, cell, inputs, output, cps, hold_ns=HOLD_NS):
    """(deck text, meas names) of one cell's copies."""
    path = netlist_file(kind, cell)
    slew_ns, load_pf = kit_grid(cell)
    ramp, t2, tstop = times(slew_ns, hold_ns)
    pwl = _wrap(" ".join(f"{x:.12g}n {y:.6g}" for x, y in pwl_points(T1_NS, t2, tstop, ramp)))
    blocks, meas, names = [], [], []
    for n, cp in enumerate(cps, 1):
        kw = dict(n=n, cell=cell, pin=cp.pin, state=cp.state_name(), pwl=pwl,
                  nodes=instance_nodes(path, cell, inputs, output, cp, n))
        blocks.append(section("zcopy", **kw) if cp.output else
                      section("copy", output=output, load_pf=repr(load_pf), **kw))
        if cp.pull:
            blocks.append(section("pull", n=n, rail=cp.pull, rpull=f"{R_PULL:g}"))
        for e, at in (("r", T1_NS), ("f", t2)):
            for k, w in [("_at", None)] + list(enumerate(windows(hold_ns))):
                name = f"q{n}{e}{k}"
                t = at if w is None else at + ramp + w
                meas.append(section("meas", name=name, n=n, at_ns=f"{t:.12g}").rstrip("\n"))
                names.append(name)
    ns = range(1, len(cps) + 1)
    zs = [n for n, cp in zip(ns, cps) if cp.output]

    def each(sec, **kw):
        return "".join(section(sec, n=n, **kw) for n in ns).rstrip("\n")

    def keep(level):
        if not zs:
            return ""
        keeps = "".join(section("zlevel", n=n, level=level) for n in zs).rstrip("\n")
        return section("zkeep", keeps=keeps).rstrip("\n")
    text = section(
        "deck", pdk_root=pdk_root(), netlist=path, temp_c=f"{temp:g}", vdd=VDD,
        copies="".join(blocks).rstrip("\n"),
        outs=" ".join(f"$&i(v{n})" if cp.output else f"$&v(o{n})" for n, cp in zip(ns, cps)),
        freq_hz=repr(FREQ), eps=repr(EPS), hmin=repr(HMIN), hmax=repr(HMAX),
        alters=each("alter"), cvalues=each("cvalue", freq_hz=repr(FREQ)), fetch=each("fetch"),
        first=each("first"), errors=each("error", vdd=VDD), keep=each("keep"),
        cprint=" ".join(f"$&cc{n}" for n in ns), resets=each("reset"),
        lows=keep("lo"), highs=keep("hi"), settle=section("zsettle", offsets="".join(
            section("zoffset", n=n, t1=f"{T1_NS * 1e-9:.12g}", t1r=f"{(T1_NS + ramp) * 1e-9:.12g}",
                    t2=f"{t2 * 1e-9:.12g}", t2r=f"{(t2 + ramp) * 1e-9:.12g}") for n in zs).rstrip("\n"))
        .rstrip("\n") if zs else "",
        maxstep_ns=f"{hold_ns / 200:.6g}", tstop_ns=f"{tstop + 1:.12g}", meas="\n".join(meas),
        t1_ns=repr(T1_NS), slew_ns=repr(slew_ns), hold_ns=f"{hold_ns:g}")
    return text, names


# --------------------------------------------------------------------------------------------
# Reading the run


ENDS = ("SIMCHECK-OUT-LOW", "SIMCHECK-OUT-HIGH")


def parse_ac(out, cps, where="ngspice output"):
    """({copy index: farads}, {copy index: (output with the pins low, high)}, sweep points)
    from the AC part of the output. Every line read strictly: the points from 0 to VDD,
    increasing, no step above HMAX, none forced (SIMCHECK-FORCED); the ends' outputs must stand
    where the copies' states put them."""
    nc = len(cps)
    vin, cs, ends = [], [[] for _ in cps], {}
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if not w or not w[0].startswith("SIMCHECK-") or w[0] == "SIMCHECK-END":
            continue
        if w[0] == "SIMCHECK-FORCED":
            raise CheckError(f"{where}: output line {n}: a sweep step still too coarse at the "
                             f"smallest step {HMIN:g} V ({line.strip()}): C jumps there, the "
                             f"integral of C is not the charge")
        if w[0] not in ("SIMCHECK-C",) + ENDS:
            raise CheckError(f"{where}: output line {n}: cannot read {line.strip()!r}")
        want = nc + 2 if w[0] == "SIMCHECK-C" else nc + 1
        if len(w) != want or not all(NUM.match(x) for x in w[1:]):
            raise CheckError(f"{where}: output line {n}: cannot read {line.strip()!r}")
        vals = [float(x) for x in w[1:]]
        if w[0] == "SIMCHECK-C":
            vin.append(vals[0])
            for k in range(nc):
                cs[k].append(vals[k + 1])
        else:
            if w[0] in ends:
                raise CheckError(f"{where}: output line {n}: {w[0]} printed twice")
            ends[w[0]] = vals
    if len(vin) < 2 or abs(vin[0]) > 1e-9 or abs(vin[-1] - VDD) > 1e-6 or any(
            not 0 < b - a <= HMAX * (1 + 1e-6) for a, b in zip(vin, vin[1:])):
        raise CheckError(f"{where}: the sweep's {len(vin)} points do not run from 0 to {VDD} V "
                         f"in increasing steps of at most {HMAX:g} V")
    for k in ENDS:
        if k not in ends:
            raise CheckError(f"{where}: the steady outputs or currents at the ends are not printed ({k})")
    levels, off = {}, []
    for k, cp in enumerate(cps):
        lo, hi = ends["SIMCHECK-OUT-LOW"][k], ends["SIMCHECK-OUT-HIGH"][k]
        for which, v in (("low", lo), ("high", hi)):
            a, b = cp.bounds(which)
            if cp.output and not a < v < b:
                off.append(f"copy {k + 1} (output {cp.pin}, {cp.state_name()}): its source draws "
                           f"{v:.4g} A at the {which} end, beyond the {ILEAK:g} A a released "
                           f"output's leakage stays within")
            elif not a < v < b:
                lv = cp.low if which == "low" else cp.high
                off.append(f"copy {k + 1} ({cp.pin}, {cp.state_name()}): output at {v:.4g} V with "
                           f"the pin {which}, not where level {lv}"
                           f"{' pulled to ' + cp.pull if cp.pull else ''} stands "
                           f"({'above %.3g V' % a if b == math.inf else 'below %.3g V' % b})")
        levels[k] = (lo, hi)
    if off:
        raise CheckError(f"{where}: " + "; ".join(off))
    caps = {}
    for k, cp in enumerate(cps):
        caps[k] = trapezoid(vin, cs[k]) / VDD
        if not caps[k] > 0 or cs[k][0] <= 0:
            raise CheckError(f"{where}: copy {k + 1} ({cp.pin}, {cp.state_name()}): capacitance "
                             f"{cs[k][0]:.4g} F at 0 V, integral {caps[k]:.4g} F: not positive")
    return caps, levels, vin


def trapezoid(xs, ys):
    return sum(0.5 * (ys[k] + ys[k + 1]) * (xs[k + 1] - xs[k]) for k in range(len(xs) - 1))


def parse_edges(out, cps, names, hold_ns=HOLD_NS, where="ngspice output"):
    """{copy index: {window ns: (rising-edge charge / VDD, falling-edge charge / VDD)}}: the
    charge each source delivered from the edge's start to the window's end after its ramp (an
    output copy's: beyond the steady current of the level it stands at, the deck's iq)."""
    v = parse_meas(out, names, where)
    q = lambda n, e, k: v[f"q{n}{e}{k}"] * 1e-12   # noqa: E731  (1 pF counters)
    res = {}
    for i in range(len(cps)):
        n = i + 1
        res[i] = {w: ((q(n, "r", k) - q(n, "r", "_at")) / VDD, (q(n, "f", "_at") - q(n, "f", k)) / VDD)
                  for k, w in enumerate(windows(hold_ns))}
    return res


@dataclass
class Own:
    """The checks' own figures of one cell on a netlist kind at a temperature."""
    cell: str
    kind: str
    temp: float
    run: Path                       # the deck that made them
    copies: list                    # [Copy]
    ac: dict                        # copy index -> farads
    levels: dict                    # copy index -> (output with the pin low, high) V
    edges: dict                     # copy index -> {window ns: (rise, fall)}
    slew_ns: float = None
    load_pf: float = None
    npoints: int = None             # the sweep's points
    hsmall: float = None            # its smallest step (V)

    def states(self, pin):
        """{state name: farads} of the pin (the AC figure)."""
        return {cp.state_name(): self.ac[i] for i, cp in enumerate(self.copies) if cp.pin == pin}

    def pins(self):
        return list(dict.fromkeys(cp.pin for cp in self.copies))

    def input_pins(self):
        return list(dict.fromkeys(cp.pin for cp in self.copies if not cp.output))

    def settled(self, pin, e):
        """{state name: farads} of the pin's settled edges (e: 0 rising, 1 falling; the
        charge at the longest window over VDD)."""
        return {cp.state_name(): self.edges[i][max(self.edges[i])][e]
                for i, cp in enumerate(self.copies) if cp.pin == pin}

    def figures(self, pin):
        """The pin's figures to judge: an input's AC states; a released output's KeyStates
        (its settled edges; capacitance the mean of the greatest rise and greatest fall)."""
        if not any(cp.output for cp in self.copies if cp.pin == pin):
            return self.states(pin)
        r, f = self.settled(pin, 0), self.settled(pin, 1)
        (sr, gr), (sf, gf) = greatest(r), greatest(f)
        return KeyStates(rise_capacitance=r, fall_capacitance=f,
                         capacitance={f"mean of rise {sr} and fall {sf}": (gr + gf) / 2})


class KeyStates(dict):
    """{key of KEYS: {state name: farads}}: a pin whose own figure differs by key."""


def settle_problems(cps, edges, where="ngspice output"):
    """An output copy's edge must have settled: its charge at a quarter of the hold within
    SETTLE of its charge at the hold, and positive (the offsets' six printed digits, too, would
    show as a drift here). CheckError naming the copy otherwise."""
    for i, cp in enumerate(cps):
        if not cp.output:
            continue
        ws = sorted(edges[i])
        for e, name in ((0, "rising"), (1, "falling")):
            last, early = edges[i][ws[-1]][e], edges[i][ws[-3]][e]
            if not last > 0 or abs(early / last - 1) > SETTLE:
                raise CheckError(f"{where}: copy {i + 1} (output {cp.pin}, {cp.state_name()}): "
                                 f"{name} edge {early * 1e15:.5f} fF at {ws[-3]:g} ns, {last * 1e15:.5f} fF "
                                 f"at {ws[-1]:g} ns: not settled within {SETTLE * 100:g} %")


def measure(folder, kind, temp, cell, inputs, output, cps, hold_ns=HOLD_NS):
    """Own figures of the cell's copies from one ngspice run in folder."""
    text, names = deck(kind, temp, cell, inputs, output, cps, hold_ns)
    name = stem = f"pincap_{cell[len(PREFIX):] if cell.startswith(PREFIX) else cell}_{kind}_{temp:g}C"
    for k in itertools.count(2):
        if not (Path(folder) / f"{name}.sp").exists():
            break
        name = f"{stem}-{k}"          # other copies of the cell (a planted library): a run of its own
    out = run_ngspice(text, folder, name, temp_c=temp)
    run = Path(folder) / f"{name}.sp"
    where = f"ngspice run {run}"
    caps, levels, vin = parse_ac(out, cps, where)
    slew, load = kit_grid(cell)
    edges = parse_edges(out, cps, names, hold_ns, where)
    settle_problems(cps, edges, where)
    steps = [b - a for a, b in zip(vin, vin[1:])]
    return Own(cell, kind, temp, run, list(cps), caps, levels, edges, slew, load, len(vin), min(steps))


class Figures:
    """The session's own figures, {(kind, temp, cell, copies): Own or CheckError}: one ngspice
    process per cell, netlist kind and temperature, at most two at once (prefetch); another
    only for a combination asked for later."""

    def __init__(self, folder_fn):
        self.folder_fn = folder_fn
        self.cache = {}

    @staticmethod
    def key(kind, temp, w):
        return (kind, float(temp), w.name, tuple(copies(w)))

    def _run(self, kind, temp, w):
        try:
            cps = copies(w)
            return measure(self.folder_fn(), kind, temp, w.name, w.inputs, w.output, cps)
        except CheckError as e:
            return e

    def prefetch(self, jobs):
        """jobs: [(kind, temp, WrittenCell)]."""
        todo, seen = [], set()
        for kind, temp, w in jobs:
            try:
                k = self.key(kind, temp, w)
            except CheckError:
                continue                          # judged (and failed) when asked for
            if k not in self.cache and k not in seen:
                seen.add(k)
                todo.append((k, kind, temp, w))
        if not todo:
            return
        self.folder_fn()                          # made here, before the threads
        kit_library()                             # parsed once, before the threads
        for _, _, _, w in todo:
            try:
                kit_grid(w.name)
            except CheckError:
                pass                              # judged (and failed) in its own run
        with ThreadPoolExecutor(max_workers=2) as ex:
            for (k, *_), res in zip(todo, ex.map(lambda j: self._run(*j[1:]), todo)):
                self.cache[k] = res

    def get(self, kind, temp, w):
        k = self.key(kind, temp, w)
        if k not in self.cache:
            self.cache[k] = self._run(kind, temp, w)
        v = self.cache[k]
        if isinstance(v, CheckError):
            raise v
        return v


# --------------------------------------------------------------------------------------------
# Judging


@dataclass
class Row:
    cell: str
    pin: str
    key: str
    written: float
    greatest: float
    state: str                      # the state of the greatest
    least: float
    nstates: int
    rel: float
    lim: float
    ok: bool
    where: str = ""                 # file:line of the written value


def greatest(states):
    """(state, value) of the greatest of {state: value}; CheckError on none."""
    if not states:
        raise CheckError("no state")
    s = max(states, key=lambda k: states[k])
    return s, states[s]


def judge_values(cell, written, own_states, lines=None):
    """written {pin: {key: F}}, own_states {pin: {state: F} or KeyStates} -> [Row]: each
    written value against the greatest over the pin's states (of that key, for KeyStates),
    within REL. CheckError where the pins differ."""
    if set(written) != set(own_states):
        raise CheckError(f"{cell}: written pins {sorted(written)}, measured pins {sorted(own_states)}")
    out = []
    for pin in written:
        for key in KEYS:
            states = own_states[pin][key] if isinstance(own_states[pin], KeyStates) else own_states[pin]
            st, g = greatest(states)
            if key not in written[pin]:
                raise CheckError(f"{cell} pin {pin}: no {key}")
            w = written[pin][key]
            rel = (w - g) / g
            out.append(Row(cell, pin, key, w, g, st, min(states.values()), len(states), rel, REL[key],
                           abs(rel) <= REL[key], (lines or {}).get(pin, {}).get(key, "")))
    return out


def judge_cell(w, own):
    """[Row] of the input pins and, where it is measured and carries all three values, the
    output (one missing is presence()'s problem)."""
    written, lines = dict(w.caps), dict(w.lines)
    states = {p: own.figures(p) for p in own.pins()}
    if w.output in states:
        if all(k in w.out_caps for k in KEYS):
            written[w.output], lines[w.output] = w.out_caps, w.out_lines
        else:
            del states[w.output]
    return judge_values(w.name, written, states, lines)


@dataclass
class CellVerdict:
    cell: str
    rows: list = field(default_factory=list)
    own: Own = None
    problems: list = field(default_factory=list)
    output: str = None
    kit_cap: tuple = None           # (farads, file:line) the kit writes on the output, or None

    @property
    def ok(self):
        return not self.problems and all(r.ok for r in self.rows)


@dataclass
class LibVerdict:
    path: Path
    corner: str
    kind: str
    temp: float = None
    cells: list = field(default_factory=list)
    left_out: list = field(default_factory=list)   # (cell, MISSES row)
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems and all(c.ok for c in self.cells)

    def failures(self):
        out = list(self.problems)
        for c in self.cells:
            out += [f"{c.cell}: {p}" for p in c.problems]
            out += [row_line(r) for r in c.rows if not r.ok]
        return out


def read_library(path, corner):
    """(temperature of the corner, {cell: WrittenCell or CheckError}, [problems]) of a
    written library; CheckError where the library itself cannot be read."""
    lib = parse_liberty(path)
    temp = library_corner(lib, corner)
    _, cunit = lib_units(lib)
    cells, problems = {}, []
    for c in lib.sub("cell"):
        n = c.name().strip('"')
        if n in cells:
            problems.append(f"{c.where()}: cell {n} written twice")
            continue
        try:
            cells[n] = read_cell(c, cunit)
            cells[n].kit_cap = kit_output_cap(n, cells[n].output)
        except CheckError as e:
            cells[n] = e
    if not cells:
        problems.append(f"{lib.where()}: the library holds no cell")
    return temp, cells, problems


def judge_library(path, corner, kind, required, figures, misses, percell=None, against=None):
    """LibVerdict of a written library: every cell it holds judged against the own figures of
    the netlist kind at the library's temperature (against: (kind, temp) to judge against
    another pairing instead); each cell of `required` missing fails, except in an extracted
    library a cell MISSES.md names (shared/misses.py, misses_row)."""
    v = LibVerdict(Path(path), corner, kind)
    if not Path(path).is_file():
        if percell and kind == "extracted":
            row = misses_row(misses, percell[len(PREFIX):], corner)
            if row:
                v.left_out.append((percell, row))
                return v
        v.problems.append(f"{path}: library not written")
        return v
    try:
        v.temp, cells, v.problems = read_library(path, corner)
    except CheckError as e:
        v.problems.append(str(e))
        return v
    for n in required:
        if n in cells:
            continue
        row = misses_row(misses, n[len(PREFIX):], corner) if kind == "extracted" else None
        if row:
            v.left_out.append((n, row))
        else:
            v.problems.append(f"{path}: listed cell {n} is missing"
                              + (f" (and no MISSES.md row names it, {corner} and extracted)"
                                 if kind == "extracted" else ""))
    if percell and list(cells) != [percell]:
        v.problems.append(f"{path}: a per-cell library of {percell} holds {' '.join(cells) or 'no cell'}")
    k, t = against or (kind, v.temp)
    figures.prefetch([(k, t, w) for w in cells.values() if not isinstance(w, CheckError)])
    for n, w in cells.items():
        cv = CellVerdict(n)
        v.cells.append(cv)
        if isinstance(w, CheckError):
            cv.problems.append(str(w))
            continue
        cv.output, cv.kit_cap = w.output, w.kit_cap
        cv.problems += presence(w)
        try:
            cv.own = figures.get(k, t, w)
            cv.rows = judge_cell(w, cv.own)
        except CheckError as e:
            cv.problems.append(str(e))
    return v


def _rel(p):
    p = Path(p)
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def row_line(r):
    return (f"{r.cell} {r.pin} {r.key}: savt {r.written * 1e15:.5f} fF, own greatest "
            f"{r.greatest * 1e15:.5f} fF ({r.state}) of {r.nstates} state(s), {r.rel * 100:+.3f} % "
            f"(limit {r.lim * 100:.1f} %) -> {'pass' if r.ok else 'FAIL'}")


def kit_reference(c):
    """The report's reference line of a measured output: the own greatest against the kit's
    tt_100C_1v80 capacitance (not a gate: another measurement, at 100 C)."""
    if c.kit_cap is None or c.own is None or c.output not in c.own.pins():
        return []
    (st, g), = c.own.figures(c.output)["capacitance"].items()
    return [f"    {c.output} reference (not a gate): own capacitance {g * 1e15:.5f} fF ({st}) against "
            f"the kit's tt_100C_1v80 capacitance {c.kit_cap[0] * 1e15:.5f} fF ({c.kit_cap[1]}): "
            f"{(g / c.kit_cap[0] - 1) * 100:+.2f} %"]


def report_lines(v):
    out = [f"{_rel(v.path)} ({v.corner}, {v.kind}, "
           f"{'%g C' % v.temp if v.temp is not None else 'temperature not read'}; savt run "
           f"{savt_runs(v.path) if v.path.is_file() else 'none'}): {'pass' if v.ok else 'FAIL'}"]
    out += [f"  FAIL {p}" for p in v.problems]
    for n, row in v.left_out:
        out.append(f"  {n}: left out, MISSES.md: {row.strip()[:120]}")
    for c in v.cells:
        o = c.own
        head = f"  {c.cell}: {'pass' if c.ok else 'FAIL'}"
        if o is not None:
            head += (f"; own run {_rel(o.run)} ({o.kind}, {o.temp:g} C, slew {o.slew_ns:g} ns, "
                     f"load {o.load_pf:g} pF)")
        out.append(head)
        out += [f"    FAIL {p}" for p in c.problems]
        if o is not None:
            for pin in o.pins():
                st = o.states(pin)
                out.append(f"    {pin} states{' (AC)' if pin == c.output else ''}: " + ", ".join(
                    f"{s} {x * 1e15:.5f} fF" for s, x in st.items())
                    + (f" (spread {(max(st.values()) / min(st.values()) - 1) * 100:.2f} %)"
                       if len(st) > 1 else ""))
                pulls = [(cp, o.levels[i]) for i, cp in enumerate(o.copies) if cp.pin == pin and cp.pull]
                for cp, (lo, hi) in pulls:
                    out.append(f"      {cp.state_name()}: output pulled to {cp.pull} by "
                               f"{R_PULL / 1e3:g} kOhm: {lo:.4f} V with {pin} low, {hi:.4f} V high")
                for i, cp in enumerate(o.copies):
                    if cp.pin == pin and cp.output:
                        lo, hi = o.levels[i]
                        r, f = o.edges[i][max(o.edges[i])]
                        out.append(f"      {cp.state_name()}: output released (the written three_state), "
                                   f"driven by its own source, no load: {abs(lo) * 1e9:.4g} nA at 0 V, "
                                   f"{abs(hi) * 1e9:.4g} nA at {VDD:g} V (limit {ILEAK * 1e9:g} nA); settled "
                                   f"edges (judged) rise {r * 1e15:.5f} fF ({(r / o.ac[i] - 1) * 100:+.3f} % of AC), "
                                   f"fall {f * 1e15:.5f} fF ({(f / o.ac[i] - 1) * 100:+.3f} %)")
            out += kit_reference(c)
        for r in c.rows:
            out.append("    " + row_line(r).split(" ", 1)[1])
    return out
