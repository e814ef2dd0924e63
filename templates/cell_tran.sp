* savt hot: transients of {{cell}} at corner {{corner}} ({{temp}} C, {{vdd}} V), {{netlist}} netlist.
* Every arc of the cell has its own copy of the cell, input source and load in this one
* circuit; for each of the {{npoints}} (slew, load) points every input rises, then falls, as
* a linear ramp (PULSE). Waveforms go to {{output}} with wrdata, one block per point, and are
* measured by savt (no .meas).
.lib "{{model_lib}}" {{section}}
{{subckts}}
VPWR vpwr 0 {{vdd}}
{{arcs}}
.control
set num_threads=1
option temp={{temp}}
set wr_singlescale
set wr_vecnames
set appendwrite
* Per point: delay before the first ramp, rise and fall times of the ramp, time held high,
* stop time, maximum time step (seconds) and load (farads).
compose vdel values {{tdel}}
compose vrise values {{trise}}
compose vfall values {{tfall}}
compose vhigh values {{thigh}}
compose vstop values {{tstop}}
compose vstep values {{tmax}}
compose vload values {{cload}}
let i = 0
while i < {{npoints}}
  let pd = vdel[i]
  let pr = vrise[i]
  let pf = vfall[i]
  let ph = vhigh[i]
  let ps = vstop[i]
  let pm = vstep[i]
  let pc = vload[i]
{{alters}}
  tran $&pm $&ps 0 $&pm
  wrdata {{output}} {{vectors}}
  let i = i + 1
end
quit
.endc
.end
