* simchecks G2 deck: sky130_fd_sc_hd__nand3_1 at a list of (slew, load) points, transistor level,
* one ngspice session (models loaded once; the points looped with alterparam and reset).
* Filled by checks/judge_sim.py (double-brace fields); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extraction with parasitic C (extracted). Its subcircuit's ports are connected by
* name: judge_sim.py reads the port order from {{netlist}} and writes each instance's node list.
* Three copies of the cell, each driven on one input (A, B or C) with the other two high,
* each loaded by an ideal capacitor. The input is a linear ramp whose 20-80 % time is the slew:
* it rises at t1 (output falls) and falls at t2 (output rises).
.param vdd=1.8
.param slew=0.1n
.param tr={slew/0.6}
.param cl=0.001p
.param t1=0.2n
.param t2=3n
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

* A driven (B, C, VPWR, VPB high; VGND, VNB low; Y -> ya), then B, then C
xa {{nodes_a}} sky130_fd_sc_hd__nand3_1
xb {{nodes_b}} sky130_fd_sc_hd__nand3_1
xc {{nodes_c}} sky130_fd_sc_hd__nand3_1
cya ya 0 {cl}
cyb yb 0 {cl}
cyc yc 0 {cl}

.control
set num_threads=1
* per point: slew (ns), load (pF), input fall time t2 (ns), stop and settle times (ns), step (ns)
compose p_slew values {{slews_ns}}
compose p_load values {{loads_pf}}
compose p_t2 values {{t2s_ns}}
compose p_tstop values {{tstops_ns}}
compose p_tend values {{tends_ns}}
compose p_step values {{steps_ns}}
let k = 0
while k < {{npoints}}
  let v_slew = p_slew[k] * 1e-9
  let v_load = p_load[k] * 1e-12
  let v_t2 = p_t2[k] * 1e-9
  let v_tstop = p_tstop[k] * 1e-9
  let v_tend = p_tend[k] * 1e-9
  let v_step = p_step[k] * 1e-9
  alterparam slew = $&v_slew
  alterparam cl = $&v_load
  alterparam t2 = $&v_t2
  reset
  option temp={{temp_c}}
  tran $&v_step $&v_tstop 0 $&v_step
  echo SIMCHECK-POINT $&k $&v_slew $&v_load
* input rises -> Y falls: cell_fall (50-50) and fall_transition (80-20)
* input falls -> Y rises: cell_rise (50-50) and rise_transition (20-80)
  meas tran a_cell_fall trig v(in) val=0.9 rise=1 targ v(ya) val=0.9 fall=1
  meas tran a_fall_transition trig v(ya) val=1.44 fall=1 targ v(ya) val=0.36 fall=1
  meas tran a_cell_rise trig v(in) val=0.9 fall=1 targ v(ya) val=0.9 rise=1
  meas tran a_rise_transition trig v(ya) val=0.36 rise=1 targ v(ya) val=1.44 rise=1
  meas tran b_cell_fall trig v(in) val=0.9 rise=1 targ v(yb) val=0.9 fall=1
  meas tran b_fall_transition trig v(yb) val=1.44 fall=1 targ v(yb) val=0.36 fall=1
  meas tran b_cell_rise trig v(in) val=0.9 fall=1 targ v(yb) val=0.9 rise=1
  meas tran b_rise_transition trig v(yb) val=0.36 rise=1 targ v(yb) val=1.44 rise=1
  meas tran c_cell_fall trig v(in) val=0.9 rise=1 targ v(yc) val=0.9 fall=1
  meas tran c_fall_transition trig v(yc) val=1.44 fall=1 targ v(yc) val=0.36 fall=1
  meas tran c_cell_rise trig v(in) val=0.9 fall=1 targ v(yc) val=0.9 rise=1
  meas tran c_rise_transition trig v(yc) val=0.36 rise=1 targ v(yc) val=1.44 rise=1
* the outputs settle: low just before the input falls, high at the end
  meas tran a_low_end find v(ya) at=$&v_t2
  meas tran a_high_end find v(ya) at=$&v_tend
  meas tran b_low_end find v(yb) at=$&v_t2
  meas tran b_high_end find v(yb) at=$&v_tend
  meas tran c_low_end find v(yc) at=$&v_t2
  meas tran c_high_end find v(yc) at=$&v_tend
  echo SIMCHECK-POINT-END $&k
  destroy all
  let k = k + 1
end
echo SIMCHECK-END
quit
.endc
.end
