*** SECTION deck
* checks: DC truth table of hd cells at every input state (checks/test_entry_types.py).
* Filled by checks/judge_entry.py from the sections of this file (double-brace fields; a line
* `*** SECTION name` starts a section); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extraction with parasitic C, one file per cell (extracted). Each subcircuit's ports
* are connected by name: judge_entry.py reads the port order from the netlist file.
* Each cell is placed twice on the same input sources: copy u with its output pulled up to VPWR
* and copy d with its output pulled down to VGND, each through rpull. A driven output sits at
* the same rail in both copies; a released (high impedance) one follows its pull.
* Each input is a DC source tied to 0 or vdd; one operating point per state, looped inside one
* session (the models load once).
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
{{includes}}
.temp {{temp_c}}
.param vdd={{vdd}}
.param rpull={{rpull}}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{{cells}}

.control
set num_threads=1
option temp={{temp_c}}
{{loops}}
echo SIMCHECK-END
quit
.endc
.end
*** SECTION include
.include "{{netlist}}"
*** SECTION input
v{{tag}}_{{pin}} i{{tag}}_{{pin}} 0 dc 0
*** SECTION cell
* cell c{{tag}} = {{cell}}: inputs {{pins}} on sources v{{tag}}_<pin>, output {{output}}
{{inputs}}
xu{{tag}} {{nodes_u}} {{cell}}
xd{{tag}} {{nodes_d}} {{cell}}
ru{{tag}} ou{{tag}} vpwr {rpull}
rd{{tag}} od{{tag}} vgnd {rpull}
*** SECTION level
  let lv = {{vdd}} * (floor(k / {{weight}}) - 2 * floor(k / {{weight2}}))
  alter v{{tag}}_{{pin}} dc=$&lv
*** SECTION readback
$&v(i{{tag}}_{{pin}})
*** SECTION loop
* cell c{{tag}} = {{cell}}: state k = 0 .. {{nstates}} - 1, first input ({{first}}) the most significant bit;
* printed: tag, k, each input's level as solved, output of copy u, output of copy d
let k = 0
while k < {{nstates}}
{{levels}}
  op
  echo SIMCHECK-STATE {{tag}} $&k {{readbacks}} $&v(ou{{tag}}) $&v(od{{tag}})
  destroy all
  let k = k + 1
end
