* Operating point of subcircuits written by netlist::Subckt::to_spice, with the kit's models.
* Filled by tests/netlist.rs: the kit's model library, the written subcircuits, their
* instances (ports connected by name) and the node voltages to print.
.lib "{{lib}}" tt
{{subckts}}
vpwr vpwr 0 1.8
vhi hi 0 1.8
vlo lo 0 0
{{instances}}
.control
set num_threads=1
op
print {{prints}}
.endc
.end
