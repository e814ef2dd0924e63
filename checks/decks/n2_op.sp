* N2 sanity deck (checks/test_n2_layout.py): DC operating point of two instances of the
* Magic-extracted cell, ports connected by name by the test. X1 has every input high
* (Y low), X2 has A low (Y high). Sizes in the netlist are microns: the models' scale.
.lib {{lib}} tt
.include {{netlist}}
VDD vdd 0 1.8
VSS vss 0 0
VHI hi 0 1.8
VLO lo 0 0
X1 {{x1_nodes}} {{cell}}
X2 {{x2_nodes}} {{cell}}
.control
set num_threads=1
op
print v(y1) v(y2)
echo SIMCHECK-END
.endc
.end
