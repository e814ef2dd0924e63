/* Test input for the Liberty writer (tests/liberty.rs): a small library in the layout of the
   kit's hd files, with a header whose values differ from the kit's where a test can tell,
   one attribute the file defines itself (dropped on writing), and one cell whose timing
   tables hold index axes (values here are placeholders; savt reads only the axes). */
library ("golden_in__tt_100C_1v80") {
    define(default_arc_mode,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_fanout_load : 1.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.2500000000;
    default_arc_mode : "worst_edges";
    default_operating_conditions : "tt_100C_1v80";
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
    default_wire_load : "Small" ;
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  70.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.1281840000");
                    values("0, 0", \
                        "0, 0", \
                        "0, 0");
                }
                related_pin : "A";
                rise_transition ("del_1_3_2") {
                    index_1("0.1000000000, 0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0400000000");
                    values("0, 0", \
                        "0, 0", \
                        "0, 0");
                }
            }
        }
    }
}
