# G4 (the specification, section 5.5): OpenSTA's delay calculation at grid points of a
# written Liberty, on a one-instance netlist.
# Set before sourcing: lib_file, verilog_file, top, digits, and points, a list of
#   {instance related_pin output_pin input_port output_port slew_ns load_pf key_slew key_load
#    edge wire_pf}
# load_pf: the grid point's load index less the output pin's own capacitance of the output
# edge `edge` serves (rise, fall or both), which OpenSTA adds to the net; wire_pf: the float
# rounding remainder of that sum, a few float spacings of the index at most
# (checks/judge_g4.py, LOOKUP_ROUNDS), 0 where the pin has no capacitance.
# For each point it sets the input transition of the driving port and the pin and wire loads
# of the output port, prints a G4POINT line (the load edge, the grid point's key as written,
# then the values applied) and the report_dcalc of the arc; checks/judge_g4.py parses every
# line.
read_liberty $lib_file
read_verilog $verilog_file
link_design $top
foreach p $points {
    lassign $p inst rel out in_port out_port slew load key_slew key_load edge wire
    set_input_transition $slew [get_ports $in_port]
    set_load -pin_load $load [get_ports $out_port]
    set_load -wire_load $wire [get_ports $out_port]
    puts "G4POINT $inst/$rel $inst/$out $in_port $edge $key_slew $key_load $slew $load $wire"
    report_dcalc -from $inst/$rel -to $inst/$out -digits $digits
}
puts "G4END"
