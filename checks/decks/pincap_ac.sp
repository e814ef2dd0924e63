* simchecks pin capacitance deck: small-signal input capacitance of sky130_fd_sc_hd__nand3_1
* along its steady-state transfer path (the specification, section 4.4). Filled by
* checks/judge_sim.py (double-brace fields); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist
* (plain) or Magic's extraction with parasitic C (extracted).
* Three copies of the cell, each with one input (A, B or C) on its own source and the other
* two high, each output loaded by an ideal capacitor. The inputs step together from 0 to 1.8 V;
* at each step an AC analysis at {{freq_hz}} Hz (slow enough for every node, the floating
* internal ones included, to follow) gives each input's admittance, and C = -Im(I)/(2 pi f).
* checks/judge_sim.py integrates C over the input voltage: the charge one full swing moves
* between the two steady states, over the supply, is the pin capacitance.
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va ina 0 dc 0 ac 1
vb inb 0 dc 0 ac 1
vc inc 0 dc 0 ac 1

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
* the steady states at the two ends: outputs high with the inputs low, low with them high
op
echo SIMCHECK-Y-LOW $&v(ya) $&v(yb) $&v(yc)
destroy all
let k = 0
while k <= {{nsteps}}
  let vin = 1.8 * k / {{nsteps}}
  alter va dc=$&vin
  alter vb dc=$&vin
  alter vc dc=$&vin
  ac lin 1 {{freq_hz}} {{freq_hz}}
  let ca = -imag(i(va)) / (2 * pi * {{freq_hz}})
  let cb = -imag(i(vb)) / (2 * pi * {{freq_hz}})
  let cc = -imag(i(vc)) / (2 * pi * {{freq_hz}})
  echo SIMCHECK-C $&vin $&ca $&cb $&cc
  destroy all
  let k = k + 1
end
op
echo SIMCHECK-Y-HIGH $&v(ya) $&v(yb) $&v(yc)
echo SIMCHECK-END
quit
.endc
.end
