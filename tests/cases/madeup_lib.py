"""Writes tests/cases/madeup_nand3_1.lib: MADE-UP TEST INPUT for the G4/G5/header checks.

Every table value below is invented from a simple formula (no simulation, no shipped
library): it exists so that the checks can be developed and their planted-fault tests run
before savt writes a real library. The header carries the values the specification names
(sections 4.1, 4.2) for corner hot150. Run: /usr/bin/python3 tests/cases/madeup_lib.py
"""
from pathlib import Path

SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]            # ns, made up
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]      # pF, made up
# per arc: (offset ns, slew factor, load factor ns/pF) - invented numbers, corners all differ
ARCS = {"A": (0.011, 0.21, 6.1), "B": (0.017, 0.23, 6.3), "C": (0.023, 0.25, 6.7)}
TABLES = {"cell_rise": (1.00, 0.0), "cell_fall": (1.20, 0.003),
          "rise_transition": (0.90, 0.007), "fall_transition": (1.10, 0.011)}


def value(arc, table, s, c):
    off, ks, kc = ARCS[arc]
    scale, extra = TABLES[table]
    return scale * (off + ks * s + kc * c + 0.9 * s * c) + extra + 0.013 * s * s


def fmt(v):
    return f"{v:.10f}"


def table_text(arc, table):
    rows = ", \\\n".join(
        '                        "' + ", ".join(fmt(value(arc, table, s, c)) for c in LOADS) + '"'
        for s in SLEWS)
    return f"""                    {table} ("del_1_5_5") {{
                        index_1("{", ".join(fmt(s) for s in SLEWS)}");
                        index_2("{", ".join(fmt(c) for c in LOADS)}");
                        values({rows.lstrip()});
                    }}
"""


def main():
    pins = ""
    for p, cap in (("A", 0.0023), ("B", 0.0024), ("C", 0.0025)):
        pins += f"""            pin ("{p}") {{
                direction : "input";
                capacitance : {cap:.10f};
                rise_capacitance : {cap + 0.0001:.10f};
                fall_capacitance : {cap - 0.0001:.10f};
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
            }}
"""
    timing = ""
    for arc in ARCS:
        timing += f"""                timing () {{
                    related_pin : "{arc}";
                    timing_sense : "negative_unate";
                    timing_type : "combinational";
{"".join(table_text(arc, t) for t in TABLES)}                }}
"""
    text = f"""/* MADE-UP TEST INPUT for savt's checks (tests/cases/madeup_lib.py wrote it).
   Every table value is invented from a formula; nothing here was simulated or copied. */
library ("savt_hd__tt_150C_1v80") {{
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_150C_1v80";
    operating_conditions ("tt_150C_1v80") {{
        process : 1.0000000000;
        temperature : 150.00000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }}
    nom_process : 1.0000000000;
    nom_temperature : 150.00000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    lu_table_template ("del_1_5_5") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }}
    cell ("sky130_fd_sc_hd__nand3_1") {{
        area : 5.0048000000;
        pg_pin ("VGND") {{
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }}
        pg_pin ("VPWR") {{
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }}
{pins}            pin ("Y") {{
                direction : "output";
                function : "(!A) | (!B) | (!C)";
                max_capacitance : {fmt(LOADS[-1])};
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
{timing}            }}
    }}
}}
"""
    out = Path(__file__).with_name("madeup_nand3_1.lib")
    out.write_text(text)
    print(out)


if __name__ == "__main__":
    main()
