* savt hot: transients of {{cell}} at corner {{corner}} ({{temp}} C, {{vdd}} V), {{netlist}} netlist.
* Every timing group of the cell, in every sensitising state of the other inputs, has its own
* copies of the cell, input source and load in this one circuit (a three_state_enable copy
* also its pull switch, a three_state_disable copy the source that holds its output): one whose
* related pin starts low and rises, one whose pin starts high and falls (an enable copy only
* rises, a disable copy only falls). Each copy's load is the point's index less the output's
* own capacitance for the edge its output makes (the index is total_output_net_capacitance). For each of the {{npoints}} (slew, load)
* points each pin makes that one linear ramp (PULSE) from the operating point, so every edge
* starts from the steady state. Waveforms go to {{output}} with wrdata, one block per point,
* and are measured by savt (no .meas).
.lib "{{model_lib}}" {{section}}
{{subckts}}
VPWR vpwr 0 {{vdd}}
* The pull switch of three_state_enable copies: on (the pull) above 0.7 V of its control.
.model savt_pull sw vt=0.5 vh=0.2 ron={{rpull}} roff=1e12
{{arcs}}
.control
set num_threads=1
option temp={{temp}}
* Absolute current tolerance 1 nA (ngspice's default is 1 pA): with the default, ngspice's step
* control stopped einvp_2's three_state_disable copies with "Timestep too small" at the corner
* of the enable pin's falling ramp (trouble with the pin source's branch current) at some waits;
* the currents these transients measure are microamperes and more.
option abstol=1e-9
set wr_singlescale
set wr_vecnames
set appendwrite
* Per point: delay before the ramp, rise and fall times of the ramp, pulse width (longer than
* the run), stop time, maximum time step (seconds) and the loads of the copies whose output
* rises and falls (farads). Each list ends with an unused 0, so that a list of one point is
* still a vector (compose of one value makes a scalar).
compose vdel values {{tdel}} 0
compose vrise values {{trise}} 0
compose vfall values {{tfall}} 0
compose vhigh values {{thigh}} 0
compose vstop values {{tstop}} 0
compose vstep values {{tmax}} 0
compose vloadr values {{cloadr}} 0
compose vloadf values {{cloadf}} 0
* Bound on each transient by count (the specification, section 2.5): ngspice stops the point's
* analysis after its own number of accepted time points (`stop after`, set anew per point),
* four times what the point needs (stop time over largest step, plus its sources' corners)
* plus a margin. A point that reaches it does not converge: the deck says so with the
* savt-bound line and quits.
compose vbound values {{bounds}} 0
let i = 0
while i < {{npoints}}
  let pd = vdel[i]
  let pr = vrise[i]
  let pf = vfall[i]
  let ph = vhigh[i]
  let ps = vstop[i]
  let pm = vstep[i]
  let pcr = vloadr[i]
  let pcf = vloadf[i]
{{alters}}
  let pb = vbound[i]
  delete all
  save all{{saves}}
  stop after $&pb
  tran $&pm $&ps 0 $&pm
  let nt = length(time)
  if nt ge pb
    let tl = time[nt - 1]
    echo "savt-bound: point $&i stopped at t = $&tl s of $&ps s after $&pb time points"
    quit
  end
{{currents}}  wrdata {{output}} {{vectors}}
  let i = i + 1
end
quit
.endc
.end
