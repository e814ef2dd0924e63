# simchecks G2: OpenSTA's interpolated delay and slew of sky130_fd_sc_hd__nand3_1 at the
# G2 points (the specification, section 5.3). Run by checks/judge_sim.py with
#   SIMCHECK_LIB     the written Liberty (work/lib/hd_hot150_plain.lib)
#   SIMCHECK_POINTS  "slew_ns load_pF slew_ns load_pF ..."
#   SIMCHECK_DIR     the run folder (this script writes its one-cell netlist there)
# Prints "SIMCHECK-POINT i slew load" before the report_dcalc of arcs A, B, C -> Y at point i.
set dir $::env(SIMCHECK_DIR)
set v [open [file join $dir g2_top.v] w]
puts $v "module g2_top (a, b, c, y);"
puts $v "  input a, b, c;"
puts $v "  output y;"
puts $v "  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(b), .C(c), .Y(y));"
puts $v "endmodule"
close $v

read_liberty $::env(SIMCHECK_LIB)
read_verilog [file join $dir g2_top.v]
link_design g2_top
set_cmd_units -time ns -capacitance pF

set i 0
foreach {slew load} $::env(SIMCHECK_POINTS) {
  set_input_transition $slew [get_ports {a b c}]
  set_load -pin_load $load [get_ports y]
  puts "SIMCHECK-POINT $i $slew $load"
  foreach pin {A B C} {
    report_dcalc -from [get_pins u1/$pin] -to [get_pins u1/Y] -digits 7
  }
  incr i
}
puts "SIMCHECK-END"
