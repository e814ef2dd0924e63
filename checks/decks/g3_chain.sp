* simchecks G3 deck: three sky130_fd_sc_hd__nand3_1 in a chain, transistor level (the
* specification, sections 5.4 and 7). Filled by checks/judge_sim.py (double-brace fields);
* shares nothing with savt's templates/.
* The netlist is the one the timed library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extraction with parasitic C (extracted). Its subcircuit's ports are connected by
* name: judge_sim.py reads the port order from {{netlist}} and writes each instance's node list.
* in -> u1.A, u1.Y -> n1 -> u2.A, u2.Y -> n2 -> u3.A, u3.Y -> out; every B and C tied high;
* ideal wires; the output loaded by an ideal capacitor. The input is a linear ramp whose 20-80 %
* time is the input transition of the STA set-up: it rises at t1 (out falls), falls at t2
* (out rises).
.param vdd=1.8
.param slew={{slew_ns}}n
.param tr={slew/0.6}
.param cl={{load_pf}}p
.param t1=0.2n
.param t2=3n
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

xu1 {{nodes_1}} sky130_fd_sc_hd__nand3_1
xu2 {{nodes_2}} sky130_fd_sc_hd__nand3_1
xu3 {{nodes_3}} sky130_fd_sc_hd__nand3_1
cout out 0 {cl}

.control
set num_threads=1
option temp={{temp_c}}
tran {{maxstep_ns}}n 6n 0 {{maxstep_ns}}n
* input rises -> out falls; input falls -> out rises (50 % to 50 %)
meas tran chain_in_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran chain_in_fall trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
* each stage, 50 % at its input to 50 % at its output
meas tran u1_in_rise trig v(in) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
meas tran u2_in_rise trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1
meas tran u3_in_rise trig v(n2) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran u1_in_fall trig v(in) val=0.9 fall=1 targ v(n1) val=0.9 rise=1
meas tran u2_in_fall trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1
meas tran u3_in_fall trig v(n2) val=0.9 fall=1 targ v(out) val=0.9 rise=1
* the output settles: low just before the input falls, high at the end
meas tran out_low_end find v(out) at=3n
meas tran out_high_end find v(out) at=5.95n
echo SIMCHECK-END
quit
.endc
.end
