"""Entry types of the written libraries against a DC truth table of each cell's transistor
netlist (the checks' own; nothing here is imported from savt's src/ or templates/).

What is judged, per cell of a library (checks/test_entry_types.py says which libraries):
- the output's `function` and `three_state` (true = high impedance) against the DC truth table
  at EVERY input state, each evaluated by the checks' own Liberty expression reader
  (shared/expressions.py);
- every timing group's timing_sense against the direction the output moves in that table, and
  that no arc is missing and no group stands where the output does not depend on the pin
  (judge_groups says the rules exactly).

The truth table (checks/decks/truth_dc.sp): each cell is placed twice on the same DC input
sources, copy u with its output pulled up to VPWR and copy d pulled down to VGND, each through
R_PULL; one operating point per input state, all states of all cells looped in one ngspice
session per netlist kind and temperature (the models load once, about 4 s). A state's output is
  1  both copies above HIGH * VDD,
  0  both copies below LOW * VDD,
  Z  (released, high impedance) copy u above HIGH * VDD and copy d below LOW * VDD,
and anything else is undecided: the check fails there (CheckError), never guesses.

R_PULL = 1 MOhm, and why: a driven output holds within 10 % of its rail while its driver's
resistance stays below R_PULL / 9 = 111 kOhm; a released one reaches within 10 % of the pull's
rail while the leakage into it stays below 0.1 * VDD / R_PULL = 180 nA. In run
work/checks/entry-types-20261217-145851-22455 (the seven cells, plain and extracted, 100 and
150 C) every driven output sat within 14.9 mV of its rail and einvp_2's released output within
0.45 mV of the pull's (extracted, 150 C: the most leakage), against 180 mV: both limits hold
with a factor of more than 10. Each run's own margins (TruthTable.margins) stand in the report
beside its table, so a run where either comes closer is seen.

Pin roles (which pin is the output) come from the kit's sky130_fd_sc_hd__tt_100C_1v80.lib (a
source of pin names); the netlist's ports must be exactly those pins plus VGND VNB VPB VPWR.
"""
from __future__ import annotations

import functools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from shared.decimals import NUM
from shared.decks import fill_section
from shared.expressions import ExprError, eval_expr, parse_expr
from shared.kit import HD, kit_liberty, kit_library, pdk_root
from shared.libraries import library_corner
from shared.liberty import parse_liberty
from shared.misses import misses_row
from shared.netlists import POWER, netlist_file, port_order
from shared.ngspice import run_ngspice
from shared.tools import DECKS, REPO, CheckError

DECK = DECKS / "truth_dc.sp"
VDD = 1.8
HIGH = 0.9              # output level 1: above HIGH * VDD (both copies)
LOW = 0.1               # output level 0: below LOW * VDD (both copies)
R_PULL = 1e6            # ohms, each copy's pull resistor (see the module text)
PREFIX = HD
SENSES = ("positive_unate", "negative_unate")
TYPES = ("combinational", "three_state_enable", "three_state_disable")


# --------------------------------------------------------------------------------------------
# Cells: pin roles (kit Liberty) and their netlists' ports (the Liberty boolean expressions are
# the checks' shared reader, shared/expressions.py)


@functools.lru_cache(maxsize=None)
def kit_roles():
    """{cell: (input pins in the kit's order, output pin)} of every hd cell with one output in
    the kit's tt_100C_1v80 Liberty."""
    lib = kit_library()
    out = {}
    for c in lib.sub("cell"):
        ins, outs = [], []
        for p in c.sub("pin"):
            d = (p.attr("direction") or "").strip('"')
            (ins if d == "input" else outs if d == "output" else []).append(p.name().strip('"'))
        if len(outs) == 1:
            out[c.name().strip('"')] = (tuple(ins), outs[0])
    return out


def roles(cell):
    r = kit_roles().get(cell)
    if r is None:
        raise CheckError(f"{cell}: not a one-output cell of the kit's hd Liberty {kit_liberty()}")
    return r


def cell_nodes(path, cell, ins, out, tag, copy):
    """The instance's node list in the subcircuit's port order, connected by name."""
    ports, line = port_order(path, cell)
    want = set(ins) | {out} | set(POWER)
    if sorted(ports) != sorted(want):
        raise CheckError(f"{path}:{line}: {cell} ports {' '.join(ports)} are not the pins "
                         f"{' '.join(sorted(want))}")
    by = {p: f"i{tag}_{p}" for p in ins}
    by.update({out: f"o{copy}{tag}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
    return " ".join(by[p] for p in ports)


# --------------------------------------------------------------------------------------------
# The deck (sections of checks/decks/truth_dc.sp)


def section(name, **values):
    """A section of checks/decks/truth_dc.sp with its {{fields}} filled (shared/decks.py, fill_section)."""
    return fill_section(DECK, name, values)


def truth_deck(kind, temp, cells):
    """(deck text, {tag: (cell, inputs, output)}) for the cells, tags 1, 2, ..."""
    includes, blocks, loops, tags = [], [], [], {}
    if kind == "plain":
        includes.append(section("include", netlist=netlist_file(kind, cells[0])))
    for t, cell in enumerate(cells, 1):
        ins, out = roles(cell)
        path = netlist_file(kind, cell)
        if kind == "extracted":
            includes.append(section("include", netlist=path))
        n = len(ins)
        tags[t] = (cell, ins, out)
        blocks.append(section(
            "cell", tag=t, cell=cell, pins=" ".join(ins), output=out,
            inputs="".join(section("input", tag=t, pin=p) for p in ins).rstrip("\n"),
            nodes_u=cell_nodes(path, cell, ins, out, t, "u"),
            nodes_d=cell_nodes(path, cell, ins, out, t, "d")))
        levels = "".join(section("level", vdd=VDD, tag=t, pin=p, weight=2 ** (n - 1 - i),
                                 weight2=2 ** (n - i)) for i, p in enumerate(ins))
        loops.append(section(
            "loop", tag=t, cell=cell, nstates=2 ** n, first=ins[0], levels=levels.rstrip("\n"),
            readbacks=" ".join(section("readback", tag=t, pin=p).strip() for p in ins)))
    deck = section("deck", pdk_root=pdk_root(), includes="".join(includes).rstrip("\n"),
                   temp_c=f"{temp:g}", vdd=VDD, rpull=f"{R_PULL:g}",
                   cells="".join(blocks).rstrip("\n"), loops="".join(loops).rstrip("\n"))
    return deck, tags


# --------------------------------------------------------------------------------------------
# Truth tables from ngspice output


def level(vu, vd, where="state"):
    """'1', '0' or 'Z' from the pulled-up and pulled-down copies' outputs (V); else CheckError."""
    hi, lo = HIGH * VDD, LOW * VDD
    if vu > hi and vd > hi:
        return "1"
    if vu < lo and vd < lo:
        return "0"
    if vu > hi and vd < lo:
        return "Z"
    raise CheckError(f"{where}: output undecided (pulled up {vu:.6g} V, pulled down {vd:.6g} V; "
                     f"1 needs both above {hi:.3g} V, 0 both below {lo:.3g} V, Z up above and "
                     f"down below)")


@dataclass
class TruthTable:
    cell: str
    inputs: tuple
    output: str
    kind: str
    temp: float
    run: Path                                   # the deck that made it
    rows: dict = field(default_factory=dict)    # bits tuple -> (vu, vd, level)

    def out(self, bits):
        return self.rows[tuple(bits)][2]

    def states(self):
        n = len(self.inputs)
        return [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]

    def margins(self):
        """(least distance of a driven output from its rail, least distance of a released one
        from its pull's rail) in V over every state and both copies; None where no such state."""
        drv, rel = [], []
        for vu, vd, lv in self.rows.values():
            if lv == "1":
                drv.append(VDD - min(vu, vd))
            elif lv == "0":
                drv.append(max(vu, vd))
            else:
                rel.append(max(VDD - vu, vd))
        return (max(drv) if drv else None), (max(rel) if rel else None)

    def state_name(self, bits):
        return ",".join(f"{p}={b}" for p, b in zip(self.inputs, bits))


def parse_truth(out, tags, kind, temp, run, where="ngspice output"):
    """{cell: TruthTable} from the deck's output: one SIMCHECK-STATE line per (tag, state), each
    input read back at its state's level; a missing, repeated, unreadable or undecided line is a
    CheckError."""
    tables = {}
    for t, (cell, ins, o) in tags.items():
        tables[t] = TruthTable(cell, tuple(ins), o, kind, temp, Path(run))
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if not w or not w[0].startswith("SIMCHECK-") or w[0] == "SIMCHECK-END":
            continue
        here = f"{where}: output line {n}"
        if w[0] != "SIMCHECK-STATE" or len(w) < 3 or not w[1].isdigit() or int(w[1]) not in tags:
            raise CheckError(f"{here}: cannot read {line.strip()!r}")
        tb = tables[int(w[1])]
        nin = len(tb.inputs)
        if len(w) != 3 + nin + 2 or not all(NUM.match(x) for x in w[2:]):
            raise CheckError(f"{here}: cannot read {line.strip()!r}")
        k = float(w[2])
        if k != int(k) or not 0 <= k < 2 ** nin:
            raise CheckError(f"{here}: state {w[2]} of {tb.cell} out of range")
        bits = tb.states()[int(k)]
        if bits in tb.rows:
            raise CheckError(f"{here}: state {tb.state_name(bits)} of {tb.cell} printed twice")
        vin = [float(x) for x in w[3:3 + nin]]
        for p, b, v in zip(tb.inputs, bits, vin):
            if abs(v - b * VDD) > 1e-6:
                raise CheckError(f"{here}: input {p} of {tb.cell} at {v:g} V, not {b * VDD:g} V "
                                 f"of state {tb.state_name(bits)}")
        vu, vd = float(w[-2]), float(w[-1])
        tb.rows[bits] = (vu, vd, level(vu, vd, f"{here}: {tb.cell} {tb.state_name(bits)}"))
    for tb in tables.values():
        missing = [tb.state_name(b) for b in tb.states() if b not in tb.rows]
        if missing:
            raise CheckError(f"{where}: {tb.cell}: no line for state(s) {'; '.join(missing)} "
                             f"({len(tb.rows)} of {2 ** len(tb.inputs)} printed)")
    return {tb.cell: tb for tb in tables.values()}


def run_truth(kind, temp, cells, folder, name=None, deck=None):
    """Runs the deck (or the given deck text, with its tags) for the cells in one ngspice
    session; {cell: TruthTable}."""
    if deck is None:
        deck, tags = truth_deck(kind, temp, list(cells))
    else:
        deck, tags = deck
    name = name or f"truth_{kind}_{temp:g}C"
    out = run_ngspice(deck, folder, name, temp_c=temp)
    run = Path(folder) / f"{name}.sp"
    return parse_truth(out, tags, kind, temp, run, f"ngspice run {run}")


class Tables:
    """The session's truth tables, {(kind, temp): {cell: TruthTable or CheckError}}: one ngspice
    session per netlist kind and temperature for all the cells asked for at once (prefetch, at
    most two sessions at a time), another only for a cell asked for later."""

    def __init__(self, folder_fn):
        self.folder_fn = folder_fn
        self.cache = {}

    def _run(self, kind, temp, cells):
        res = {}
        ok = []
        for c in cells:             # a cell whose roles, netlist or ports are wrong fails alone
            try:
                ins, out = roles(c)
                cell_nodes(netlist_file(kind, c), c, ins, out, 0, "u")
                ok.append(c)
            except CheckError as e:
                res[c] = e
        if ok:
            try:
                res.update(run_truth(kind, temp, ok, self.folder_fn()))
            except CheckError as e:
                res.update({c: e for c in ok if c not in res})
        return (kind, temp), res

    def prefetch(self, combos, cells):
        todo = [kt for kt in combos if kt not in self.cache]
        if not todo:
            return
        self.folder_fn()
        roles(PREFIX + "nand3_1")            # the kit Liberty parsed once, before the threads
        with ThreadPoolExecutor(max_workers=2) as ex:
            for kt, res in ex.map(lambda kt: self._run(kt[0], kt[1], list(cells)), todo):
                self.cache.setdefault(kt, {}).update(res)

    def get(self, kind, temp, cell):
        got = self.cache.setdefault((kind, temp), {})
        if cell not in got:
            _, res = self._run(kind, temp, [cell])
            got.update(res)
        v = got[cell]
        if isinstance(v, CheckError):
            raise v
        return v


# --------------------------------------------------------------------------------------------
# Judging one cell


def _attr(group, name):
    v = group.attrs.get(name)
    return None if v is None else (v[0].strip().strip('"'), v[1])


def directions(tb, pin):
    """What toggling `pin` 0 -> 1 does to the output over every state of the other inputs:
    {('combinational', 'positive_unate'): [states where the output goes 0 -> 1], (...,
    'negative_unate'): [1 -> 0], ('three_state_enable', 'positive_unate'): [Z -> driven: the
    rising edge enables], ('three_state_enable', 'negative_unate'): [driven -> Z: the falling
    edge enables], ('three_state_disable', 'negative_unate'): [Z -> driven: the falling edge
    disables], ('three_state_disable', 'positive_unate'): [driven -> Z: the rising edge
    disables]}, only the keys with at least one state."""
    i = tb.inputs.index(pin)
    d = {}
    for bits in tb.states():
        if bits[i]:
            continue
        b1 = bits[:i] + (1,) + bits[i + 1:]
        o0, o1 = tb.out(bits), tb.out(b1)
        others = ",".join(f"{p}={b}" for j, (p, b) in enumerate(zip(tb.inputs, bits)) if j != i) or "-"
        keys = []
        if o0 in "01" and o1 in "01" and o0 != o1:
            keys = [("combinational", "positive_unate" if o1 == "1" else "negative_unate")]
        elif o0 == "Z" and o1 != "Z":
            keys = [("three_state_enable", "positive_unate"), ("three_state_disable", "negative_unate")]
        elif o0 != "Z" and o1 == "Z":
            keys = [("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")]
        for k in keys:
            d.setdefault(k, []).append(others)
    return d


@dataclass
class CellVerdict:
    cell: str
    table: TruthTable = None
    states: list = field(default_factory=list)     # (state, expected, simulated, ok)
    function: str = None
    three_state: str = None
    groups: list = field(default_factory=list)     # (where, pin, type, sense, verdict text, ok)
    problems: list = field(default_factory=list)   # every failure, one line each

    @property
    def ok(self):
        return not self.problems


def judge_expressions(cell, pin_group, tb, v):
    """function and three_state of the output pin against the table, state by state."""
    path = pin_group.path
    ins = list(tb.inputs)
    f = _attr(pin_group, "function")
    if f is None:
        v.problems.append(f"{pin_group.where()}: output {tb.output} of {cell} has no function")
        return
    ts = _attr(pin_group, "three_state")
    trees = {}
    for key, got in (("function", f), ("three_state", ts)):
        if got is None:
            continue
        try:
            trees[key] = parse_expr(got[0], ins)
        except ExprError as e:
            v.problems.append(f"{path}:{got[1]}: {key} {got[0]!r} of {cell} cannot be read: {e}")
    v.function = f[0]
    v.three_state = None if ts is None else ts[0]
    if len(trees) != 1 + (ts is not None):
        return
    for bits in tb.states():
        vals = {p: bool(b) for p, b in zip(ins, bits)}
        if "three_state" in trees and eval_expr(trees["three_state"], vals):
            want = "Z"
        else:
            want = "1" if eval_expr(trees["function"], vals) else "0"
        got = tb.out(bits)
        ok = want == got
        v.states.append((tb.state_name(bits), want, got, ok))
        if not ok:
            vu, vd, _ = tb.rows[bits]
            v.problems.append(
                f"{path}:{f[1]}: {cell} at {tb.state_name(bits)}: the library gives {want} "
                f"(function {f[0]!r}, three_state {v.three_state!r}), the netlist {got} "
                f"(pulled up {vu:.4g} V, down {vd:.4g} V; run {tb.run})")


def judge_groups(cell, pin_group, tb, v):
    """Every timing group of the output pin against the directions of the DC table.

    Rules, for each input pin P (directions(): toggling P 0 -> 1 at each state of the others):
    - combinational: a group (P, positive_unate) needs at least one state where the output goes
      0 -> 1, a group (P, negative_unate) one where it goes 1 -> 0. Every direction present
      needs its group. So a unate pin has exactly the one group of its sense (a group of the
      other sense fails: no state moves that way, or if one did, the pin would be non-unate
      and then need both). A non-unate pin (both directions in the table) must have both
      groups, one positive_unate and one negative_unate (the kit's form), each judged to have
      its own direction present. timing_sense non_unate, or none, fails: the kit never
      writes it.
    - three_state_enable: positive_unate = the rising edge of P enables (Z -> driven at some
      state), negative_unate = the falling edge enables (driven -> Z going up at some state);
      three_state_disable: negative_unate = the falling edge disables (Z -> driven going up),
      positive_unate = the rising edge disables. The same presence and completeness rules.
    - A group for a pin the output does not depend on (no direction of any kind), a related
      pin that is not an input of the cell, any other timing_type, or the same (pin, type,
      sense) twice fails.
    """
    ins = list(tb.inputs)
    dirs = {p: directions(tb, p) for p in ins}
    seen = {}
    for g in pin_group.sub("timing"):
        rp, tt, ts = _attr(g, "related_pin"), _attr(g, "timing_type"), _attr(g, "timing_sense")
        where = g.where()
        pin = rp[0] if rp else None
        typ = tt[0] if tt else None
        sense = ts[0] if ts else None
        bad = None
        if pin is None:
            bad = "no related_pin"
        elif pin not in ins:
            bad = f"related_pin {pin} is not an input of {cell} ({' '.join(ins)})"
        elif typ not in TYPES:
            bad = f"timing_type {typ!r} is not one of {', '.join(TYPES)}"
        elif sense not in SENSES:
            bad = f"timing_sense {sense!r} is not positive_unate or negative_unate"
        elif (pin, typ, sense) in seen:
            bad = f"second {typ} {sense} group for {pin} (first at line {seen[(pin, typ, sense)]})"
        if bad:
            v.groups.append((where, pin, typ, sense, bad, False))
            v.problems.append(f"{where}: {cell}: {bad}")
            continue
        seen[(pin, typ, sense)] = g.line
        d = dirs[pin]
        states = d.get((typ, sense))
        if states:
            text = f"{_meaning(typ, sense, pin, tb.output)} at {'; '.join(states)}"
            v.groups.append((where, pin, typ, sense, text, True))
            continue
        if not d:
            text = f"{tb.output} does not depend on {pin} at any state of the others"
        else:
            shown = "; ".join(f"{_meaning(t, s, pin, tb.output)} at {'; '.join(st)}"
                              for (t, s), st in sorted(d.items()))
            text = f"no state where {_meaning(typ, sense, pin, tb.output)} (the table: {shown})"
        v.groups.append((where, pin, typ, sense, text, False))
        v.problems.append(f"{where}: {cell} {pin} -> {tb.output} {typ} {sense}: {text} (run {tb.run})")
    for pin in ins:
        for (typ, sense), states in sorted(dirs[pin].items()):
            if (pin, typ, sense) not in seen:
                v.problems.append(
                    f"{pin_group.where()}: {cell}: no {typ} {sense} group for {pin} -> {tb.output}, "
                    f"but {_meaning(typ, sense, pin, tb.output)} at {'; '.join(states)} (run {tb.run})")


def _meaning(typ, sense, pin, out):
    if typ == "combinational":
        return f"{pin} rising moves {out} " + ("0->1" if sense == "positive_unate" else "1->0")
    if typ == "three_state_enable":
        return f"{pin} {'rising' if sense == 'positive_unate' else 'falling'} enables {out}"
    return f"{pin} {'rising' if sense == 'positive_unate' else 'falling'} disables {out}"


def judge_cell(cell_group, tables, kind, temp):
    """CellVerdict of one cell group of a library."""
    cell = cell_group.name().strip('"')
    v = CellVerdict(cell)
    try:
        ins, out = roles(cell)
    except CheckError as e:
        v.problems.append(f"{cell_group.where()}: {e}")
        return v
    pins = {}
    for p in cell_group.sub("pin"):
        pins.setdefault(p.name().strip('"'), []).append(p)
    lib_in = sorted(n for n, gs in pins.items() if (_attr(gs[0], "direction") or ("",))[0] == "input")
    lib_out = sorted(n for n, gs in pins.items() if (_attr(gs[0], "direction") or ("",))[0] == "output")
    dup = [n for n, gs in pins.items() if len(gs) > 1]
    if dup or lib_in != sorted(ins) or lib_out != [out]:
        v.problems.append(f"{cell_group.where()}: {cell} pins: inputs {' '.join(lib_in)}, outputs "
                          f"{' '.join(lib_out)}{', written twice: ' + ' '.join(dup) if dup else ''}; "
                          f"the cell has inputs {' '.join(ins)} and output {out}")
        return v
    try:
        tb = tables.get(kind, temp, cell)
    except CheckError as e:
        v.problems.append(f"{cell_group.where()}: {cell}: no truth table: {e}")
        return v
    v.table = tb
    pg = pins[out][0]
    judge_expressions(cell, pg, tb, v)
    judge_groups(cell, pg, tb, v)
    return v


# --------------------------------------------------------------------------------------------
# Libraries


@dataclass
class LibVerdict:
    path: Path
    corner: str
    kind: str
    temp: float = None
    cells: list = field(default_factory=list)      # CellVerdict
    left_out: list = field(default_factory=list)   # (cell, MISSES row)
    problems: list = field(default_factory=list)   # library-level failures

    @property
    def ok(self):
        return not self.problems and all(c.ok for c in self.cells)

    def failures(self):
        return self.problems + [p for c in self.cells for p in c.problems]


def judge_library(path, corner, kind, required, tables, misses, percell=None):
    """LibVerdict of a written library: every cell it holds judged; each cell of `required`
    (the listed cells; for a per-cell library, its own cell) missing from it fails, except an
    extracted library's cell named on MISSES.md (misses_row)."""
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
        lib = parse_liberty(path)
        v.temp = library_corner(lib, corner)
    except CheckError as e:
        v.problems.append(str(e))
        return v
    names = {}
    for c in lib.sub("cell"):
        names.setdefault(c.name().strip('"'), []).append(c)
    for n, gs in names.items():
        if len(gs) > 1:
            v.problems.append(f"{gs[1].where()}: cell {n} written twice")
    for n in required:
        if n in names:
            continue
        row = misses_row(misses, n[len(PREFIX):], corner) if kind == "extracted" else None
        if row:
            v.left_out.append((n, row))
        else:
            v.problems.append(f"{path}: listed cell {n} is missing"
                              + (f" (and no MISSES.md row names it, {corner} and extracted)"
                                 if kind == "extracted" else ""))
    if percell and list(names) != [percell]:
        v.problems.append(f"{path}: a per-cell library of {percell} holds {' '.join(names) or 'no cell'}")
    for n, gs in names.items():
        v.cells.append(judge_cell(gs[0], tables, kind, v.temp))
    return v


def _rel(p):
    p = Path(p)
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def report_lines(v: LibVerdict, compact=False):
    """The report's lines of one library: per cell the run, the states and the table, the
    function verdict and each group's verdict (compact: one line per cell)."""
    out = [f"{_rel(v.path)}  ({v.corner}, {v.kind}, "
           f"{'%g C' % v.temp if v.temp is not None else 'temperature not read'}): "
           f"{'pass' if v.ok else 'FAIL'}"]
    out += [f"  FAIL {p}" for p in v.problems]
    for n, row in v.left_out:
        out.append(f"  {n}: left out, MISSES.md: {row.strip()[:120]}")
    for c in v.cells:
        tb = c.table
        nbad = sum(1 for s in c.states if not s[3])
        fverdict = (f"function {c.function!r}" + (f", three_state {c.three_state!r}" if c.three_state else "")
                    + f": {len(c.states) - nbad} of {len(c.states)} states agree") if c.states else None
        if compact:
            groups = ", ".join(f"{pin} {typ} {sense} {'pass' if ok else 'FAIL'}"
                               for _, pin, typ, sense, _, ok in c.groups)
            out.append(f"  {c.cell}: {'pass' if c.ok else 'FAIL'}; {fverdict or 'function not judged'}; "
                       f"groups: {groups or 'none'}" + (f"; run {_rel(tb.run)}" if tb else ""))
            out += [f"    FAIL {p}" for p in c.problems]
            continue
        out.append(f"  {c.cell}: {'pass' if c.ok else 'FAIL'}")
        if tb is not None:
            dm, rm = tb.margins()
            out.append(f"    run {_rel(tb.run)} ({tb.kind}, {tb.temp:g} C): {len(tb.rows)} states of "
                       f"{' '.join(tb.inputs)}; driven outputs within {dm * 1e3:.3g} mV of their rail"
                       + (f", released within {rm * 1e3:.3g} mV of the pull's" if rm is not None else ""))
            out.append("    table: " + " ".join(
                "".join(str(b) for b in bits) + ":" + tb.out(bits) for bits in tb.states()))
        if fverdict:
            out.append("    " + fverdict)
        for where, pin, typ, sense, text, ok in c.groups:
            out.append(f"    group line {where.rsplit(':', 1)[-1]} {pin} {typ} {sense}: "
                       f"{'pass' if ok else 'FAIL'} ({text})")
        out += [f"    FAIL {p}" for p in c.problems]
    return out
