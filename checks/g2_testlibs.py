"""G2's test input libraries: a made-up library whose values come from a formula the test
chooses (write_madeup), and text changes of a written library's copy (new_form, the planted
changes of einvp_2's three-state groups). Only tests import this file; no judge does.

Imports only the standard library, the shared package, the made-up axes (madeup.py) and G2's
table kinds.
"""
from __future__ import annotations

import re
from pathlib import Path

from g2.settings import KINDS, group_kinds
from madeup import KIT_LOADS_PF, KIT_SLEWS_NS
from shared.libraries import corner_condition_name

P = "sky130_fd_sc_hd__"
EINVP = P + "einvp_2"


# --------------------------------------------------------------------------------------------
# A made-up library of three cells, each arc kind, tables exact under bilinear interpolation


def _with_midpoints(axis):
    out = [axis[0]]
    for a, b in zip(axis, axis[1:]):
        out += [(a * b) ** 0.5, b]
    return tuple(out)


GRID13_SLEWS = _with_midpoints(KIT_SLEWS_NS)
GRID13_LOADS = _with_midpoints(KIT_LOADS_PF)

MADEUP_CELLS = {
    P + "nand3_1": dict(inputs=("A", "B", "C"), out="Y", function="(!A) | (!B) | (!C)",
                        groups=[(p, "combinational", "negative_unate") for p in "ABC"]),
    P + "xor2_1": dict(inputs=("A", "B"), out="X", function="(A&!B) | (!A&B)",
                       groups=[(p, "combinational", s) for p in "AB" for s in ("positive_unate", "negative_unate")]),
    EINVP: dict(inputs=("A", "TE"), out="Z", function="(!A)", three_state="(TE')",
                groups=[("A", "combinational", "negative_unate"), ("TE", "three_state_enable", "positive_unate"),
                        ("TE", "three_state_disable", "negative_unate")]),
}


def with_output_caps(spec, rise_pf, fall_pf):
    """A made-up cell spec whose output pin writes capacitance, rise_capacitance and
    fall_capacitance, on a load axis that starts at the made-up axis' first value plus the
    greater of the two (as the kit's einvp_2 axis starts at 0.0005 pF plus its Z capacitance)."""
    shift = max(rise_pf, fall_pf)
    return dict(spec, caps=(rise_pf, fall_pf), loads=tuple(x + shift for x in GRID13_LOADS))


def bilinear(ci, gi, ki, s, c):
    """A made-up table value (ns), exact under bilinear interpolation, distinct per cell,
    group and table kind."""
    return 0.01 + 0.05 * ci + (1 + gi) * 0.1 * s + (1 + ki) * 2.0 * c + 0.3 * s * c


def write_madeup(path, cells=MADEUP_CELLS, value=bilinear, temp=150, slews=GRID13_SLEWS, loads=GRID13_LOADS):
    """The made-up library: each group the table kinds of its kind (a three_state_disable group
    cell_rise and cell_fall only); a cell spec's `loads` replaces the load axis for its tables
    and its `caps` (rise, fall pF) are written on its output pin."""
    corner = "hot150" if temp == 150 else "tt100"
    oc = corner_condition_name(corner)
    fmt = lambda xs: ", ".join(f"{x:.10g}" for x in xs)   # noqa: E731
    L = [f'library ("savt_hd__{oc}") {{', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1.0, "pf");', "  nom_process : 1.0;",
         f"  nom_temperature : {temp};", "  nom_voltage : 1.8;",
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
         "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
         "  slew_derate_from_library : 1.0;",
         f'  operating_conditions ("{oc}") {{', f"    process : 1.0; temperature : {temp}; voltage : 1.8;", "  }",
         f'  default_operating_conditions : "{oc}";',
         '  lu_table_template ("g2_tbl") {', '    variable_1 : "input_net_transition";',
         '    variable_2 : "total_output_net_capacitance";', f'    index_1 ("{fmt(range(1, len(slews) + 1))}");',
         f'    index_2 ("{fmt(range(1, len(loads) + 1))}");', "  }"]
    for ci, (name, spec) in enumerate(cells.items()):
        cl = spec.get("loads", loads)
        L += [f'  cell ("{name}") {{', "    area : 5.0;"]
        for p in spec["inputs"]:
            L.append(f'    pin ("{p}") {{ direction : "input"; capacitance : 0.002; }}')
        L += [f'    pin ("{spec["out"]}") {{', '      direction : "output";']
        if spec.get("caps"):
            cr, cf = spec["caps"]
            L += [f"      capacitance : {(cr + cf) / 2:.10g};", f"      rise_capacitance : {cr:.10g};",
                  f"      fall_capacitance : {cf:.10g};"]
        L.append(f'      function : "{spec["function"]}";')
        if spec.get("three_state"):
            L.append(f'      three_state : "{spec["three_state"]}";')
        for gi, (rp, tt, sn) in enumerate(spec["groups"]):
            L += ["      timing () {", f'        related_pin : "{rp}";', f'        timing_sense : "{sn}";',
                  f'        timing_type : "{tt}";']
            for ki, kind in enumerate(KINDS):
                if kind not in group_kinds(tt):
                    continue
                rows = [[value(ci, gi, ki, s, c) for c in cl] for s in slews]
                vals = ", \\\n            ".join('"' + fmt(r) + '"' for r in rows)
                L += [f'        {kind} ("g2_tbl") {{', f'          index_1 ("{fmt(slews)}");',
                      f'          index_2 ("{fmt(cl)}");', f"          values ({vals});", "        }"]
            L.append("      }")
        L += ["    }", "  }"]
    L.append("}")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


# --------------------------------------------------------------------------------------------
# Text changes of a written library's copy


def block_end(text, i):
    """The index just past the '}' that closes the first '{' at or after i."""
    depth = 0
    for k in range(text.index("{", i), len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise ValueError(f"no closing brace after {i}")


def blocks(text, head, start=0, end=None):
    """[(start, end)] of the groups `head (...) {...}` (head a word) within text[start:end]."""
    end = len(text) if end is None else end
    out = []
    for m in re.finditer(rf"\b{head}\s*\(", text[start:end]):
        a = start + m.start()
        if out and a < out[-1][1]:
            continue
        out.append((a, block_end(text, a)))
    return out


def cell_span(text, cell=EINVP):
    (span,) = [(a, b) for a, b in blocks(text, "cell") if text[a:text.index("{", a)].count(f'"{cell}"')]
    return span


def timing_span(text, ttype, cell=EINVP):
    """(start, end) of the cell's one timing group of timing_type ttype."""
    a, b = cell_span(text, cell)
    (span,) = [(x, y) for x, y in blocks(text, "timing", a, b) if f'timing_type : "{ttype}";' in text[x:y]]
    return span


def _line_start(text, i):
    return text.rfind("\n", 0, i) + 1


def table_span(text, ttype, kind, cell=EINVP):
    """(start of its line, end of its line) of one table of the cell's group of kind ttype."""
    x, y = timing_span(text, ttype, cell)
    (span,) = blocks(text, kind, x, y)
    return _line_start(text, span[0]), text.index("\n", span[1]) + 1


def new_form(text, cap_pf=0.0025, cell=EINVP):
    """The library text with the cell's three-state output in the form of section 4.4: its
    three_state_disable group without transition tables, and the output pin with capacitance,
    rise_capacitance and fall_capacitance of cap_pf where it writes no capacitance. A library
    already in that form comes back unchanged."""
    for kind in ("fall_transition", "rise_transition"):
        x, y = timing_span(text, "three_state_disable", cell)
        if blocks(text, kind, x, y):
            a, b = table_span(text, "three_state_disable", kind, cell)
            text = text[:a] + text[b:]
    a, b = cell_span(text, cell)
    (pin,) = [(x, y) for x, y in blocks(text, "pin", a, b) if 'direction : "output";' in text[x:y]]
    body = text[pin[0]:pin[1]]
    if re.search(r"\bcapacitance\s*:", body):
        return text
    m = re.search(r'\n([ \t]*)direction : "output";\n', body)
    ind = m.group(1)
    add = "".join(f"{ind}{k} : {cap_pf:.10f};\n" for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
    at = pin[0] + m.end()
    return text[:at] + add + text[at:]


def _swap(text, one, two):
    """text with the spans one and two (not overlapping) exchanged."""
    (a, b), (c, d) = sorted([one, two])
    return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]


def _values_span(text, span):
    """(start, end) of the `values (...)` attribute inside a table's span."""
    i = text.index("values", span[0], span[1])
    return i, text.index(");", i) + 2


def swap_timing_types(text, cell=EINVP):
    """The cell's three_state_enable and three_state_disable delay tables exchanged: each
    group's cell_rise and cell_fall values under the other's timing_type (the enable group
    keeps its transition tables; the written table kinds of each group stay those of its
    kind)."""
    for kind in ("cell_rise", "cell_fall"):
        en = _values_span(text, table_span(text, "three_state_enable", kind, cell))
        dis = _values_span(text, table_span(text, "three_state_disable", kind, cell))
        text = _swap(text, en, dis)
    return text


def swap_disable_rise_fall(text, cell=EINVP):
    """The cell's three_state_disable cell_rise values exchanged with its cell_fall values."""
    r = _values_span(text, table_span(text, "three_state_disable", "cell_rise", cell))
    f = _values_span(text, table_span(text, "three_state_disable", "cell_fall", cell))
    return _swap(text, r, f)


def scale_disable(text, factor, cell=EINVP):
    """Every value of the cell's three_state_disable cell_rise and cell_fall times factor."""
    for kind in ("cell_rise", "cell_fall"):
        a, b = _values_span(text, table_span(text, "three_state_disable", kind, cell))
        vals = re.sub(r"-?\d+\.\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group()) * factor:.10f}", text[a:b])
        text = text[:a] + vals + text[b:]
    return text
