*** SECTION head
* simchecks G2 deck (the specification, section 5.3): every cell, timing group and sensitising
* state of one written library at the library's unseen points, transistor level, in ONE ngspice
* session (the models load once). Filled by checks/g2/deck.py (make_deck) from the sections
* below (double brace fields); shares nothing with savt's templates/.
*
* Each cell has one ramp source on node r<cell>; every instance of the cell (one per timing
* group and sensitising state) has its related pin on that node, the other inputs tied to vpwr
* or vgnd per state, its output on its own node with an ideal load capacitor, the point's
* external load (OpenSTA is given the same and adds the output pin's capacitance in its lookup;
* the netlist holds the pin's own capacitance). Each transient starts from the DC operating
* point (the steady state) and moves every ramp once, all rising (0 -> VDD) or all falling
* (VDD -> 0), starting at t1; the ramp takes slew / 0.6 (its 20-80 % time is the slew). Loads and ramps are set per transient with `alter` (no reset: the
* temperature stays the deck's).
* three_state_enable copies: the output is held at the rail opposite the enabled level by
* R_PULL through a switch that opens at t_switch, before the enabling edge starts (then the
* output floats with its load). three_state_disable copies (the specification, section 4.4):
* the output is held by an ideal source at 10 % of VDD from its enabled level throughout (the
* load carries no current); the driving current is the sum of |drain current| of the devices
* of the enabled level's polarity with drain or source on the output net (found from the
* netlist by checks/g2/devices.py, saved per copy: the `save` sections); the release is the
* last time it falls through 10 % (RELEASE in checks/g2/deck.py) of its value when the input's
* ramp starts; the delay runs from the input's 50 % to the release.
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp {{temp_c}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
* the pull switches' control: high (closed) until t_switch, then low (open)
vsw g2sw 0 pulse({{vdd}} 0 {{t_switch}} 1p 1p 1 2)
.model g2_switch sw(vt={{v_half}} vh=0.1 ron=1 roff=1e12)
*** SECTION include
.include "{{netlist}}"
*** SECTION ramp
* {{cell}}: ramp of the related pins
v{{node}} {{node}} 0 pulse(0 {{vdd}} {{t1}} 10p 10p 1 2)
*** SECTION comb
* {{label}}
x{{inst}} {{nodes}} {{cell}}
c{{inst}} {{out}} 0 1f
*** SECTION enable
* {{label}}: held at {{pull_rail}} through R_PULL and the switch until t_switch
x{{inst}} {{nodes}} {{cell}}
c{{inst}} {{out}} 0 1f
r{{inst}} {{out}} p{{inst}} {{r_pull}}
s{{inst}} p{{inst}} {{pull_rail}} g2sw 0 g2_switch
*** SECTION disable
* {{label}}: the output held at {{hold_v}} V by an ideal source throughout
x{{inst}} {{nodes}} {{cell}}
c{{inst}} {{out}} 0 1f
vh{{inst}} {{out}} 0 {{hold_v}}
*** SECTION control
.control
set num_threads=1
*** SECTION tran_start
* transient {{k}} ({{edge}}): each cell at its point {{k}}
echo G2-TRAN {{k}} {{edge}}
*** SECTION alter_ramp
alter @v{{node}}[pulse] = [ {{v1}} {{v2}} {{t1_s}} {{tr_s}} {{tr_s}} 1 2 ]
*** SECTION alter_load
alter c{{inst}} = {{load_f}}
let g2_load = @c{{inst}}[capacitance]
echo G2-LOAD {{inst}} $&g2_load
*** SECTION tran_save
* `delete all` ends the last transient's stop and the save list with it; every vector is saved
delete all
save all
*** SECTION save
* {{label}}: the drain currents of its driving devices, beside every node voltage
save {{currents}}
*** SECTION tran_run
* bounded by count: ngspice stops the transient after {{bound}} time points (then the run fails)
stop after {{bound}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
let g2_count = length(time)
echo G2-COUNT $&g2_count
*** SECTION meas_ramp
* the ramp of {{cell}} as it ran: its 20-80 % time, the slew
meas tran g2slew_{{node}} trig v({{node}}) val={{v_from}} {{edge}}=1 targ v({{node}}) val={{v_to}} {{edge}}=1
*** SECTION meas_edge
* {{label}}: input {{in_edge}} -> output {{out_edge}}; delay 50-50 %, transition 20-80 %
meas tran {{m}}_start find v({{out}}) at={{t1_s}}
meas tran {{m}}_delay trig v({{in}}) val={{v_half}} {{in_edge}}=1 targ v({{out}}) val={{v_half}} {{out_edge}}=1
meas tran {{m}}_trans trig v({{out}}) val={{v_from}} {{out_edge}}=1 targ v({{out}}) val={{v_to}} {{out_edge}}=1
meas tran {{m}}_end find v({{out}}) at={{tstop_s}}
*** SECTION meas_release
* {{label}}: input {{in_edge}} releases v({{out}}), held at {{hold_v}} V ({{out_edge}}: cell_{{out_edge}});
* the driving current: |id| of the {{drive}}s {{devices}} summed; its value when the input's ramp
* starts; delay from the input's 50 % to the LAST time the current falls through {{release}} of
* that value (an earlier dip by the input's coupling is passed over); the current at the end
let {{m}}_i = {{current}}
meas tran {{m}}_start find {{m}}_i at={{t1_s}}
let {{m}}_th = {{release}} * {{m}}_start
meas tran {{m}}_delay trig v({{in}}) val={{v_half}} {{in_edge}}=1 targ {{m}}_i val=$&{{m}}_th fall=LAST
meas tran {{m}}_end find {{m}}_i at={{tstop_s}}
*** SECTION tran_end
echo G2-TRAN-END {{k}} {{edge}}
destroy all
*** SECTION end
echo SIMCHECK-END
quit
.endc
.end
