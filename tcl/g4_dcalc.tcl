# G4 (the specification, section 5.5): OpenSTA's delay calculation at grid points of a
# written Liberty, on a one-instance netlist.
# Set before sourcing: lib_file, verilog_file, top, and points, a list of
#   {instance related_pin output_pin input_port output_port slew_ns load_pf}
# For each point it sets the input transition of the driving port and the load of the output
# port, prints a G4POINT line and the report_dcalc of the arc (10 digits); checks/judge_sta.py
# parses every line.
read_liberty $lib_file
read_verilog $verilog_file
link_design $top
foreach p $points {
    lassign $p inst rel out in_port out_port slew load
    set_input_transition $slew [get_ports $in_port]
    set_load $load [get_ports $out_port]
    puts "G4POINT $inst/$rel $inst/$out $in_port $slew $load"
    report_dcalc -from $inst/$rel -to $inst/$out -digits 10
}
puts "G4END"
