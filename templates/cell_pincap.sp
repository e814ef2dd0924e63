* savt hot: input pin charge of {{cell}} at corner {{corner}} ({{temp}} C, {{vdd}} V), {{netlist}} netlist.
* For each input pin, two copies of the cell, the other inputs as in the pin's arc: in one the
* input starts low (rises, is held {{hold}} s, falls, is held {{hold}} s), in the other it starts
* high (falls, is held, rises, is held). The transient starts from the DC operating point, so
* each copy's first edge starts from the steady state. Each input source's current feeds an
* integrator (F copies it into a capacitor Cq), so v(q_<copy>) * Cq is the charge the source has
* delivered into the pin, integrated by ngspice on its own time points. Each ramp is a PWL
* whose corners force time points along the ramp and at geometric steps after it. Waveforms go
* to {{output}} with wrdata and are measured by savt.
.lib "{{model_lib}}" {{section}}
{{subckts}}
VPWR vpwr 0 {{vdd}}
{{copies}}
.control
set num_threads=1
option temp={{temp}}
set wr_singlescale
set wr_vecnames
* Bound by count (the specification, section 2.5): ngspice stops the transient after {{bound}}
* accepted time points, at least four times what it needs (stop time over maximum step, plus
* the sources' corners); a run that reaches it does not converge, and the deck says so.
stop after {{bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
let nt = length(time)
if nt ge {{bound}}
  let tl = time[nt - 1]
  echo "savt-bound: stopped at t = $&tl s of {{tstop}} s after {{bound}} time points"
  quit
end
wrdata {{output}} {{vectors}}
quit
.endc
.end
