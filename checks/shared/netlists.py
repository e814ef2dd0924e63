"""The checks' own SPICE netlist readers: which netlist a library was made from (the kit's hd
netlist or Magic's extraction in work/layout/), a cell's subcircuit ports in their own order
(`+` continuation lines joined), and the kit's nand3_1 devices.

Imports only the standard library and the shared tools and kit.
"""

import functools
from pathlib import Path

from .kit import CELL, kit_netlist, pdk_root
from .tools import REPO, CheckError

# Magic's extractions (`make layout`), <cell>.spice each
LAYOUT = REPO / "work" / "layout"
POWER = ("VGND", "VNB", "VPB", "VPWR")
EXTRACTED_NETLIST = LAYOUT / f"{CELL}.spice"
CELL_PORTS = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")


# --------------------------------------------------------------------------------------------
# nand3_1's netlists


def netlist_path(kind):
    """The netlist a library of this kind was made from: the kit's hd SPICE netlist (plain) or
    Magic's extraction of nand3_1 with parasitic C (extracted, from `make layout`)."""
    if kind == "plain":
        p = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    elif kind == "extracted":
        p = EXTRACTED_NETLIST
    else:
        raise CheckError(f"netlist kind {kind!r} is neither plain nor extracted")
    if not p.is_file():
        raise CheckError(f"{kind} netlist {p} is missing")
    return p


def subckt_ports(path, cell=CELL, want=CELL_PORTS):
    """(ports in the subcircuit's own order, line number) of cell in a SPICE file (the checks'
    own reading: `+` continuation lines joined). The ports must be `want` by name (nand3_1's
    eight unless told; want=None: not checked)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    ports, line = port_order(path, cell)
    if want is not None and sorted(p.upper() for p in ports) != sorted(w.upper() for w in want):
        raise CheckError(f"{path}:{line}: {cell} ports {' '.join(ports)} are not {' '.join(want)}")
    if len(set(p.upper() for p in ports)) != len(ports):
        raise CheckError(f"{path}:{line}: {cell} names a port twice: {' '.join(ports)}")
    return ports, line


def cell_ports(kind):
    path = netlist_path(kind)
    ports, line = subckt_ports(path)
    return path, ports, line


def instance_nodes(ports, a, b, c, y, where="netlist"):
    """The node list of one nand3_1 instance in the subcircuit's own port order, connected by
    port name: inputs a, b, c, output y, VPWR and VPB to vpwr, VGND and VNB to vgnd."""
    by_name = {"A": a, "B": b, "C": c, "Y": y, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    out = []
    for p in ports:
        if p.upper() not in by_name:
            raise CheckError(f"{where}: port {p} of {CELL} has no connection")
        out.append(by_name[p.upper()])
    return " ".join(out)


# --------------------------------------------------------------------------------------------
# Any hd cell's netlists, ports in their own order


def netlist_file(kind, cell):
    """The netlist a library of this kind was made from: the kit's hd SPICE netlist (plain) or
    Magic's extraction work/layout/<cell>.spice (extracted)."""
    if kind == "plain":
        p = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    elif kind == "extracted":
        p = LAYOUT / f"{cell}.spice"
    else:
        raise CheckError(f"netlist kind {kind!r} is neither plain nor extracted")
    if not p.is_file():
        raise CheckError(f"{kind} netlist of {cell}: {p} is missing")
    return p


def port_order(path, cell):
    """The ports of `.subckt cell` in path, in its own order (`+` lines joined); unlike
    subckt_ports, not checked against a list of ports."""
    found, cur = [], None
    for n, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and cur is not None:
            cur[1].extend(raw[1:].split())
            continue
        cur = None
        w = raw.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            cur = (n, w[2:])
            found.append(cur)
    if not found:
        raise CheckError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise CheckError(f"{path}:{found[1][0]}: second .subckt {cell}")
    line, ports = found[0]
    return [p for p in ports if "=" not in p], line


def cell_netlist(kind, cell, layout_dir=None):
    """The netlist of a cell of the netlist kind: the kit's hd SPICE netlist (plain) or Magic's
    extraction with parasitic C, <layout_dir>/<cell>.spice (extracted; work/layout/)."""
    if kind == "plain":
        return kit_netlist()
    if kind == "extracted":
        p = (Path(layout_dir or LAYOUT) / f"{cell}.spice").resolve()
        if not p.is_file():
            raise CheckError(f"extracted netlist {p} is missing")
        return p
    raise CheckError(f"netlist kind {kind!r} is neither plain nor extracted")


@functools.lru_cache(maxsize=None)
def _kit_ports(netlist, cell):
    return tuple(subckt_ports(netlist, cell, want=None)[0])


def cell_subckt_ports(path, cell):
    """The cell's ports in the subcircuit's own order in the SPICE file path, checked by name
    against the ports of the kit's hd netlist's subcircuit of the cell."""
    return subckt_ports(path, cell, want=_kit_ports(kit_netlist(), cell))[0]


# --------------------------------------------------------------------------------------------
# The kit's nand3_1 devices (the checks' own reading of the kit's netlist)

def kit_subckt_devices(cell=CELL):
    """[(name, drain, gate, source, bulk, model)] of the cell in the kit's hd SPICE netlist
    (the checks' own reading: `+` continuation lines joined, X lines only)."""
    path = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise CheckError(f"kit netlist {path} is missing")
    lines = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((n, raw))
    devs = None
    for n, line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            devs = []
            continue
        if devs is None:
            continue
        if words[0].lower() == ".ends":
            if not devs:
                raise CheckError(f"{path}:{n}: {cell} has no devices")
            return devs
        if words[0][0] in "xX":
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise CheckError(f"{path}:{n}: cannot read device line {line!r}")
            devs.append((words[0], words[1], words[2], words[3], words[4], words[5]))
        elif not words[0].startswith("*"):
            raise CheckError(f"{path}:{n}: unexpected line in {cell}: {line!r}")
    raise CheckError(f"{path}: no complete subcircuit {cell}")
