/* MADE-UP TEST INPUT for savt's checks (tests/cases/madeup_lib.py wrote it).
   Every table value is invented from a formula; nothing here was simulated or copied. */
library ("savt_hd__tt_150C_1v80") {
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
    operating_conditions ("tt_150C_1v80") {
        process : 1.0000000000;
        temperature : 150.00000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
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
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
            pin ("A") {
                direction : "input";
                capacitance : 0.0023000000;
                rise_capacitance : 0.0024000000;
                fall_capacitance : 0.0022000000;
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
            }
            pin ("B") {
                direction : "input";
                capacitance : 0.0024000000;
                rise_capacitance : 0.0025000000;
                fall_capacitance : 0.0023000000;
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
            }
            pin ("C") {
                direction : "input";
                capacitance : 0.0025000000;
                rise_capacitance : 0.0026000000;
                fall_capacitance : 0.0024000000;
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
            }
            pin ("Y") {
                direction : "output";
                function : "(!A) | (!B) | (!C)";
                max_capacitance : 0.1200000000;
                max_transition : 1.5000000000;
                related_power_pin : "VPWR";
                related_ground_pin : "VGND";
                timing () {
                    related_pin : "A";
                    timing_sense : "negative_unate";
                    timing_type : "combinational";
                    cell_rise ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0161558000, 0.0253193000, 0.0619733000, 0.1963713000, 0.7461813000", \
                        "0.0224888000, 0.0316928000, 0.0685088000, 0.2035008000, 0.7557408000", \
                        "0.0459100000, 0.0552625000, 0.0926725000, 0.2298425000, 0.7909925000", \
                        "0.1225250000, 0.1323500000, 0.1716500000, 0.3157500000, 0.9052500000", \
                        "0.3589750000, 0.3701500000, 0.4148500000, 0.5787500000, 1.2492500000");
                    }
                    cell_fall ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0223867000, 0.0333829000, 0.0773677000, 0.2386453000, 0.8984173000", \
                        "0.0299824000, 0.0410272000, 0.0852064000, 0.2471968000, 0.9098848000", \
                        "0.0580335000, 0.0692565000, 0.1141485000, 0.2787525000, 0.9521325000", \
                        "0.1493800000, 0.1611700000, 0.2083300000, 0.3812500000, 1.0886500000", \
                        "0.4279200000, 0.4413300000, 0.4949700000, 0.6916500000, 1.4962500000");
                    }
                    rise_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0215403500, 0.0297875000, 0.0627761000, 0.1837343000, 0.6785633000", \
                        "0.0272420000, 0.0355256000, 0.0686600000, 0.1901528000, 0.6871688000", \
                        "0.0483482500, 0.0567655000, 0.0904345000, 0.2138875000, 0.7189225000", \
                        "0.1175975000, 0.1264400000, 0.1618100000, 0.2915000000, 0.8220500000", \
                        "0.3330025000, 0.3430600000, 0.3832900000, 0.5308000000, 1.1342500000");
                    }
                    fall_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0287712500, 0.0388511000, 0.0791705000, 0.2270083000, 0.8317993000", \
                        "0.0357356000, 0.0458600000, 0.0863576000, 0.2348488000, 0.8423128000", \
                        "0.0614717500, 0.0717595000, 0.1129105000, 0.2637975000, 0.8810625000", \
                        "0.1454525000, 0.1562600000, 0.1994900000, 0.3580000000, 1.0064500000", \
                        "0.4029475000, 0.4152400000, 0.4644100000, 0.6447000000, 1.3822500000");
                    }
                }
                timing () {
                    related_pin : "B";
                    timing_sense : "negative_unate";
                    timing_type : "combinational";
                    cell_rise ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0224558000, 0.0319193000, 0.0697733000, 0.2085713000, 0.7763813000", \
                        "0.0293888000, 0.0388928000, 0.0769088000, 0.2163008000, 0.7865408000", \
                        "0.0550100000, 0.0646625000, 0.1032725000, 0.2448425000, 0.8239925000", \
                        "0.1386250000, 0.1487500000, 0.1892500000, 0.3377500000, 0.9452500000", \
                        "0.3950750000, 0.4065500000, 0.4524500000, 0.6207500000, 1.3092500000");
                    }
                    cell_fall ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0299467000, 0.0413029000, 0.0867277000, 0.2532853000, 0.9346573000", \
                        "0.0382624000, 0.0496672000, 0.0952864000, 0.2625568000, 0.9468448000", \
                        "0.0689535000, 0.0805365000, 0.1268685000, 0.2967525000, 0.9917325000", \
                        "0.1687000000, 0.1808500000, 0.2294500000, 0.4076500000, 1.1366500000", \
                        "0.4712400000, 0.4850100000, 0.5400900000, 0.7420500000, 1.5682500000");
                    }
                    rise_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0272103500, 0.0357275000, 0.0697961000, 0.1947143000, 0.7057433000", \
                        "0.0334520000, 0.0420056000, 0.0762200000, 0.2016728000, 0.7148888000", \
                        "0.0565382500, 0.0652255000, 0.0999745000, 0.2273875000, 0.7486225000", \
                        "0.1320875000, 0.1412000000, 0.1776500000, 0.3113000000, 0.8580500000", \
                        "0.3654925000, 0.3758200000, 0.4171300000, 0.5686000000, 1.1882500000");
                    }
                    fall_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0357012500, 0.0461111000, 0.0877505000, 0.2404283000, 0.8650193000", \
                        "0.0433256000, 0.0537800000, 0.0955976000, 0.2489288000, 0.8761928000", \
                        "0.0714817500, 0.0820995000, 0.1245705000, 0.2802975000, 0.9173625000", \
                        "0.1631625000, 0.1743000000, 0.2188500000, 0.3822000000, 1.0504500000", \
                        "0.4426575000, 0.4552800000, 0.5057700000, 0.6909000000, 1.4482500000");
                    }
                }
                timing () {
                    related_pin : "C";
                    timing_sense : "negative_unate";
                    timing_type : "combinational";
                    cell_rise ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0288558000, 0.0389193000, 0.0791733000, 0.2267713000, 0.8305813000", \
                        "0.0363888000, 0.0464928000, 0.0869088000, 0.2351008000, 0.8413408000", \
                        "0.0642100000, 0.0744625000, 0.1154725000, 0.2658425000, 0.8809925000", \
                        "0.1548250000, 0.1655500000, 0.2084500000, 0.3657500000, 1.0092500000", \
                        "0.4312750000, 0.4433500000, 0.4916500000, 0.6687500000, 1.3932500000");
                    }
                    cell_fall ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0376267000, 0.0497029000, 0.0980077000, 0.2751253000, 0.9996973000", \
                        "0.0466624000, 0.0587872000, 0.1072864000, 0.2851168000, 1.0126048000", \
                        "0.0799935000, 0.0922965000, 0.1415085000, 0.3219525000, 1.0601325000", \
                        "0.1881400000, 0.2010100000, 0.2524900000, 0.4412500000, 1.2134500000", \
                        "0.5146800000, 0.5291700000, 0.5871300000, 0.7996500000, 1.6690500000");
                    }
                    rise_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0329703500, 0.0420275000, 0.0782561000, 0.2110943000, 0.7545233000", \
                        "0.0397520000, 0.0488456000, 0.0852200000, 0.2185928000, 0.7642088000", \
                        "0.0648182500, 0.0740455000, 0.1109545000, 0.2462875000, 0.7999225000", \
                        "0.1466675000, 0.1563200000, 0.1949300000, 0.3365000000, 0.9156500000", \
                        "0.3980725000, 0.4089400000, 0.4524100000, 0.6118000000, 1.2638500000");
                    }
                    fall_transition ("del_1_5_5") {
                        index_1("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                        index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                        values("0.0427412500, 0.0538111000, 0.0980905000, 0.2604483000, 0.9246393000", \
                        "0.0510256000, 0.0621400000, 0.1065976000, 0.2696088000, 0.9364728000", \
                        "0.0816017500, 0.0928795000, 0.1379905000, 0.3033975000, 0.9800625000", \
                        "0.1809825000, 0.1927800000, 0.2399700000, 0.4130000000, 1.1208500000", \
                        "0.4824775000, 0.4957600000, 0.5488900000, 0.7437000000, 1.5406500000");
                    }
                }
            }
    }
}
