library ("savt_hd__tt_150C_1v80") {
    /* Written by savt. Units, thresholds, slew derate, default limits and nominal
       process are those of the header of header_in.lib.in; temperature and supply are the
       corner's. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_fanout_load : 1.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.2500000000;
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_lower_threshold_pct_fall : 30.0000000000;
    slew_upper_threshold_pct_fall : 70.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 150.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_150C_1v80") {
        process : 1.0000000000;
        temperature : 150.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_150C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("savt_del_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        /* golden test cell: values are made up */
        area : 5.0048000000;
        cell_footprint : "sky130_fd_sc_hd__nand3";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020500000;
            rise_capacitance : 0.0021000000;
            fall_capacitance : 0.0020000000;
            max_transition : 1.2500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021500000;
            rise_capacitance : 0.0022000000;
            fall_capacitance : 0.0021000000;
            max_transition : 1.2500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0022500000;
            rise_capacitance : 0.0023000000;
            fall_capacitance : 0.0022000000;
            max_transition : 1.2500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B&C)";
            max_capacitance : 0.1281840000;
            max_transition : 1.2500000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.1200000000, 0.1300000000, 0.1400000000");
                }
                cell_fall ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0300000000, 0.0400000000, 0.0500000000", \
                        "0.1300000000, 0.1400000000, 0.1500000000");
                }
                rise_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0400000000, 0.0500000000, 0.0600000000", \
                        "0.1400000000, 0.1500000000, 0.1600000000");
                }
                fall_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0500000000, 0.0600000000, 0.0700000000", \
                        "0.1500000000, 0.1600000000, 0.1700000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0210000000, 0.0310000000, 0.0410000000", \
                        "0.1210000000, 0.1310000000, 0.1410000000");
                }
                cell_fall ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0310000000, 0.0410000000, 0.0510000000", \
                        "0.1310000000, 0.1410000000, 0.1510000000");
                }
                rise_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0410000000, 0.0510000000, 0.0610000000", \
                        "0.1410000000, 0.1510000000, 0.1610000000");
                }
                fall_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0510000000, 0.0610000000, 0.0710000000", \
                        "0.1510000000, 0.1610000000, 0.1710000000");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0220000000, 0.0320000000, 0.0420000000", \
                        "0.1220000000, 0.1320000000, 0.1420000000");
                }
                cell_fall ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0320000000, 0.0420000000, 0.0520000000", \
                        "0.1320000000, 0.1420000000, 0.1520000000");
                }
                rise_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0420000000, 0.0520000000, 0.0620000000", \
                        "0.1420000000, 0.1520000000, 0.1620000000");
                }
                fall_transition ("savt_del_2x3") {
                    index_1 ("0.0100000000, 0.1000000000");
                    index_2 ("0.0005000000, 0.0100000000, 0.1281840000");
                    values ("0.0520000000, 0.0620000000, 0.0720000000", \
                        "0.1520000000, 0.1620000000, 0.1720000000");
                }
            }
        }
    }
}
