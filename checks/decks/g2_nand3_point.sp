* simchecks G2 deck: sky130_fd_sc_hd__nand3_1 at one (slew, load) point, transistor level.
* Filled by checks/judge_sim.py (double-brace fields); shares nothing with savt's templates/.
* Three copies of the cell, each driven on one input (A, B or C) with the other two high,
* each loaded by an ideal capacitor. The input is a linear ramp whose 20-80 % time is the slew:
* it rises at t1 (output falls) and falls at t2 (output rises).
.param vdd=1.8
.param slew={{slew_ns}}n
.param tr={slew/0.6}
.param cl={{load_pf}}p
.param t1=0.2n
.param t2={{t2_ns}}n
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{pdk_root}}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp {{temp_c}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)

* port order of the kit's subcircuit: A B C VGND VNB VPB VPWR Y
xa in vpwr vpwr vgnd vgnd vpwr vpwr ya sky130_fd_sc_hd__nand3_1
xb vpwr in vpwr vgnd vgnd vpwr vpwr yb sky130_fd_sc_hd__nand3_1
xc vpwr vpwr in vgnd vgnd vpwr vpwr yc sky130_fd_sc_hd__nand3_1
cya ya 0 {cl}
cyb yb 0 {cl}
cyc yc 0 {cl}

.control
set num_threads=1
tran {{maxstep_ns}}n {{tstop_ns}}n 0 {{maxstep_ns}}n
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
meas tran a_low_end find v(ya) at={{t2_ns}}n
meas tran a_high_end find v(ya) at={{tend_ns}}n
meas tran b_low_end find v(yb) at={{t2_ns}}n
meas tran b_high_end find v(yb) at={{tend_ns}}n
meas tran c_low_end find v(yc) at={{t2_ns}}n
meas tran c_high_end find v(yc) at={{tend_ns}}n
echo SIMCHECK-END
quit
.endc
.end
