# G4 (the specification, section 5.5): OpenSTA's delay calculation at grid points of a
# written Liberty, on a one-instance netlist.
# Set before sourcing: lib_file, verilog_file, top, digits, and points, a list of
#   {instance related_pin output_pin input_port output_port slew_ns load_pf key_slew key_load}
# For each point it sets the input transition of the driving port and the load of the output
# port, prints a G4POINT line (the grid point's key as written, then the values applied) and
# the report_dcalc of the arc; checks/judge_g4.py parses every line.
read_liberty $lib_file
read_verilog $verilog_file
link_design $top
foreach p $points {
    lassign $p inst rel out in_port out_port slew load key_slew key_load
    set_input_transition $slew [get_ports $in_port]
    set_load $load [get_ports $out_port]
    puts "G4POINT $inst/$rel $inst/$out $in_port $key_slew $key_load $slew $load"
    report_dcalc -from $inst/$rel -to $inst/$out -digits $digits
}
puts "G4END"
