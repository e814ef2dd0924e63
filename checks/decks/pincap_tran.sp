* simchecks pin charge deck: the charge each input source of sky130_fd_sc_hd__nand3_1 delivers
* over a rising and over the following falling edge (transient; the reason for the pin
* capacitance bounds of checks/test_indep_pincap.py). Filled by checks/judge_sim.py
* (double-brace fields); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist
* (plain) or Magic's extraction with parasitic C (extracted).
* Three copies of the cell, each with one input on its own source (a linear ramp of 20-80 %
* time {{slew_ns}} ns) and the other two high, each output loaded by an ideal capacitor. The input
* rises at t1 and is held high {{hold_ns}} ns, then falls and is held low {{hold_ns}} ns.
.param vdd=1.8
.param tr={{{slew_ns}}n/0.6}
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va ina 0 pwl(0 0 {{t1_ns}}n 0 {{{t1_ns}}n+tr} {vdd} {{t2_ns}}n {vdd} {{{t2_ns}}n+tr} 0)
vb inb 0 pwl(0 0 {{t1_ns}}n 0 {{{t1_ns}}n+tr} {vdd} {{t2_ns}}n {vdd} {{{t2_ns}}n+tr} 0)
vc inc 0 pwl(0 0 {{t1_ns}}n 0 {{{t1_ns}}n+tr} {vdd} {{t2_ns}}n {vdd} {{{t2_ns}}n+tr} 0)

* ports connected by name (judge_sim.py reads their order from {{netlist}}): A driven on ina
* (B, C, VPWR, VPB high; VGND, VNB low; Y -> ya), B on inb, C on inc
xa {{nodes_a}} sky130_fd_sc_hd__nand3_1
xb {{nodes_b}} sky130_fd_sc_hd__nand3_1
xc {{nodes_c}} sky130_fd_sc_hd__nand3_1
cya ya 0 {{load_pf}}p
cyb yb 0 {{load_pf}}p
cyc yc 0 {{load_pf}}p

.control
set num_threads=1
tran {{maxstep_ns}}n {{tstop_ns}}n 0 {{maxstep_ns}}n
* charge into each pin (the source's branch current is negative when it delivers charge)
meas tran qa_rise integ i(va) from={{t1_ns}}n to={{t2_ns}}n
meas tran qa_fall integ i(va) from={{t2_ns}}n to={{tstop_ns}}n
meas tran qb_rise integ i(vb) from={{t1_ns}}n to={{t2_ns}}n
meas tran qb_fall integ i(vb) from={{t2_ns}}n to={{tstop_ns}}n
meas tran qc_rise integ i(vc) from={{t1_ns}}n to={{t2_ns}}n
meas tran qc_fall integ i(vc) from={{t2_ns}}n to={{tstop_ns}}n
echo SIMCHECK-END
quit
.endc
.end
