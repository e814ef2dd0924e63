# simchecks G3: OpenSTA's path delay through three sky130_fd_sc_hd__nand3_1 in a chain
# (the specification, sections 5.4 and 7). Run by checks/judge_sim.py with
#   SIMCHECK_LIB   the written Liberty (work/lib/hd_hot150_plain.lib)
#   SIMCHECK_DIR   the run folder (this script writes its chain netlist there)
#   SIMCHECK_REPO  the repository root (tcl/setup_sec7.tcl, the section 7 set-up, is sourced)
# Prints "SIMCHECK-REPORT <edge>" before the path report of a rise and of a fall at the chain
# input; checks/judge_sim.py reads the arrival at the port out and its edge from each.
set dir $::env(SIMCHECK_DIR)
set v [open [file join $dir g3_chain.v] w]
puts $v "module g3_chain (in, out);"
puts $v "  input in;"
puts $v "  output out;"
puts $v "  wire n1, n2;"
puts $v "  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(1'b1), .C(1'b1), .Y(n1));"
puts $v "  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));"
puts $v "  sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(1'b1), .C(1'b1), .Y(out));"
puts $v "endmodule"
close $v

read_liberty $::env(SIMCHECK_LIB)
read_verilog [file join $dir g3_chain.v]
link_design g3_chain
set_cmd_units -time ns -capacitance pF

# The STA set-up of the specification, section 7 (clock, input transition, output load,
# input and output delay, derate; ideal wires): the shared file, sourced after link_design.
source [file join $::env(SIMCHECK_REPO) tcl setup_sec7.tcl]

foreach edge {rise fall} {
  puts "SIMCHECK-REPORT $edge"
  report_checks -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -digits 7 \
    -fields {slew cap input_pins}
}
puts "SIMCHECK-END"
