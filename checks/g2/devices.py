"""The devices that drive a three-state output (subckt_devices, driving_devices): the
transistors of the cell's subcircuit that have drain or source on the output net and the
polarity that drives the enabled level, read from the netlist the library was made from (the
kit's hd SPICE netlist, or Magic's extraction work/layout/<cell>.spice) by the checks' own
reading, never by instance name (Magic names the devices otherwise than the kit). Imports the
shared package.
"""
from __future__ import annotations

from pathlib import Path

from shared.tools import CheckError

MODEL_PREFIX = "sky130_fd_pr__"


def _joined(path):
    """(line number, text) of the file's lines, `+` continuation lines joined to theirs."""
    out = []
    for n, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
        else:
            out.append((n, raw))
    return out


def polarity(model, where):
    """'nfet' or 'pfet' from a kit device model name (sky130_fd_pr__nfet_01v8, ...)."""
    m = model.lower()
    for p in ("nfet", "pfet"):
        if m.startswith(MODEL_PREFIX + p + "_"):
            return p
    raise CheckError(f"{where}: device model {model} is neither a kit nfet nor a kit pfet")


def subckt_devices(path, cell):
    """[(name, drain, gate, source, bulk, model, line)] of the transistors of `.subckt cell` in
    the SPICE file path: its X lines of a kit device model (sky130_fd_pr__nfet_* or pfet_*).
    Capacitor and resistor lines (Magic's parasitics) are passed over; any other element line
    (an M line, an X line of another model, a nested subcircuit) is a CheckError naming file
    and line, as is a cell with no such subcircuit, two of them or no device."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    devs, inside, found = None, False, 0
    for n, line in _joined(path):
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt":
            if inside:
                raise CheckError(f"{path}:{n}: a .subckt inside .subckt {cell}")
            if len(w) > 1 and w[1] == cell:
                inside, found, devs = True, found + 1, []
                if found > 1:
                    raise CheckError(f"{path}:{n}: second .subckt {cell}")
            continue
        if not inside:
            continue
        if key == ".ends":
            inside = False
            continue
        if key[0] in "cr":
            continue
        if key[0] == "x" and len(w) >= 6 and w[5].lower().startswith(MODEL_PREFIX):
            polarity(w[5], f"{path}:{n}")
            devs.append((w[0], w[1], w[2], w[3], w[4], w[5], n))
            continue
        raise CheckError(f"{path}:{n}: {cell}: cannot read element line {line.strip()!r} (the checks "
                         f"read kit transistors, capacitors and resistors)")
    if not found:
        raise CheckError(f"{path}: no .subckt {cell}")
    if inside:
        raise CheckError(f"{path}: .subckt {cell} has no .ends")
    if not devs:
        raise CheckError(f"{path}: {cell} has no transistor")
    return devs


def driving_devices(path, cell, out, drive):
    """[(name, model)] of the transistors of polarity drive ('nfet' or 'pfet') that have drain
    or source on node out (the subcircuit's output port; SPICE node names are case-blind);
    CheckError where there is none."""
    o = out.lower()
    got = [(d[0], d[5]) for d in subckt_devices(path, cell)
           if polarity(d[5], f"{path}:{d[6]}") == drive and o in (d[1].lower(), d[3].lower())]
    if not got:
        raise CheckError(f"{path}: {cell} has no {drive} with drain or source on its output {out}")
    return got


def current_name(inst, device, model):
    """ngspice's name of the drain current of kit device `device` inside cell instance x<inst>
    (the kit's device subcircuit holds one M line named m<model>)."""
    return f"@m.x{inst}.{device.lower()}.m{model.lower()}[id]"
