# simchecks G3: OpenSTA's path delay through a timed path of hd cells (the specification,
# sections 5.4 and 7): the chain of three nand3_1, or the path through every cell kind a
# library holds. Run by checks/judge_g3.py with
#   SIMCHECK_LIB      the written Liberty (work/lib/hd_hot150_plain.lib)
#   SIMCHECK_VERILOG  the path's netlist, written by judge_g3.py (g3_verilog) in the run folder:
#                     ports in and out, the cells' side inputs tied with 1'b0 and 1'b1
#   SIMCHECK_TOP      its module
#   SIMCHECK_DIR      the run folder
#   SIMCHECK_REPO     the repository root (tcl/setup_sec7.tcl, the section 7 set-up, is sourced)
# Prints "SIMCHECK-REPORT <edge>" before the path report of a rise and of a fall at the path's
# input; checks/judge_g3.py reads every pin of the path, its edge and the arrival at out.
read_liberty $::env(SIMCHECK_LIB)
read_verilog $::env(SIMCHECK_VERILOG)
link_design $::env(SIMCHECK_TOP)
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
