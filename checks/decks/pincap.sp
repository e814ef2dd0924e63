*** SECTION deck
* checks: input pin capacitance of one hd cell, every input pin in every state of the other
* inputs in which it has an arc (checks/test_indep_pincap.py; the specification, section 4.4).
* Filled by checks/judge_pincap.py from the sections of this file (double-brace fields; a line
* `*** SECTION name` starts a section); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extraction of the cell with parasitic C (extracted); ports connected by name
* (judge_pincap.py reads their order from the netlist file).
* One copy of the cell per (pin, state): the pin on its own source, the other inputs tied to
* vpwr or vgnd per the state, the output loaded by an ideal capacitor; a copy whose pin has an
* enable arc also has the output pulled to the rail opposite its enabled level.
* 1. AC: all driven inputs step together from 0 to vdd; at each step an AC analysis at
*    {{freq_hz}} Hz (slow enough for every node, the floating internal ones included, to follow)
*    gives each input's admittance, C = -Im(I) / (2 pi f). The step adapts: a step from v to
*    v + h is taken only where, for every copy, h * |C(v + h) - C(v)| <= {{eps}} * C(0) * vdd
*    (what the step can add to the trapezoid's error, against the copy's charge), else h is
*    halved; h starts at and never exceeds {{hmax}} V and doubles after a step with a quarter
*    of that; a step still too coarse at {{hmin}} V is printed as forced (SIMCHECK-FORCED: the
*    figure is then not trusted). judge_pincap.py integrates C over the input voltage
*    (trapezoids on the printed points): the charge one full swing moves between the two
*    steady states, over the supply. The steady outputs at both ends are printed.
* 2. Transient (the reason for the bounds): each input rises at {{t1_ns}} ns (a linear ramp of
*    20-80 % time {{slew_ns}} ns), is held high {{hold_ns}} ns, falls and is held low {{hold_ns}}
*    ns. A behavioural current source moves each input source's current into a 1 pF capacitor
*    (1e15 ohm to ground for the operating point: its time constant, 1000 s, takes 1e-6 of the
*    charge per ms; 1 Tohm took 0.1 % over a 1 ms hold in probe run
*    work/checks/pincap-fine-20261217-152237-17107): its voltage times 1 pF is the charge the source
*    has delivered, summed by ngspice on its own time points, read at each edge's start and at
*    the window ends after it.
.lib "{{pdk_root}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{netlist}}"
.temp {{temp_c}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{copies}}

.control
set num_threads=1
* the steady outputs with every driven input low
op
echo SIMCHECK-OUT-LOW {{outs}}
destroy all
* the first point, at 0 V
let vin = 0
let h = {{hmax}}
ac lin 1 {{freq_hz}} {{freq_hz}}
{{cvalues}}
set acplot = $curplot
setplot const
{{fetch}}
destroy $acplot
echo SIMCHECK-C $&vin {{cprint}}
{{first}}
while vin < {{vdd}} - 1e-9
  let vn = vin + h
  if vn > {{vdd}}
    let vn = {{vdd}}
  end
{{alters}}
  ac lin 1 {{freq_hz}} {{freq_hz}}
{{cvalues}}
  set acplot = $curplot
  setplot const
{{fetch}}
  destroy $acplot
  let worst = 0
{{errors}}
  let take = 1
  if worst > {{eps}}
    let take = 0
    if vn - vin <= {{hmin}}
      let take = 1
      echo SIMCHECK-FORCED $&vin $&vn $&worst
    end
  end
  if take > 0.5
    echo SIMCHECK-C $&vn {{cprint}}
{{keep}}
    let vin = vn
    if worst < {{eps}} / 4
      let h = h * 2
      if h > {{hmax}}
        let h = {{hmax}}
      end
    end
  else
    let h = h / 2
  end
end
* ... and with every driven input high
op
echo SIMCHECK-OUT-HIGH {{outs}}
destroy all
{{resets}}
tran {{maxstep_ns}}n {{tstop_ns}}n 0 {{maxstep_ns}}n
{{meas}}
echo SIMCHECK-END
quit
.endc
.end
*** SECTION copy
* copy {{n}}: {{cell}}, pin {{pin}} driven, {{state}}; output {{output}} on o{{n}}
* the sweep's source (dc, ac) in series with the transient's (pwl): each holds 0 V in the
* other's analysis, and both carry the input's current
v{{n}} s{{n}} 0 dc 0 ac 1
vp{{n}} i{{n}} s{{n}} pwl(
+ {{pwl}} )
x{{n}} {{nodes}} {{cell}}
cl{{n}} o{{n}} 0 {{load_pf}}p
bq{{n}} 0 q{{n}} i=-i(v{{n}})
cq{{n}} q{{n}} 0 1p
rq{{n}} q{{n}} 0 1e15
*** SECTION pull
* copy {{n}}: the pin has an enable arc; its output pulled to {{rail}} (opposite its enabled level)
rp{{n}} o{{n}} {{rail}} {{rpull}}
*** SECTION alter
  alter v{{n}} dc=$&vn
*** SECTION cvalue
  let c{{n}} = -imag(i(v{{n}})) / (2 * pi * {{freq_hz}})
*** SECTION fetch
  let cc{{n}} = {$acplot}.c{{n}}
*** SECTION first
let cz{{n}} = cc{{n}}
let cp{{n}} = cc{{n}}
*** SECTION error
  let e{{n}} = (vn - vin) * abs(cc{{n}} - cp{{n}}) / (abs(cz{{n}}) * {{vdd}})
  if e{{n}} > worst
    let worst = e{{n}}
  end
*** SECTION keep
    let cp{{n}} = cc{{n}}
*** SECTION reset
alter v{{n}} dc=0
*** SECTION meas
meas tran {{name}} find v(q{{n}}) at={{at_ns}}n
