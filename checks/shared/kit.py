"""The kit's files the checks read ($PDK_ROOT/sky130A) and the hd cell names they know.

Imports only the standard library and the shared tools and Liberty reader.
"""

import functools
import os
from pathlib import Path

from .liberty import parse_liberty
from .tools import CheckError

HD = "sky130_fd_sc_hd__"
PINS = ("A", "B", "C")
CELL = "sky130_fd_sc_hd__nand3_1"

KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set: cannot find the kit")
    if not Path(root, "sky130A").is_dir():
        raise CheckError(f"PDK_ROOT={root}: no sky130A folder there")
    return root


def kit_liberty(corner_file="sky130_fd_sc_hd__tt_100C_1v80.lib"):
    p = Path(pdk_root(), "sky130A/libs.ref/sky130_fd_sc_hd/lib", corner_file)
    if not p.is_file():
        raise CheckError(f"kit Liberty {p} is missing")
    return p


@functools.lru_cache(maxsize=None)
def kit_library():
    """The kit's sky130_fd_sc_hd__tt_100C_1v80.lib, parsed once."""
    return parse_liberty(kit_liberty())


def kit_netlist():
    p = Path(pdk_root(), KIT_NETLIST)
    if not p.is_file():
        raise CheckError(f"the kit's hd netlist {p} is missing")
    return p
