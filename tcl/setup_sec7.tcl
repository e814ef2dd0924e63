# The STA set-up for timed paths, the specification, section 7: clock period 10 ns, input
# transition 0.05 ns, output load 0.005 pF, input and output delay 0, no timing derate (1.0);
# wires ideal (savt writes no SPEF, so none is read).
# Source it after link_design; it applies the set-up to the linked design, on a virtual clock
# `clk` (a timed path of combinational cells has no clock port). The values are set here only;
# the timed-path scripts (tcl/g3_*.tcl) source this file. checks/test_header.py reads the
# set-up back from OpenSTA (write_sdc) and compares it with section 7.
set_cmd_units -time ns -capacitance pF

set sec7_clock_period     10.0   ;# ns
set sec7_input_transition 0.05   ;# ns
set sec7_output_load      0.005  ;# pF
set sec7_input_delay      0.0    ;# ns
set sec7_output_delay     0.0    ;# ns
set sec7_derate           1.0

create_clock -name clk -period $sec7_clock_period
set_input_delay $sec7_input_delay -clock clk [all_inputs]
set_output_delay $sec7_output_delay -clock clk [all_outputs]
set_input_transition $sec7_input_transition [all_inputs]
set_load $sec7_output_load [all_outputs]
set_timing_derate -early $sec7_derate
set_timing_derate -late $sec7_derate
