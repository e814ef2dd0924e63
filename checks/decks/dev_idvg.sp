* simchecks device deck: low-VDS transfer curve of one kit device as placed, at -40, 25, 125 and
* 150 C (the specification, section 3). Filled by checks/judge_device.py (double-brace fields);
* shares nothing with savt's templates/. Source and bulk at 0 V; the gate swept from 0 to
* {{sign}}1.8 V in 5 mV steps and the drain held at {{sign}}13 mV: an nfet with positive
* voltages, a pfet with the signs of a pfet (gate and drain negative with respect to source).
* The models' scale is 1u: w, l and sa/sb/sd below are in microns; m is the device's multiplier;
* sa/sb/sd appear where the cell's netlist gives them (hdll CDL), as placed.
* The temperature of each analysis is read back twice: ngspice's "Doing analysis at TEMP" line
* and the sensor bts (its voltage is `temper`), written as the last column of each file.
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt

vg g 0 0
vd d 0 {{sign}}0.013
xm d g 0 0 sky130_fd_pr__{{model}} w={{w_um}} l={{l_um}} m={{m}}{{stress}}
bts ts 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=-40
dc vg 0 {{sign}}1.8 {{sign}}0.005
wrdata idvg_m40.txt v(g) i(vd) v(ts)
option temp=25
dc vg 0 {{sign}}1.8 {{sign}}0.005
wrdata idvg_25.txt v(g) i(vd) v(ts)
option temp=125
dc vg 0 {{sign}}1.8 {{sign}}0.005
wrdata idvg_125.txt v(g) i(vd) v(ts)
option temp=150
dc vg 0 {{sign}}1.8 {{sign}}0.005
wrdata idvg_150.txt v(g) i(vd) v(ts)
echo SIMCHECK-END
quit
.endc
.end
