"""G3, timed paths (the specification, section 5.4, set-up of section 7): the chain of three
nand3_1, and the path through every cell kind a library holds once it holds more than one, timed
by OpenSTA with the written library and simulated by one ngspice transient of the netlist the
library was made from, at its temperature.

The checks' own: their own deck (checks/decks/g3_path.sp), their own measurements (ngspice
`meas` in that deck, parsed here), their own Tcl for OpenSTA (tcl/g3_path.tcl,
tcl/setup_sec7.tcl). Nothing is imported from savt's product code or templates; the Liberty
reader, the netlists and the tool runners are the checks' shared ones (checks/shared/).

A check that cannot run raises CheckError (missing file or tool, a line that does not parse, a
failed ngspice or sta run); the tests turn that into a failure, never a skip.
"""

import math
import re
from pathlib import Path
from typing import NamedTuple

from shared.decimals import NUM
from shared.decks import fill
from shared.kit import CELL, HD, pdk_root
from shared.netlists import cell_netlist, cell_subckt_ports
from shared.ngspice import parse_meas, run_ngspice
from shared.sta import STA_NUM, run_sta, same_printed, sta_line
from shared.stats import worst
from shared.tools import REPO, TCL, CheckError

VDD = 1.8

G3_BOUND = 0.10
SEC7_TCL = TCL / "setup_sec7.tcl"
SEC7_SPEC = {"clock_period": 10.0, "input_transition": 0.05, "output_load": 0.005,
             "input_delay": 0.0, "output_delay": 0.0, "derate": 1.0}


def sec7_values(path=SEC7_TCL):
    """The section 7 set-up as tcl/setup_sec7.tcl sets it (`set sec7_<name> <value>`), checked
    against the specification's values: the ngspice side of G3 uses the same input transition
    and output load as the STA side."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"STA set-up {p} is missing")
    got = {}
    for n, line in enumerate(p.read_text().splitlines(), 1):
        m = re.match(r"^\s*set\s+sec7_(\w+)\s+(\S+)", line)
        if m:
            if not NUM.match(m.group(2)):
                raise CheckError(f"{p}:{n}: sec7_{m.group(1)} is not a number")
            got[m.group(1)] = float(m.group(2))
    for k, v in SEC7_SPEC.items():
        if k not in got:
            raise CheckError(f"{p}: no sec7_{k}")
        if abs(got[k] - v) > 1e-12:
            raise CheckError(f"{p}: sec7_{k} is {got[k]}, the specification's section 7 says {v}")
    return got


G3_EDGES = ("rise", "fall")      # the edge at the path's input


class G3Stage(NamedTuple):
    """One cell of a timed path: instance uK, driven on `pin`, output `out`; the other inputs
    tied ((pin, 0 or 1), ...) as ties_rise where the output rises, as ties_fall where it falls;
    inverting: the arc's sense with those ties is negative_unate."""
    inst: str
    cell: str
    pin: str
    out: str
    inverting: bool
    ties_rise: tuple
    ties_fall: tuple

    def ties(self, out_edge):
        return self.ties_rise if out_edge == "rise" else self.ties_fall


# The cell kinds of the path through several kinds, in path order: (cell, driven input, output,
# inverting, side inputs tied where the output rises, where it falls). Each tie is a
# sensitising state of the arc's group (the specification, section 4.4), checked against the
# library's own function (g3_check_ties). Where the group has one sensitising state (nand3_1 A;
# a21oi_2 A1; xor2_1 A, positive_unate with B = 0; einvp_2 A, enabled by TE = 1; clkbuf_8 A)
# the tie is that state. Where it has several, the library writes the greatest value over them
# (section 4.4) and OpenSTA times the path with it, so the simulated path takes, for each edge
# of the cell's output, the state of the longest delay on this path: measured on the path
# through the seven cells at 100 C, plain and extracted alike (run
# work/checks/g3ties-20261217-145617-17904, stage delays plain/extracted in ps):
#   o22ai_1 A1 (A2 = 0), B1 B2 = 10 / 01 / 11: Y falling 79.6/104.1, 69.0/92.6, 62.2/83.0;
#     Y rising 127.6/170.7, 125.8/168.9, 136.6/180.4: 10 where Y falls, 11 where it rises.
#   mux2i_1 A0 (S = 0), A1 = 1 / 0: Y rising 107.3/140.1, 90.8/112.8; Y falling 60.2/79.7,
#     71.5/93.6: A1 = 1 where Y rises, 0 where it falls.
# One tie for both edges would leave the simulated path 20 ps (3.5 %) under the library's on one
# edge. The loads along the path are the next cell's input pins; einvp_2, whose kit load axis
# starts at 3.04 fF, drives clkbuf_8's input (4 fF) and clkbuf_8 the output load. Where Z
# writes its own capacitance (the specification, section 4.4), OpenSTA adds it to the net:
# einvp_2 is looked up at clkbuf_8's input plus Z's (the kit writes 2.54 fF), inside the axis
# all the same, and its tables hold that total (characterised at the index less Z's own), while
# the simulated path carries Z's capacitance in the netlist itself.
G3_KINDS = (
    (HD + "nand3_1", "A", "Y", True, (("B", 1), ("C", 1)), (("B", 1), ("C", 1))),
    (HD + "a21oi_2", "A1", "Y", True, (("A2", 1), ("B1", 0)), (("A2", 1), ("B1", 0))),
    (HD + "o22ai_1", "A1", "Y", True, (("A2", 0), ("B1", 1), ("B2", 1)),
     (("A2", 0), ("B1", 1), ("B2", 0))),
    (HD + "xor2_1", "A", "X", False, (("B", 0),), (("B", 0),)),
    (HD + "mux2i_1", "A0", "Y", True, (("A1", 1), ("S", 0)), (("A1", 0), ("S", 0))),
    (HD + "einvp_2", "A", "Z", True, (("TE", 1),), (("TE", 1),)),
    (HD + "clkbuf_8", "A", "X", False, (), ()),
)


def g3_stages(kinds):
    return tuple(G3Stage(f"u{k}", *kd) for k, kd in enumerate(kinds, 1))


G3_CHAIN = g3_stages([G3_KINDS[0]] * 3)
G3_STAGES = tuple(s.inst for s in G3_CHAIN)   # the chain's stages


def g3_kinds_path(cells):
    """The stages of the path through every cell kind in cells, in G3_KINDS order. A cell with
    no place in G3_KINDS is a CheckError: G3 would leave it untimed."""
    known = [k[0] for k in G3_KINDS]
    other = sorted(set(cells) - set(known))
    if other:
        raise CheckError(f"G3 has no place on its path for {', '.join(other)} (it times "
                         f"{', '.join(c[len(HD):] for c in known)})")
    return g3_stages([k for k in G3_KINDS if k[0] in set(cells)])


def g3_paths(cells):
    """{path name: stages} that G3 times with a library holding cells: "chain", the three
    nand3_1, and, once the library holds more than one cell kind (section 5.4), "kinds", the
    path through every kind it holds. A library holding 2 to 4 kinds gets its path through
    those (more than one kind, as section 5.4 asks); the CI sample gives 5, `make all` 7."""
    cells = set(cells)
    if CELL not in cells:
        raise CheckError(f"the library holds no {CELL}: G3 cannot time its chain")
    kinds = g3_kinds_path(cells)
    paths = {"chain": G3_CHAIN}
    if len(kinds) > 1:
        paths["kinds"] = kinds
    return paths


def g3_nets(stages):
    """The path's nets: in, n1, ..., out (stage k drives net k + 1)."""
    return ("in",) + tuple(f"n{k}" for k in range(1, len(stages))) + ("out",)


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def g3_net_edges(stages, edge):
    """The edge at each net of the path (g3_nets) for an edge at the input."""
    out = [edge]
    for st in stages:
        out.append(_flip(out[-1]) if st.inverting else out[-1])
    return tuple(out)


# ---- the cells' functions, as the library writes them

_FN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def liberty_function(expr, values):
    """The value (0 or 1) of a Liberty function expression with the pins' values: ! prefix not,
    ' postfix not, & * or a space and, ^ xor, | + or (inversion first, then xor, then and, then
    or), parentheses, constants 0 and 1. A pin with no value or an unreadable expression is a
    CheckError."""
    toks, pos = [], 0
    text = expr.rstrip()
    while pos < len(text):
        m = _FN_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise CheckError(f"function {expr!r}: cannot read {text[pos:]!r}")
        toks.append(("pin", m.group(1)) if m.group(1) else ("const", int(m.group(2))) if m.group(2)
                    else ("op", m.group(3)))
        pos = m.end()
    k = 0

    def peek():
        return toks[k] if k < len(toks) else ("end", None)

    def take():
        nonlocal k
        k += 1
        return toks[k - 1]

    def primary():
        t = take() if k < len(toks) else ("end", None)
        if t == ("op", "!"):
            return 1 - primary()
        if t == ("op", "("):
            v = or_()
            if peek() != ("op", ")"):
                raise CheckError(f"function {expr!r}: unbalanced parentheses")
            take()
        elif t[0] == "pin":
            if t[1] not in values:
                raise CheckError(f"function {expr!r}: pin {t[1]} has no value")
            v = values[t[1]]
        elif t[0] == "const":
            v = t[1]
        else:
            raise CheckError(f"function {expr!r}: unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            take()
            v = 1 - v
        return v

    def xor_():
        v = primary()
        while peek() == ("op", "^"):
            take()
            v ^= primary()
        return v

    def and_():
        v = xor_()
        while peek() in (("op", "&"), ("op", "*")) or peek()[0] in ("pin", "const") \
                or peek() in (("op", "!"), ("op", "(")):
            if peek() in (("op", "&"), ("op", "*")):
                take()
            v &= xor_()
        return v

    def or_():
        v = and_()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            v |= and_()
        return v

    if not toks:
        raise CheckError(f"function {expr!r} is empty")
    v = or_()
    if k != len(toks):
        raise CheckError(f"function {expr!r}: cannot read from {toks[k][1]!r}")
    return v


def g3_check_ties(lib, stages):
    """Each stage's ties (both sets) sensitise its arc in the library's own cell: every input
    pin of the cell is the driven one or tied, the output's function depends on the driven pin
    with the stage's sense, and a three_state output is enabled. A CheckError names the cell."""
    for st in stages:
        cells = lib.sub("cell", st.cell)
        if len(cells) != 1:
            raise CheckError(f"{lib.where()}: {len(cells)} cell groups {st.cell}, not 1")
        c = cells[0]
        pins = {p.name(): p for p in c.sub("pin")}
        inputs = {n for n, p in pins.items() if p.attr("direction") == "input"}
        if st.out not in pins or pins[st.out].attr("function") is None:
            raise CheckError(f"{c.where()}: {st.cell} has no output {st.out} with a function")
        o = pins[st.out]
        for ties in (st.ties_rise, st.ties_fall):
            given = {p for p, _ in ties} | {st.pin}
            if inputs != given or len(ties) + 1 != len(given):
                raise CheckError(f"{c.where()}: {st.cell} inputs {sorted(inputs)}, G3 drives or "
                                 f"ties {sorted(given)}")
            y = {}
            for v in (0, 1):
                vals = dict(ties)
                vals[st.pin] = v
                y[v] = liberty_function(o.attr("function"), vals)
                ts = o.attr("three_state")
                if ts is not None and liberty_function(ts, vals) != 0:
                    raise CheckError(f"{o.where()}: {st.cell} {st.out} is high impedance with "
                                     f"{_ties_text(ties)} ({st.pin}={v}): three_state {ts!r}")
            if y[0] == y[1]:
                raise CheckError(f"{o.where()}: {st.cell} {st.out} = {o.attr('function')!r} does "
                                 f"not depend on {st.pin} with {_ties_text(ties)}")
            if (y[1] == 0) != st.inverting:
                raise CheckError(f"{o.where()}: {st.cell} {st.pin} -> {st.out} is "
                                 f"{'positive' if y[1] else 'negative'}_unate with "
                                 f"{_ties_text(ties)}, not "
                                 f"{'negative' if st.inverting else 'positive'}_unate")


def _ties_text(ties):
    return ", ".join(f"{p}={v}" for p, v in ties) or "no side input"


def g3_path_text(stages):
    """One line naming the path: cell kinds, driven pins and ties."""
    def ties(st):
        if not st.ties_rise:
            return ""
        if st.ties_rise == st.ties_fall:
            return f" ({_ties_text(st.ties_rise)})"
        return f" ({_ties_text(st.ties_rise)} where {st.out} rises, {_ties_text(st.ties_fall)} where it falls)"
    return " -> ".join(f"{st.cell[len(HD):]} {st.pin}->{st.out}{ties(st)}" for st in stages)


# ---- which cells a library holds

def g3_library_cells(lib, listed, kind, misses_path=None):
    """The cell names the library holds, after checking them against the run's cell list
    (conftest.listed_cells()): every listed cell must be there, except, in an extracted
    library, a cell left out for missing G1 and named on MISSES.md (a row whose first cell
    names the cell and 'extracted', its measured value an error in %); a cell the list does not name
    is a CheckError too."""
    held = [c.name() for c in lib.sub("cell")]
    if len(set(held)) != len(held):
        raise CheckError(f"{lib.where()}: a cell group given twice: {sorted(held)}")
    missing = [c for c in listed if c not in held]
    if missing and kind == "extracted":
        p = Path(misses_path) if misses_path else REPO / "MISSES.md"
        if not p.is_file():
            raise CheckError(f"{p} is missing")
        rows = [[x.strip().lower() for x in ln.strip().strip("|").split("|")]
                for ln in p.read_text().splitlines() if ln.startswith("|")]

        def excused(c):
            return any(re.search(rf"\b{re.escape(c[len(HD):])}\b", r[0]) and "extracted" in r[0]
                       and len(r) > 1 and re.search(r"\d\s*%", r[1]) for r in rows)
        missing = [c for c in missing if not excused(c)]
    if missing:
        raise CheckError(f"{lib.where()}: the cell list names {', '.join(missing)}, which the "
                         f"library does not hold")
    extra = [c for c in held if c not in listed]
    if extra:
        raise CheckError(f"{lib.where()}: holds {', '.join(extra)}, which the cell list does not name")
    return held


# ---- the netlists the paths are simulated with

def g3_instance(name, st, ties, a, y, ports, where):
    """The instance line x<name> of a stage: its ports connected by name (driven pin a, output
    y, ties to vpwr or vgnd, VPWR and VPB to vpwr, VGND and VNB to vgnd)."""
    by = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", st.pin.upper(): a,
          st.out.upper(): y}
    by.update({p.upper(): ("vpwr" if v else "vgnd") for p, v in ties})
    nodes = []
    for p in ports:
        if p.upper() not in by:
            raise CheckError(f"{where}: port {p} of {st.cell} has no connection")
        nodes.append(by[p.upper()])
    if len(set(p.upper() for p in ports)) != len(by):
        raise CheckError(f"{where}: {st.cell} ports {' '.join(ports)} leave a connection unmade")
    return f"x{name} {' '.join(nodes)} {st.cell}"


G3_STEPS_PER_EDGE = 40       # time steps over the fastest edge at most
G3_FASTEST_NS = 0.015        # the fastest 20-80 % edge the step is tied to (checked in each run)
G3_BOUND_FACTOR = 3          # the run stops after this many times the points its step needs


def g3_times(stages, step_scale=1.0):
    """(t2, tstop, tend, maxstep) in ns: the input rises at 0.2 ns and falls at t2; each edge
    has 1 ns plus 0.5 ns a stage to settle; maxstep puts G3_STEPS_PER_EDGE steps on the faster
    of the input ramp and G3_FASTEST_NS."""
    tr = sec7_values()["input_transition"] / 0.6
    gap = 1.0 + 0.5 * len(stages)
    t2 = 0.2 + tr + gap
    tstop = t2 + tr + gap
    maxstep = min(tr, G3_FASTEST_NS) / G3_STEPS_PER_EDGE * step_scale
    return t2, tstop, tstop - 0.05, maxstep


# The simulated path is built twice in one circuit on the one input source: copy "r" is timed
# on the input's rise, copy "f" on its fall, each stage tied as its output's edge there asks
# (G3Stage.ties). Both copies go through both edges (their every net is checked), and nothing
# joins them but the ideal input and supply sources.
G3_COPIES = (("r", "rise"), ("f", "fall"))


def g3_copy_nets(stages, copy):
    return ("in",) + tuple(f"{copy}_{n}" for n in g3_nets(stages)[1:])


def g3_deck(netlist_kind, temp, stages=G3_CHAIN, layout_dir=None, step_scale=1.0):
    """The filled G3 deck (checks/decks/g3_path.sp): the path's cells of the netlist kind at
    temp, input transition and output load from tcl/setup_sec7.tcl, ports by name; the two
    copies of G3_COPIES."""
    sec7 = sec7_values()
    files, lines, meas = [], [], []
    for st in stages:
        path = cell_netlist(netlist_kind, st.cell, layout_dir)
        if path not in files:
            files.append(path)
    t2, tstop, tend, maxstep = g3_times(stages, step_scale)
    half = VDD / 2
    for copy, e in G3_COPIES:
        nets = g3_copy_nets(stages, copy)
        ed = g3_net_edges(stages, e)
        lines.append(f"* copy {copy}: timed on the input's {e}")
        for k, st in enumerate(stages):
            path = cell_netlist(netlist_kind, st.cell, layout_dir)
            lines.append(g3_instance(f"{copy}_{st.inst}", st, st.ties(ed[k + 1]), nets[k], nets[k + 1],
                                     cell_subckt_ports(path, st.cell), path))
        lines.append(f"c{copy}_out {nets[-1]} 0 {{cl}}")
        meas.append(f"meas tran path_in_{e} trig v(in) val={half} {ed[0]}=1 "
                    f"targ v({nets[-1]}) val={half} {ed[-1]}=1")
        for k, st in enumerate(stages):
            meas.append(f"meas tran {st.inst}_in_{e} trig v({nets[k]}) val={half} {ed[k]}=1 "
                        f"targ v({nets[k + 1]}) val={half} {ed[k + 1]}=1")
    for copy, _ in G3_COPIES:
        nets = g3_copy_nets(stages, copy)
        for e in G3_EDGES:
            ed = g3_net_edges(stages, e)
            for k, net in enumerate(nets[1:], 1):
                lo, hi = (0.2 * VDD, 0.8 * VDD) if ed[k] == "rise" else (0.8 * VDD, 0.2 * VDD)
                meas.append(f"meas tran {net}_tt_{e} trig v({net}) val={lo:.4g} {ed[k]}=1 "
                            f"targ v({net}) val={hi:.4g} {ed[k]}=1")
    for net in ("in",) + tuple(n for c, _ in G3_COPIES for n in g3_copy_nets(stages, c)[1:]):
        meas.append(f"meas tran {net}_at_t2 find v({net}) at={t2:.6g}n")
        meas.append(f"meas tran {net}_at_end find v({net}) at={tend:.6g}n")
    bound = G3_BOUND_FACTOR * math.ceil(tstop / maxstep)
    return fill("g3_path.sp", dict(
        pdk_root=pdk_root(), includes="\n".join(f'.include "{p}"' for p in files),
        instances="\n".join(lines), measures="\n".join(meas),
        slew_ns=repr(sec7["input_transition"]), load_pf=repr(sec7["output_load"]),
        temp_c=f"{temp:g}", t2_ns=f"{t2:.6g}", tstop_ns=f"{tstop:.6g}",
        maxstep_ns=f"{maxstep:.6g}", bound=bound))


def g3_meas_names(stages):
    names = [f"path_in_{e}" for e in G3_EDGES]
    names += [f"{st.inst}_in_{e}" for e in G3_EDGES for st in stages]
    for copy, _ in G3_COPIES:
        nets = g3_copy_nets(stages, copy)[1:]
        names += [f"{n}_tt_{e}" for e in G3_EDGES for n in nets]
        names += [f"{n}_at_{w}" for n in nets for w in ("t2", "end")]
    names += ["in_at_t2", "in_at_end"]
    return names


def _deck_number(deck, rx, what):
    m = re.search(rx, deck, re.M)
    if not m:
        raise CheckError(f"G3 deck: no {what}")
    return float(m.group(1))


def parse_g3_sim(out, stages=G3_CHAIN, where="ngspice output", deck=None):
    """{"rise"/"fall": seconds, "stages": {(edge, stage): seconds}, "points": time points,
    "fastest": seconds} from the G3 deck's output: the path from input 50 % to output 50 % (on
    the copy timed on that edge), each stage's own 50-50 delay (they must add up to the
    path's), every net of both copies at its rail (within 1 % of VDD) before the input falls
    and at the end, every net's 20-80 % time no faster than G3_FASTEST_NS (the edge the step is
    tied to), and, where the deck text is given, the run within its bound of time points
    (`stop after`)."""
    v = parse_meas(out, g3_meas_names(stages), where)
    for e, when in (("rise", "t2"), ("fall", "end")):
        ed = g3_net_edges(stages, e)
        for copy, _ in G3_COPIES:
            for net, x_edge in zip(g3_copy_nets(stages, copy), ed):
                x = v[f"{net}_at_{when}"]
                want = VDD if x_edge == "rise" else 0.0
                if abs(x - want) > 0.01 * VDD:
                    raise CheckError(f"{where}: net {net} did not settle after a {e} at the input "
                                     f"({x:.4g} V at {when}, not {want:g} V)")
    res = {e: v[f"path_in_{e}"] for e in G3_EDGES}
    res["stages"] = {(e, st.inst): v[f"{st.inst}_in_{e}"] for e in G3_EDGES for st in stages}
    for e in G3_EDGES:
        total = sum(res["stages"][(e, st.inst)] for st in stages)
        if res[e] <= 0 or abs(total - res[e]) > 1e-3 * res[e]:
            raise CheckError(f"{where}: the stages of a {e} at the input add to {total:.6g} s, "
                             f"the path's delay is {res[e]:.6g} s")
    tts = [(v[f"{n}_tt_{e}"], n, e) for c, _ in G3_COPIES for n in g3_copy_nets(stages, c)[1:]
           for e in G3_EDGES]
    fastest, fn, fe = min(tts)
    if not fastest > 0 or fastest < G3_FASTEST_NS * 1e-9 * (1 - 1e-9):
        raise CheckError(f"{where}: net {fn} takes {fastest * 1e12:.2f} ps from 20 to 80 % after a "
                         f"{fe} at the input, faster than the {G3_FASTEST_NS * 1e3:g} ps the "
                         f"deck's step is tied to")
    res["fastest"] = fastest
    pts = [ln.split() for ln in out.splitlines() if ln.startswith("SIMCHECK-POINTS")]
    if len(pts) != 1 or len(pts[0]) != 2 or not NUM.match(pts[0][1]):
        raise CheckError(f"{where}: no single 'SIMCHECK-POINTS <count>' line")
    res["points"] = int(float(pts[0][1]))
    if deck is not None:
        bound = _deck_number(deck, r"^stop after (\d+)\s*$", "'stop after' bound")
        if res["points"] >= bound:
            raise CheckError(f"{where}: the transient reached its bound of {bound:.0f} time points")
        res["bound"] = int(bound)
    return res


def g3_sim(netlist_kind, temp, folder, stages=G3_CHAIN, name=None, layout_dir=None,
           step_scale=1.0):
    """One transient of the path of the netlist kind at temp (checks/decks/g3_path.sp):
    parse_g3_sim's figures, and "run": the deck's file."""
    name = name or f"g3_chain_{netlist_kind}_{temp:g}C"
    deck = g3_deck(netlist_kind, temp, stages, layout_dir, step_scale)
    out = run_ngspice(deck, folder, name, temp_c=temp)
    res = parse_g3_sim(out, stages, f"ngspice run {Path(folder) / name}.sp", deck)
    res["run"] = Path(folder) / f"{name}.sp"
    return res


# ---- OpenSTA's side

def g3_verilog(stages, module):
    """The structural Verilog of the path (ports in and out, nets n1...; side inputs tied with
    1'b0 and 1'b1, which OpenSTA reads as constants, as in the simulated copy timed on the
    input's rise: OpenSTA's arc is the same with either sensitising state, the library's
    groups having no `when`)."""
    nets = g3_nets(stages)
    edges = g3_net_edges(stages, "rise")
    v = [f"module {module} (in, out);", "  input in;", "  output out;"]
    if len(nets) > 2:
        v.append(f"  wire {', '.join(nets[1:-1])};")
    for k, st in enumerate(stages):
        ties = st.ties(edges[k + 1])
        conns = [f".{st.pin}({nets[k]})"] + [f".{p}(1'b{b})" for p, b in ties] + \
                [f".{st.out}({nets[k + 1]})"]
        v.append(f"  {st.cell} {st.inst} ({', '.join(conns)});")
    v.append("endmodule")
    return "\n".join(v) + "\n"


_G3_LINES = [(k, re.compile(rx.replace("{N}", STA_NUM))) for k, rx in (
    ("blank", r"^$"),
    ("report", r"^SIMCHECK-REPORT (rise|fall)$"),
    ("end", r"^SIMCHECK-END$"),
    ("startpoint", r"^Startpoint: (.*)$"),
    ("endpoint", r"^Endpoint: (.*)$"),
    ("group", r"^Path Group: (\S+)$"),
    ("type", r"^Path Type: (\S+)$"),
    ("header", r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    ("rule", r"^-{20,}$"),
    ("clock", r"^\s+{N}\s+{N}\s+{N}\s+clock clk \((rise|fall) edge\)$"),
    ("network", r"^\s+{N}\s+{N}\s+clock network delay \(ideal\)$"),
    ("pessimism", r"^\s+{N}\s+{N}\s+clock reconvergence pessimism$"),
    ("in_ext", r"^\s+{N}\s+{N} ([\^v]) input external delay$"),
    ("out_ext", r"^\s+{N}\s+{N}\s+output external delay$"),
    ("pin", r"^\s+(?:{N}\s+)?{N}\s+{N}\s+{N} ([\^v]) (\S+) \((\S+)\)$"),
    ("arrival", r"^\s+{N}\s+data arrival time$"),
    ("required", r"^\s+{N}\s+data required time$"),
    ("slack", r"^\s+{N}\s+slack \((MET|VIOLATED)\)$"),
)]


def g3_path_pins(stages):
    """The path report's pin lines as the script's netlist makes them: (pin, cell or port,
    edge flipped against the input's or not, role: port_in, in, out, port_out)."""
    rows = [("in", "in", 0, "port_in")]
    flip = 0
    for st in stages:
        rows.append((f"{st.inst}/{st.pin}", st.cell, flip, "in"))
        flip ^= int(st.inverting)
        rows.append((f"{st.inst}/{st.out}", st.cell, flip, "out"))
    rows.append(("out", "out", flip, "port_out"))
    return rows


def parse_g3_paths(text, where="sta output", sec7=None, stages=G3_CHAIN):
    """{edge at the path's input: {"arrival": seconds, "stages": {stage: seconds}}} from the
    g3_path.tcl path reports (times in ns).

    Strict: every line must be of a form of _G3_LINES, and each report must be the path of the
    stages from port in to port out, pin by pin, each cell's output edge flipped from its input's
    where the stage inverts and the same where not (a tie that OpenSTA did not take as a
    constant shows here as the other sense), each Time the one above plus its Delay, the input
    slew and output load those of section 7, no wire delay, and the data arrival time that at
    out; the required time the clock period less the output delay, and the slack their
    difference."""
    sec7 = sec7 or SEC7_SPEC
    rows = g3_path_pins(stages)
    last_out = rows[-2][0]
    res = {}
    cur = None
    ended = False

    def close(n):
        if cur is None:
            return
        e = cur["edge"]
        if len(cur["pins"]) != len(rows):
            raise CheckError(f"{where}:{n}: the {e} report holds {len(cur['pins'])} path lines, "
                             f"not the path's {len(rows)}")
        if cur.get("arrival") is None or cur.get("neg_arrival") is None or cur.get("slack") is None:
            raise CheckError(f"{where}:{n}: the {e} report is cut short")
        res[e] = dict(arrival=cur["arrival"] * 1e-9,
                      stages={st.inst: cur["stage"][st.inst] * 1e-9 for st in stages})

    for n, line in enumerate(text.splitlines(), 1):
        kind, g = sta_line(line, _G3_LINES, where, n)
        if kind == "blank":
            continue
        if ended:
            raise CheckError(f"{where}:{n}: output after SIMCHECK-END: {line!r}")
        if kind in ("report", "end"):
            close(n)
            cur = None
            if kind == "end":
                ended = True
                continue
            if g[0] in res:
                raise CheckError(f"{where}:{n}: second report for a {g[0]} at the path's input")
            cur = dict(edge=g[0], pins=[], time=None, required=None, stage={}, arrival=None,
                       neg_arrival=None, slack=None)
            continue
        if cur is None:
            raise CheckError(f"{where}:{n}: {line.strip()!r} outside a path report")
        e = cur["edge"]
        if kind == "startpoint":
            if g[0] != "in (input port clocked by clk)":
                raise CheckError(f"{where}:{n}: the path starts at {g[0]!r}, not the port in")
        elif kind == "endpoint":
            if g[0] != "out (output port clocked by clk)":
                raise CheckError(f"{where}:{n}: the path ends at {g[0]!r}, not the port out")
        elif kind == "group":
            if g[0] != "clk":
                raise CheckError(f"{where}:{n}: path group {g[0]}")
        elif kind == "type":
            if g[0] != "max":
                raise CheckError(f"{where}:{n}: path type {g[0]}, not max")
        elif kind in ("in_ext", "pin"):
            vals = [float(x) for x in (g[:-3] if kind == "pin" else g[:2]) if x is not None]
            if kind == "in_ext":
                if g[2] != ("^" if e == "rise" else "v") or vals[0] != sec7["input_delay"]:
                    raise CheckError(f"{where}:{n}: input external delay {line.strip()!r}")
                cur["time"] = vals[1]
                continue
            k = len(cur["pins"])
            if k >= len(rows) or cur["time"] is None:
                raise CheckError(f"{where}:{n}: path line {line.strip()!r} out of place")
            pin, cell, flip, role = rows[k]
            want_edge = ("^" if (e == "rise") != bool(flip) else "v")
            edge_mark, name, cname = g[-3], g[-2], g[-1]
            if name != pin or cname != cell or edge_mark != want_edge:
                raise CheckError(f"{where}:{n}: path line {k} is {edge_mark} {name} ({cname}), "
                                 f"not {want_edge} {pin} ({cell})")
            slew, delay, time_ = vals[-3], vals[-2], vals[-1]
            if not same_printed(time_, cur["time"] + delay, 3):
                raise CheckError(f"{where}:{n}: time {time_} is not {cur['time']} + {delay}")
            if role == "port_in" and not same_printed(slew, sec7["input_transition"]):
                raise CheckError(f"{where}:{n}: input slew {slew}, not {sec7['input_transition']}")
            if pin == last_out and (len(vals) != 4 or not same_printed(vals[0], sec7["output_load"])):
                raise CheckError(f"{where}:{n}: load at out {vals[0] if len(vals) == 4 else None}, "
                                 f"not {sec7['output_load']}")
            if role == "out":
                u = pin.split("/")[0]
                cur["stage"][u] = cur["stage"].get(u, 0.0) + delay
            elif delay != 0.0:
                raise CheckError(f"{where}:{n}: a wire delay {delay} on ideal wires")
            cur["time"] = time_
            cur["pins"].append(pin)
        elif kind == "arrival":
            v = float(g[0])
            if cur["arrival"] is None:
                if len(cur["pins"]) != len(rows) or not same_printed(v, cur["time"]):
                    raise CheckError(f"{where}:{n}: data arrival time {v} is not the arrival at out "
                                     f"{cur['time']}")
                if not v > 0:
                    raise CheckError(f"{where}:{n}: data arrival time {v}")
                cur["arrival"] = v
            elif cur["neg_arrival"] is None and cur["required"] is not None:
                if not same_printed(v, -cur["arrival"]):
                    raise CheckError(f"{where}:{n}: data arrival time {v} in the summary, not "
                                     f"-{cur['arrival']}")
                cur["neg_arrival"] = v
            else:
                raise CheckError(f"{where}:{n}: data arrival time out of place")
        elif kind == "required":
            v = float(g[0])
            want = sec7["clock_period"] - sec7["output_delay"]
            if not same_printed(v, want):
                raise CheckError(f"{where}:{n}: data required time {v}, not {want}")
            cur["required"] = v
        elif kind == "slack":
            v = float(g[0])
            if cur["neg_arrival"] is None or not same_printed(v, cur["required"] - cur["arrival"], 3):
                raise CheckError(f"{where}:{n}: slack {v} is not the required less the arrival time")
            if (g[1] == "MET") != (v >= 0):
                raise CheckError(f"{where}:{n}: slack {v} marked {g[1]}")
            cur["slack"] = v
        elif kind == "clock":
            if g[3] != "rise" or float(g[1]) not in (0.0, sec7["clock_period"]):
                raise CheckError(f"{where}:{n}: clock line {line.strip()!r}")
        elif kind in ("network", "pessimism", "out_ext"):
            if float(g[0]) != 0.0:
                raise CheckError(f"{where}:{n}: {line.strip()!r} adds a delay")
        # header and rule lines carry nothing
    if not ended:
        raise CheckError(f"{where}: no SIMCHECK-END line: the script did not finish")
    for e in G3_EDGES:
        if e not in res:
            raise CheckError(f"{where}: no path report for a {e} at the path's input")
    return res


def parse_g3_sta(text, where="sta output", stages=G3_CHAIN):
    """{edge at the path's input: seconds of the data arrival time at out} (parse_g3_paths)."""
    return {e: r["arrival"] for e, r in parse_g3_paths(text, where, stages=stages).items()}


def g3_sta(lib_path, folder, stages=G3_CHAIN, name="g3_path"):
    """OpenSTA's path with the library: the path's Verilog written to <folder>/<name>.v, read
    by tcl/g3_path.tcl with the library; parse_g3_paths of its output (<folder>/<name>.log)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise CheckError(f"library {lib_path} is missing")
    sec7 = sec7_values()
    top = f"g3_{name}"
    net = Path(folder) / f"{name}.v"
    net.write_text(g3_verilog(stages, top))
    out = run_sta("g3_path.tcl", {"SIMCHECK_LIB": lib_path.resolve(), "SIMCHECK_VERILOG": net.resolve(),
                                  "SIMCHECK_TOP": top}, folder, name)
    return parse_g3_paths(out, f"sta output in {folder}/{name}.log", sec7, stages)


# ---- the verdicts

def g3_judge(sim, sta):
    """G3's verdict on one path: ({edge: (relative error, passes)}, passes, worst edge).

    sim, sta: {edge at the path's input: seconds}, the same edges (rise and fall). The worst
    edge is the one of greatest |relative error| (the first given on a tie), and the verdict is
    its error against G3_BOUND."""
    edges = [e for e in sim if e in G3_EDGES]
    if sorted(edges) != sorted(G3_EDGES) or sorted(e for e in sta if e in G3_EDGES) != sorted(G3_EDGES):
        raise CheckError(f"G3: values for {sorted(sim)} simulated and {sorted(sta)} timed, "
                         f"not {list(G3_EDGES)}")
    res = {}
    for e in edges:
        if not (sim[e] > 0 and math.isfinite(sim[e]) and math.isfinite(sta[e])):
            raise CheckError(f"G3: {e}: simulated {sim[e]}, timed {sta[e]}")
        rel = (sta[e] - sim[e]) / sim[e]
        res[e] = (rel, abs(rel) <= G3_BOUND)
    w = worst(edges, key=lambda e: abs(res[e][0]))
    return res, abs(res[w][0]) <= G3_BOUND, w


def g3_library_verdict(per_path):
    """G3's verdict on a library over its paths: per_path {path name: (sim, sta)} as g3_judge
    takes them. Returns ({path: g3_judge result}, passes, (worst path, worst edge)): the worst
    is the (path, edge) of greatest |relative error| (the first given on a tie); the library
    passes when it is within G3_BOUND, i.e. every path's every edge is."""
    if not per_path:
        raise CheckError("G3: no path to judge")
    res = {p: g3_judge(sim, sta) for p, (sim, sta) in per_path.items()}
    w = worst([(p, r[2]) for p, r in res.items()], key=lambda pe: abs(res[pe[0]][0][pe[1]][0]))
    return res, abs(res[w[0]][0][w[1]][0]) <= G3_BOUND, w
