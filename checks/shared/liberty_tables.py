"""What the checks read from a parsed library (liberty.parse_liberty): its units, its delay and
slew tables on the slew and load axes, nand3_1's arcs and pin capacitances.

Imports only the standard library and the shared tools, decimals and kit.
"""

import re

from .decimals import number, numbers
from .kit import CELL, PINS
from .tools import CheckError

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def lib_units(lib):
    """(seconds per time unit, farads per capacitance unit) from the library header."""
    tu = lib.attr("time_unit")
    if tu is None:
        raise CheckError(f"{lib.where()}: library has no time_unit")
    m = re.match(r'^"?\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*"?$', tu)
    if not m:
        raise CheckError(f"{lib.where()}: cannot read time_unit {tu}")
    t = float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]
    cl = lib.complex.get("capacitive_load_unit")
    if not cl:
        raise CheckError(f"{lib.where()}: library has no capacitive_load_unit")
    if len(cl) > 1:
        raise CheckError(f"{lib.path}:{cl[1][1]}: capacitive_load_unit given twice")
    args, line = cl[0]
    if len(args) != 2:
        raise CheckError(f"{lib.path}:{line}: cannot read capacitive_load_unit")
    unit = args[1].strip().strip('"').lower()
    if unit not in ("ff", "pf"):
        raise CheckError(f"{lib.path}:{line}: capacitive_load_unit unit {unit!r}")
    c = number(args[0], f"{lib.path}:{line}") * {"ff": 1e-15, "pf": 1e-12}[unit]
    return t, c


class Table:
    """A delay or slew table in seconds, indexed by slew (s) and load (F)."""

    def __init__(self, slews, loads, values, where):
        self.slews, self.loads, self.values, self.where = slews, loads, values, where

    def at(self, i, j):
        return self.values[i][j]


def read_table(group, lib, templates, tunit, cunit):
    """The Table of one table group (cell_rise, ...) of a cell: its template's variables slew by
    load or load by slew, its own index_1, index_2 and values, in seconds and farads."""
    where = group.where()
    tmpl = templates.get(group.name())
    if tmpl is None:
        raise CheckError(f"{where}: table template {group.name()!r} not defined in the library")
    v1 = (tmpl.attr("variable_1") or "").strip('"')
    v2 = (tmpl.attr("variable_2") or "").strip('"')
    order = (v1, v2)
    if order not in (("input_net_transition", "total_output_net_capacitance"),
                     ("total_output_net_capacitance", "input_net_transition")):
        raise CheckError(f"{tmpl.where()}: template variables {order} are not slew by load")
    for key in ("index_1", "index_2", "values"):
        if key not in group.complex:
            raise CheckError(f"{where}: {group.kind} table has no {key} of its own")
        if len(group.complex[key]) > 1:
            raise CheckError(f"{group.path}:{group.complex[key][1][1]}: {key} given twice in "
                             f"{group.kind} (first on line {group.complex[key][0][1]})")
    i1 = numbers(",".join(group.complex["index_1"][0][0]), f"{group.path}:{group.complex['index_1'][0][1]}")
    i2 = numbers(",".join(group.complex["index_2"][0][0]), f"{group.path}:{group.complex['index_2'][0][1]}")
    vargs, vline = group.complex["values"][0]
    rows = [numbers(r, f"{group.path}:{vline}") for r in vargs]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise CheckError(f"{group.path}:{vline}: values are not {len(i1)} rows of {len(i2)}")
    if order[0] == "input_net_transition":
        slews, loads, vals = i1, i2, rows
    else:
        slews, loads = i2, i1
        vals = [[rows[j][i] for j in range(len(i1))] for i in range(len(i2))]
    return Table([s * tunit for s in slews], [c * cunit for c in loads],
                 [[v * tunit for v in r] for r in vals], where)


def table_cell(lib, cell):
    """(the cell's group, the library's table templates by name, its time and capacitance units
    in seconds and farads) of the one cell named `cell` of a table_lookup library; None if the
    library holds no such cell. Another delay model, or the cell written twice, is a
    CheckError."""
    tunit, cunit = lib_units(lib)
    if lib.attr("delay_model") is None or lib.attr("delay_model").strip('"') != "table_lookup":
        raise CheckError(f"{lib.where()}: delay_model is not table_lookup")
    templates = {g.name(): g for g in lib.sub("lu_table_template")}
    cells = lib.sub("cell", cell)
    if not cells:
        return None
    if len(cells) > 1:
        raise CheckError(f"{cells[1].where()}: cell {cell} written twice")
    return cells[0], templates, tunit, cunit


def nand3_tables(lib, cell=CELL):
    """{(pin, kind): Table} for the cell's A, B, C -> Y arcs; CheckError if any is missing.

    Returns None if the library holds no such cell."""
    found = table_cell(lib, cell)
    if found is None:
        return None
    cg, templates, tunit, cunit = found
    ys = cg.sub("pin", "Y")
    if len(ys) != 1:
        raise CheckError(f"{cg.where()}: cell {cell} has {len(ys)} pin Y groups")
    out = {}
    for t in ys[0].sub("timing"):
        rp = (t.attr("related_pin") or "").strip('"')
        if rp not in PINS:
            raise CheckError(f"{t.where()}: timing group with related_pin {rp!r}")
        sense = (t.attr("timing_sense") or "").strip('"')
        if sense != "negative_unate":
            raise CheckError(f"{t.where()}: timing_sense of {rp} -> Y is {sense!r}, not negative_unate")
        for kind in KINDS:
            gs = t.sub(kind)
            if len(gs) != 1:
                raise CheckError(f"{t.where()}: {len(gs)} {kind} tables for {rp} -> Y")
            if (rp, kind) in out:
                raise CheckError(f"{t.where()}: second {kind} table for {rp} -> Y")
            out[(rp, kind)] = read_table(gs[0], lib, templates, tunit, cunit)
    for pin in PINS:
        for kind in KINDS:
            if (pin, kind) not in out:
                raise CheckError(f"{cg.where()}: no {kind} table for {pin} -> Y")
    return out


def pin_caps(lib, cell=CELL):
    """{pin: {capacitance, rise_capacitance, fall_capacitance}} in farads."""
    _, cunit = lib_units(lib)
    cells = lib.sub("cell", cell)
    if len(cells) != 1:
        raise CheckError(f"{lib.where()}: library holds {len(cells)} cells named {cell}")
    out = {}
    for pin in PINS:
        gs = cells[0].sub("pin", pin)
        if len(gs) != 1:
            raise CheckError(f"{cells[0].where()}: {len(gs)} pin {pin} groups")
        d = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = gs[0].attrs.get(key)
            if v is None:
                raise CheckError(f"{gs[0].where()}: pin {pin} has no {key}")
            d[key] = number(v[0], f"{gs[0].path}:{v[1]}") * cunit
        out[pin] = d
    return out


def nom_temperature(lib):
    v = lib.attrs.get("nom_temperature")
    if v is None:
        raise CheckError(f"{lib.where()}: library has no nom_temperature")
    return number(v[0], f"{lib.path}:{v[1]}")


def axis_index(axis, value, rel=1e-5):
    """Index of value in axis (relative tolerance), or None."""
    for i, a in enumerate(axis):
        if abs(a - value) <= rel * max(abs(a), abs(value)):
            return i
    return None
