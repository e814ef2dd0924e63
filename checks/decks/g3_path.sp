* simchecks G3 deck: a timed path of hd cells at transistor level (the specification, sections
* 5.4 and 7): the chain of three nand3_1, or the path through every cell kind a library holds.
* Filled by checks/judge_g3.py (double-brace fields); shares nothing with savt's templates/.
* The netlists are the ones the timed library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extractions with parasitic C, one file a cell (extracted). Each subcircuit's ports
* are connected by name: judge_g3.py reads the port order from the included file and writes
* each instance's node list. The path is there twice, both copies on the one input: copy r
* (in -> r_n1 -> ... -> r_out) is timed on the input's rise, copy f on its fall; in each, a
* cell's side inputs are tied (to vpwr or vgnd) to the sensitising state its output's edge
* there asks for, VPWR and VPB go to vpwr, VGND and VNB to vgnd, wires are ideal, and the
* output is loaded by an ideal capacitor. The input is a linear ramp whose 20-80 % time is the
* input transition of the STA set-up: it rises at t1 and falls at t2.
.param vdd=1.8
.param slew={{slew_ns}}n
.param tr={slew/0.6}
.param cl={{load_pf}}p
.param t1=0.2n
.param t2={{t2_ns}}n
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
{{includes}}
.temp {{temp_c}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

{{instances}}

.control
set num_threads=1
option temp={{temp_c}}
* Bounded by count, not by time: the transient stops after {{bound}} accepted time points, three
* times what its largest step needs over its length; judge_g3.py fails a run that reaches it.
stop after {{bound}}
tran {{maxstep_ns}}n {{tstop_ns}}n 0 {{maxstep_ns}}n
let g3_points = length(time)
echo SIMCHECK-POINTS $&g3_points
* Per input edge: the path (input 50 % to output 50 %), each stage (50 % at its input to 50 % at
* its output), each net's 20-80 % time; then each net's level just before the input falls and
* at the end.
{{measures}}
echo SIMCHECK-END
quit
.endc
.end
