* simchecks pin charge deck: the charge each input source of sky130_fd_sc_hd__nand3_1 delivers
* over a rising and over the following falling edge, against the time after each edge
* (transient; the reason for the pin capacitance bounds of checks/test_indep_pincap.py). Filled
* by checks/judge_sim.py (double-brace fields); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist
* (plain) or Magic's extraction with parasitic C (extracted).
* Three copies of the cell, each with one input on its own source and the other two high, each
* output loaded by an ideal capacitor. The input rises at {{t1_ns}} ns (a linear ramp of 20-80 %
* time {{slew_ns}} ns), is held high {{hold_ns}} ns, falls, and is held low {{hold_ns}} ns. Each
* source's PWL has extra corners along the ramp and at geometric steps after it (where
* ngspice must put a time point). A behavioural current source moves the input source's
* current into a 1 pF capacitor (with 1 Tohm to ground for the operating point), so the
* capacitor's voltage times 1 pF is the charge the source has delivered, summed by ngspice on
* its own time points.

.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va ina 0 pwl(
+ {{pwl}} )
vb inb 0 pwl(
+ {{pwl}} )
vc inc 0 pwl(
+ {{pwl}} )

* ports connected by name (judge_sim.py reads their order from {{netlist}}): A driven on ina
* (B, C, VPWR, VPB high; VGND, VNB low; Y -> ya), B on inb, C on inc
xa {{nodes_a}} sky130_fd_sc_hd__nand3_1
xb {{nodes_b}} sky130_fd_sc_hd__nand3_1
xc {{nodes_c}} sky130_fd_sc_hd__nand3_1
cya ya 0 {{load_pf}}p
cyb yb 0 {{load_pf}}p
cyc yc 0 {{load_pf}}p

* the charge counters: the source's branch current is negative while it delivers charge
bqa 0 qa i=-i(va)
bqb 0 qb i=-i(vb)
bqc 0 qc i=-i(vc)
cqa qa 0 1p
cqb qb 0 1p
cqc qc 0 1p
rqa qa 0 1e12
rqb qb 0 1e12
rqc qc 0 1e12

.control
set num_threads=1
tran {{maxstep_ns}}n {{tstop_ns}}n 0 {{maxstep_ns}}n
* each counter at the start of each edge and at the ends of the windows after it
{{meas}}
echo SIMCHECK-END
quit
.endc
.end
