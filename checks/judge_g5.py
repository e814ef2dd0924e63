"""G5, Yosys (the specification, section 5.5): Yosys maps a small design onto the written
library (ABC restricted to the generic gate types the library's cells implement, then a techmap
per gate type onto the cell chosen for it, tied inputs where a cell has more pins than the
gate), and a SAT miter proves the mapped netlist equal to the design, using the cells'
functions as the written library states them.

This module shares no code with savt's product code. It reads Liberty with the checks' tool
gates' reader (shared/liberty.py, parse_liberty_for_tools), runs Yosys on scripts in yosys/,
and parses its output strictly: a line it does not recognise is a problem, never ignored. Every
judge returns a list of problems (strings); an empty list is a pass.
"""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

from shared.liberty import LibertyError, ToolGroup, parse_liberty_for_tools
from shared.tools import REPO, need_tool, run_tool

YOSYS = REPO / "yosys"


# --------------------------------------------------------------------------- G5: Yosys
# ABC maps onto no library of savt's (no plain inverter, no NAND2), so G5 maps through generic
# gates: ABC restricted to the gate types the library's cells implement, then one techmap per
# gate type onto the cell chosen for it (yosys/g5_map/<gate>_<cell>.v).
G5_PREFIX = "sky130_fd_sc_hd__"
# The cells G5 knows: input pins and output pin.
G5_CELLS = {
    "nand3_1": (("A", "B", "C"), "Y"),
    "a21oi_2": (("A1", "A2", "B1"), "Y"),
    "o22ai_1": (("A1", "A2", "B1", "B2"), "Y"),
    "xor2_1": (("A", "B"), "X"),
    "mux2i_1": (("A0", "A1", "S"), "Y"),
    "einvp_2": (("A", "TE"), "Z"),
    "clkbuf_8": (("A",), "X"),
}
# Per generic gate type, the cells that implement it, in order of preference, each with the
# pins that its techmap drives with a design signal (the others are tied). A cell's own gate type
# (AOI3 on a21oi_2, ...) drives every pin; nand3_1 takes B and C in a NAND and A in an inverter.
G5_IMPL = {
    "$_NAND_": (("nand3_1", ("B", "C")), ("a21oi_2", ("A1", "A2")), ("o22ai_1", ("A1", "B1")),
                ("mux2i_1", ("S", "A1"))),
    "$_NOT_": (("nand3_1", ("A",)), ("a21oi_2", ("A1",)), ("o22ai_1", ("A1",)),
               ("mux2i_1", ("A0",)), ("xor2_1", ("A",)), ("einvp_2", ("A",))),
    "$_AOI3_": (("a21oi_2", ("A1", "A2", "B1")),),
    "$_OAI4_": (("o22ai_1", ("A1", "A2", "B1", "B2")),),
    "$_XOR_": (("xor2_1", ("A", "B")),),
    "$_NMUX_": (("mux2i_1", ("A0", "A1", "S")),),
    "$_BUF_": (("clkbuf_8", ("A",)),),
    "$_TBUF_": (("einvp_2", ("A", "TE")),),
}
# The gate types given to `abc -g` when the library implements them (ABC adds the inverter).
G5_ABC = {"$_NAND_": "NAND", "$_AOI3_": "AOI3", "$_OAI4_": "OAI4", "$_XOR_": "XOR",
          "$_NMUX_": "NMUX"}
# The combinational designs, the first whose gate types the library implements is mapped:
# (top module = file stem, gate types needed, ABC run). Then the three-state design if the
# library holds a three-state cell.
G5_DESIGNS = (("g5_alu", ("$_NAND_", "$_NOT_"), True),
              ("g5_parity", ("$_XOR_", "$_NOT_"), False),
              ("g5_wires", ("$_BUF_",), False))
G5_TRISTATE = ("g5_tristate", ("$_TBUF_", "$_NOT_"), False)
G5_SCRIPT = YOSYS / "g5_map_prove.tcl"
G5_MODEL = YOSYS / "g5_tribuf_model.v"
G5_SUCCESS = "SAT proof finished - no model found: SUCCESS!"
# ABC's own note on every combinational network; it is ABC's, not a Yosys warning.
G5_ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def g5_techmap(gate: str, cell: str) -> Path:
    return YOSYS / "g5_map" / f"{gate.strip('$_').lower()}_{cell}.v"


def g5_cells(lib: ToolGroup, path) -> tuple[dict, list[str]]:
    """{short name: (input pins, output pin, stated function, stated three_state)} of every cell
    the library holds, and the problems: a cell G5 has no mapping for (its function would go
    unproven), a known cell with other pins than G5 connects, or no function on its output."""
    out, p = {}, []
    for c in lib.sub("cell"):
        name = c.args[0] if c.args else ""
        short = name[len(G5_PREFIX):] if name.startswith(G5_PREFIX) else None
        if short not in G5_CELLS:
            p.append(f"{path}: cell {name}: G5 has no mapping for it, so its function would go "
                     f"unproven")
            continue
        ins, outp = G5_CELLS[short]
        pins = {g.args[0]: g for g in c.sub("pin") if g.args}
        got_in = sorted(k for k, g in pins.items() if g.attr("direction") == "input")
        got_out = sorted(k for k, g in pins.items() if g.attr("direction") == "output")
        if got_in != sorted(ins) or got_out != [outp]:
            p.append(f"{path}: cell {name}: inputs {got_in} and outputs {got_out}, G5 connects "
                     f"inputs {sorted(ins)} and output {outp}")
            continue
        func = pins[outp].attr("function")
        if not func:
            p.append(f"{path}: cell {name}: output {outp} states no function")
            continue
        out[short] = (ins, outp, func, pins[outp].attr("three_state"))
    return out, p


def g5_plan(held) -> tuple[dict, list[dict], list[str]]:
    """The route for a library holding the cells `held` (short names): the cell chosen per
    generic gate type, the designs to map (each a dict of the script's settings) and problems
    (no design the cells can implement)."""
    impl = {}
    for gate, choices in G5_IMPL.items():
        for cell, pins in choices:
            if cell in held:
                impl[gate] = (cell, pins)
                break
    designs = []
    comb = [d for d in G5_DESIGNS if all(g in impl for g in d[1])]
    for top, _, abc in comb[:1] + ([G5_TRISTATE] if all(g in impl for g in G5_TRISTATE[1]) else []):
        tri = top == G5_TRISTATE[0]
        designs.append(dict(
            top=top, design=YOSYS / f"{top}.v",
            gates=",".join(G5_ABC[g] for g in G5_ABC if g in impl) if abc else "",
            techmaps={g: g5_techmap(g, impl[g][0]) for g in impl if g != "$_TBUF_"},
            buf="$_BUF_" in impl, tri=tri,
            tbuf=g5_techmap("$_TBUF_", impl["$_TBUF_"][0]) if tri else None))
    p = []
    if not designs:
        p.append(f"no design G5 can map onto the cells {sorted(held) or 'none'}: they make "
                 f"neither a NAND and an inverter, an XOR and an inverter, a buffer, nor a "
                 f"three-state buffer")
    return impl, designs, p


def g5_run(lib_path, run: Path, d: dict, script=None):
    """Runs yosys/g5_map_prove.tcl for one design of the plan in run/<top>/. Returns (problems,
    result) where result holds rc, stderr, the log text, the two stat files (or None where
    missing) and the run folder."""
    lib_path = Path(lib_path)
    script = Path(script or G5_SCRIPT)
    files = [(lib_path, "library"), (Path(d["design"]), "design"), (script, "Yosys script"),
             (G5_MODEL, "proof model")]
    files += [(Path(f), "techmap") for f in d["techmaps"].values()]
    if d["tri"]:
        files.append((Path(d["tbuf"]), "techmap"))
    for f, what in files:
        if not f.is_file():
            return [f"{f}: no such {what}"], None
    need_tool("yosys")
    sub = run / d["top"]
    sub.mkdir(exist_ok=True)
    tmp = sub / "tmp"
    tmp.mkdir(exist_ok=True)
    env = {"TMPDIR": str(tmp), "TERM": os.environ.get("TERM") or "xterm",
           "G5_LIB": str(lib_path), "G5_DESIGN": str(d["design"]), "G5_TOP": d["top"],
           "G5_GATES": d["gates"],
           "G5_TECHMAPS": " ".join(str(f) for f in d["techmaps"].values()),
           "G5_BUF": "1" if d["buf"] else "0", "G5_TRI": "1" if d["tri"] else "0",
           "G5_TBUF": str(d["tbuf"] or ""), "G5_MODEL": str(G5_MODEL), "G5_RUN": str(sub)}
    log = sub / "g5_yosys.log"
    rc, out, err = run_tool(["yosys", "-q", "-l", str(log), "-c", str(script)], sub, env)
    (sub / "g5_stdout.txt").write_text(out + ("\n--- stderr\n" + err if err else ""))
    result = {"rc": rc, "stderr": err, "log": log.read_text() if log.exists() else "",
              "top": d["top"], "run": sub}
    for k in ("generic", "mapped"):
        f = sub / f"g5_{k}_stat.json"
        try:
            result[k] = json.loads(f.read_text())
        except (OSError, ValueError):
            result[k] = None
    return [], result


def cells_by_type(stat, top):
    """{cell type: count} of the top module in a `stat -json` file, or None."""
    if not stat:
        return None
    mods = stat.get("modules", {})
    m = mods.get("\\" + top) or mods.get(top)
    if m is None:
        return None
    return dict(m.get("num_cells_by_type", {}))


def g5_judge(lib_path, result, d: dict, impl: dict) -> list[str]:
    """The verdict on one design's run: Yosys ended well with no error or warning; the generic
    netlist held only gate types the plan gives a cell (and the placed three-state cells); the
    mapped netlist holds exactly the cells those gates map onto, in those numbers; and the proof
    ended in SUCCESS, followed by the script's end marker. Anything else (a failed, undecided or
    missing proof) fails."""
    p = []
    what = f"{lib_path} ({d['top']})"
    rc, err, log = result["rc"], result["stderr"] or "", result["log"]
    if rc != 0:
        p.append(f"{what}: yosys ended with status {rc}")
    for ln in err.splitlines():
        if ln.strip():
            p.append(f"{what}: yosys stderr: {ln}")
    lines = [ln.strip() for ln in log.splitlines()]
    for ln in lines:
        if ln == G5_ABC_NOTE:
            continue
        if re.match(r"^(ERROR|Warning)\b", ln) or "warning" in ln.lower() or "FAIL" in ln \
                or "timeout" in ln.lower() or "interrupted" in ln.lower():
            p.append(f"{what}: yosys: {ln}")
    tbuf_cell = G5_PREFIX + impl["$_TBUF_"][0] if d["tri"] else None
    gen = cells_by_type(result.get("generic"), result["top"])
    want = {}
    if gen is None:
        p.append(f"{what}: no statistics of the generic netlist")
    else:
        allowed = set(d["techmaps"]) | ({tbuf_cell} if tbuf_cell else set())
        if not gen or not set(gen) <= allowed:
            p.append(f"{what}: generic netlist holds {gen}, not only {sorted(allowed)}")
        for g, n in gen.items():
            cell = tbuf_cell if g == tbuf_cell else (G5_PREFIX + impl[g][0] if g in impl else g)
            want[cell] = want.get(cell, 0) + n
    mapped = cells_by_type(result.get("mapped"), result["top"])
    if mapped is None:
        p.append(f"{what}: no statistics of the mapped netlist")
    elif not mapped or mapped != want:
        p.append(f"{what}: mapped netlist holds {mapped}, the generic gates map onto {want}")
    succ = [i for i, ln in enumerate(lines) if ln == G5_SUCCESS]
    done = [i for i, ln in enumerate(lines) if ln == "G5 proof_done"]
    if len(succ) != 1 or len(done) != 1 or not succ[0] < done[0]:
        p.append(f"{what}: no decided proof (SUCCESS lines {len(succ)}, "
                 f"end markers {len(done)})")
    return p


def g5_coverage(held, impl, results) -> tuple[dict, list[str]]:
    """Over the designs' runs: {cell: number used} and the problems: a cell the library holds
    that no mapping uses, or whose pin no mapping drives with a design signal (its part in the
    written function goes unproven), and a library of several cell kinds mapped onto one."""
    used, pins = {}, {}
    for d, r in results:
        gen = cells_by_type(r.get("generic"), r["top"]) or {}
        for g, n in gen.items():
            if n < 1:
                continue
            if g in impl:
                cell, ps = impl[g]
            elif d["tri"] and g == G5_PREFIX + impl["$_TBUF_"][0]:
                cell, ps = impl["$_TBUF_"]
            else:
                continue
            pins.setdefault(cell, set()).update(ps)
        for c, n in (cells_by_type(r.get("mapped"), r["top"]) or {}).items():
            short = c[len(G5_PREFIX):] if c.startswith(G5_PREFIX) else c
            used[short] = used.get(short, 0) + n
    p = []
    for cell in sorted(held):
        if not used.get(cell):
            p.append(f"cell {G5_PREFIX}{cell} is held but no mapping uses it: its function "
                     f"is not proven")
            continue
        ins = G5_CELLS[cell][0]
        idle = [x for x in ins if x not in pins.get(cell, set())]
        if idle:
            p.append(f"cell {G5_PREFIX}{cell}: no mapping drives pin(s) {idle} with a design "
                     f"signal, so their part in its function is not proven")
    if len(held) > 1 and len([c for c in used if used[c]]) < 2:
        p.append(f"the library holds {len(held)} cell kinds, the mappings use "
                 f"{sorted(used) or 'none'}: not more than one")
    return used, p


def g5(lib_path, run: Path, script=None, maps=None):
    """G5 on one library: (problems, summary). The summary holds the cells held with their
    stated functions, the gate type to cell choices, per design its run folder and mapped
    cells, and the cells used over all designs. maps: {gate type: techmap file} replacing the
    plan's (planted techmaps)."""
    lib_path = Path(lib_path)
    summary = {"held": {}, "impl": {}, "designs": [], "used": {}}
    if not lib_path.is_file():
        return [f"{lib_path}: no such library"], summary
    try:
        lib = parse_liberty_for_tools(lib_path)
    except LibertyError as e:
        return [str(e)], summary
    held, p = g5_cells(lib, lib_path)
    summary["held"] = {c: (v[2], v[3]) for c, v in held.items()}
    impl, designs, p2 = g5_plan(held)
    summary["impl"] = {g: c for g, (c, _) in impl.items()}
    p += [f"{lib_path}: {x}" for x in p2]
    if p:
        return p, summary
    results = []
    for d in designs:
        if maps:
            d["techmaps"] = {g: Path(maps.get(g, f)) for g, f in d["techmaps"].items()}
            if d["tri"] and "$_TBUF_" in maps:
                d["tbuf"] = Path(maps["$_TBUF_"])
        p2, r = g5_run(lib_path, run, d, script)
        if p2:
            return p + p2, summary
        p += g5_judge(lib_path, r, d, impl)
        results.append((d, r))
        summary["designs"].append(dict(top=d["top"], run=r["run"], gates=d["gates"],
                                       mapped=cells_by_type(r.get("mapped"), r["top"]) or {}))
    used, p2 = g5_coverage(held, impl, results)
    summary["used"] = used
    p += [f"{lib_path}: {x}" for x in p2]
    return p, summary
