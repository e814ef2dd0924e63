"""Made-up test input for the checks' tests: Liberty files and a device curve whose values come
from a formula the test chooses (no simulation, no shipped library). Only tests import this
file; no judge does.

Imports only the standard library, the shared package and the device judge's sweep constants.
"""

import math
from pathlib import Path

from judge_device import DEV_VDS, DEV_VG_STEP
from shared.kit import CELL, HD, PINS
from shared.liberty_tables import KINDS


# --------------------------------------------------------------------------------------------
# A test curve of the device chain (checks/judge_device.py)

def analytic_curve(vth, beta, theta1, theta2, vds=DEV_VDS, join=0.05, npts=361, step=DEV_VG_STEP):
    """A test curve: ID = beta VD x / (1 + theta1 x + theta2 x^2), x = VG - Vth, above
    Vth + join; below it an exponential with the same value and slope there (a smooth join).
    Returns (VG list, ID list)."""
    def eq(x):
        return beta * vds * x / (1 + theta1 * x + theta2 * x * x)
    i0 = eq(join)
    g0 = beta * vds * (1 - theta2 * join * join) / (1 + theta1 * join + theta2 * join * join) ** 2
    vg = [round(k * step, 9) for k in range(npts)]
    return vg, [eq(v - vth) if v - vth >= join else i0 * math.exp(g0 / i0 * (v - vth - join)) for v in vg]


# --------------------------------------------------------------------------------------------
# Made-up test libraries (test input only: values from a formula the test chooses)

KIT_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS_PF = (0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184)


def write_madeup_lib(path, value, slews=KIT_SLEWS_NS, loads=KIT_LOADS_PF, temp=150.0,
                     caps=None, swap_axes=False, name="madeup"):
    """Writes a made-up one-cell Liberty of sky130_fd_sc_hd__nand3_1 (ns, pF).

    value(pin, kind, slew_ns, load_pf) gives each table value; caps {pin: (rise, fall)} pF.
    swap_axes writes index_1 as the load and index_2 as the slew (template variables swapped)."""
    caps = caps or {p: (0.0024 + 0.0001 * k, 0.0023 + 0.0001 * k) for k, p in enumerate(PINS)}
    v1, v2 = "input_net_transition", "total_output_net_capacitance"
    i1, i2 = slews, loads
    if swap_axes:
        v1, v2, i1, i2 = v2, v1, loads, slews
    fmt = lambda xs: ", ".join(f"{x:.10g}" for x in xs)
    L = []
    L.append(f'library ("{name}") {{')
    L += ['  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
          '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
          '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1.0, "pf");',
          f"  nom_process : 1.0;", f"  nom_temperature : {temp};", "  nom_voltage : 1.8;",
          "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
          "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
          "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
          "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
          "  slew_derate_from_library : 1.0;",
          f'  operating_conditions ("madeup_{temp:g}C") {{',
          f"    process : 1.0; temperature : {temp}; voltage : 1.8;", "  }",
          f'  default_operating_conditions : "madeup_{temp:g}C";',
          '  lu_table_template ("madeup_tbl") {', f'    variable_1 : "{v1}";',
          f'    variable_2 : "{v2}";', f'    index_1 ("{fmt(range(1, len(i1) + 1))}");',
          f'    index_2 ("{fmt(range(1, len(i2) + 1))}");', "  }",
          f'  cell ("{CELL}") {{', "    area : 5.0;"]
    for p in PINS:
        r, f = caps[p]
        L += [f'    pin ("{p}") {{', '      direction : "input";',
              f"      capacitance : {(r + f) / 2:.10g};", f"      rise_capacitance : {r:.10g};",
              f"      fall_capacitance : {f:.10g};", "    }"]
    L += ['    pin ("Y") {', '      direction : "output";', '      function : "(!A) | (!B) | (!C)";',
          f"      max_capacitance : {loads[-1]:.10g};"]
    for p in PINS:
        L += ["      timing () {", f'        related_pin : "{p}";',
              '        timing_sense : "negative_unate";', '        timing_type : "combinational";']
        for kind in KINDS:
            if swap_axes:
                rows = [[value(p, kind, s, c) for s in slews] for c in loads]
            else:
                rows = [[value(p, kind, s, c) for c in loads] for s in slews]
            vals = ", \\\n            ".join('"' + fmt(r) + '"' for r in rows)
            L += [f'        {kind} ("madeup_tbl") {{', f'          index_1 ("{fmt(i1)}");',
                  f'          index_2 ("{fmt(i2)}");', f"          values ({vals});", "        }"]
        L += ["      }"]
    L += ["    }", "  }", "}"]
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


# The seven cells' pins, functions and timing groups as the kit writes them (test input for
# made-up libraries): inputs, output, function, three_state, [(related pin, sense, type)].
MADEUP_CELLS = {
    HD + "nand3_1": (("A", "B", "C"), "Y", "(!A) | (!B) | (!C)", None,
                     [(p, "negative_unate", "combinational") for p in "ABC"]),
    HD + "a21oi_2": (("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)", None,
                     [(p, "negative_unate", "combinational") for p in ("A1", "A2", "B1")]),
    HD + "o22ai_1": (("A1", "A2", "B1", "B2"), "Y", "(!B1&!B2) | (!A1&!A2)", None,
                     [(p, "negative_unate", "combinational") for p in ("A1", "A2", "B1", "B2")]),
    HD + "xor2_1": (("A", "B"), "X", "(A&!B) | (!A&B)", None,
                    [(p, s, "combinational") for p in "AB" for s in ("positive_unate", "negative_unate")]),
    HD + "mux2i_1": (("A0", "A1", "S"), "Y", "(!A0&!S) | (!A1&S)", None,
                     [("A0", "negative_unate", "combinational"), ("A1", "negative_unate", "combinational"),
                      ("S", "negative_unate", "combinational"), ("S", "positive_unate", "combinational")]),
    HD + "einvp_2": (("A", "TE"), "Z", "(!A)", "(TE')",
                     [("A", "negative_unate", "combinational"), ("TE", "positive_unate", "three_state_enable"),
                      ("TE", "negative_unate", "three_state_disable")]),
    HD + "clkbuf_8": (("A",), "X", "(A)", None, [("A", "positive_unate", "combinational")]),
}


def write_madeup_cells_lib(path, value, cells=None, caps=None, temp=100.0, cell_text=None):
    """Writes a made-up Liberty of hd cells (ns, pF; default the seven of MADEUP_CELLS) with the
    corner's header of tt100 (operating_conditions tt_100C_1v80, library savt_hd__tt_100C_1v80,
    or the temperature given). value(cell, pin, sense, type, kind, slew_ns, load_pf) gives each
    table value on the kit's nand3_1 axes; caps(cell, pin) -> (rise, fall) pF. cell_text(cell,
    text) may change a cell's group before it is written."""
    cells = list(cells or MADEUP_CELLS)
    caps = caps or (lambda cell, pin: (0.002 + 0.0001 * len(cell) + 0.0003 * len(pin),
                                       0.0019 + 0.0001 * len(cell) + 0.0002 * len(pin)))
    fmt = lambda xs: ", ".join(f"{x:.10g}" for x in xs)
    oc = f"tt_{temp:g}C_1v80"
    L = [f'library ("savt_hd__{oc}") {{', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1.0, "pf");',
         "  nom_process : 1.0;", f"  nom_temperature : {temp};", "  nom_voltage : 1.8;",
         "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
         "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
         "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
         "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
         "  slew_derate_from_library : 1.0;",
         f'  operating_conditions ("{oc}") {{', f"    process : 1.0; temperature : {temp}; voltage : 1.8;",
         "  }", f'  default_operating_conditions : "{oc}";',
         '  lu_table_template ("madeup_tbl") {', '    variable_1 : "input_net_transition";',
         '    variable_2 : "total_output_net_capacitance";',
         f'    index_1 ("{fmt(range(1, len(KIT_SLEWS_NS) + 1))}");',
         f'    index_2 ("{fmt(range(1, len(KIT_LOADS_PF) + 1))}");', "  }"]
    for cell in cells:
        ins, out, fn, ts, groups = MADEUP_CELLS[cell]
        C = [f'  cell ("{cell}") {{', "    area : 5.0;"]
        for p in ins:
            r, f = caps(cell, p)
            C += [f'    pin ("{p}") {{', '      direction : "input";',
                  f"      capacitance : {(r + f) / 2:.10g};", f"      rise_capacitance : {r:.10g};",
                  f"      fall_capacitance : {f:.10g};", "    }"]
        C += [f'    pin ("{out}") {{', '      direction : "output";', f'      function : "{fn}";']
        if ts:
            C.append(f'      three_state : "{ts}";')
        C.append(f"      max_capacitance : {KIT_LOADS_PF[-1]:.10g};")
        for pin, sense, ttype in groups:
            C += ["      timing () {", f'        related_pin : "{pin}";',
                  f'        timing_sense : "{sense}";', f'        timing_type : "{ttype}";']
            for kind in KINDS:
                rows = [[value(cell, pin, sense, ttype, kind, s, c) for c in KIT_LOADS_PF]
                        for s in KIT_SLEWS_NS]
                vals = ", \\\n            ".join('"' + fmt(r) + '"' for r in rows)
                C += [f'        {kind} ("madeup_tbl") {{', f'          index_1 ("{fmt(KIT_SLEWS_NS)}");',
                      f'          index_2 ("{fmt(KIT_LOADS_PF)}");', f"          values ({vals});",
                      "        }"]
            C += ["      }"]
        C += ["    }", "  }"]
        text = "\n".join(C)
        L.append(cell_text(cell, text) if cell_text else text)
    L.append("}")
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)
