*** SECTION deck
* checks: pin capacitance of one hd cell, every input pin in every state of the other inputs
* in which it has an arc, and a released output's own (checks/test_indep_pincap.py; the
* specification, section 4.4).
* Filled by checks/judge_pincap.py from the sections of this file (double-brace fields; a line
* `*** SECTION name` starts a section); shares nothing with savt's templates/.
* The netlist is the one the judged library was made from: the kit's hd SPICE netlist (plain)
* or Magic's extraction of the cell with parasitic C (extracted); ports connected by name
* (judge_pincap.py reads their order from the netlist file).
* One copy of the cell per (pin, state): the pin on its own source, the other inputs tied to
* vpwr or vgnd per the state, the output loaded by an ideal capacitor; a copy whose pin has an
* enable arc also has the output pulled to the rail opposite its enabled level. An output
* whose kit Liberty writes a capacitance (einvp_2's Z) has a copy per state in which the written
* three_state releases it: the output on its own source (as an input's), every input tied, no
* load; the ends of the sweep print that source's current in place of an output voltage.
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
*    the window ends after it. An output copy's source also carries the released output's
*    steady leakage (hundreds of pA at 150 C: through 1e15 ohm a counter voltage of 1e5 V, past
*    the simulator's relative tolerance and the printed digits; over the hold tens of times the
*    edge's charge): a current source iq, set after the two operating points, feeds its counter
*    the source's current at the operating point of the level the output stands at (the ops
*    with every driven pin low and high, moving with the edges' ramps), so that the counter
*    holds the charge beyond the steady current: the edges' charge from the steady state.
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
{{lows}}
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
{{highs}}
destroy all
{{resets}}
{{settle}}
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
*** SECTION zcopy
* copy {{n}}: {{cell}}, output {{pin}} driven while released, {{state}}; no load
v{{n}} s{{n}} 0 dc 0 ac 1
vp{{n}} i{{n}} s{{n}} pwl(
+ {{pwl}} )
x{{n}} {{nodes}} {{cell}}
bq{{n}} 0 q{{n}} i=-i(v{{n}})
cq{{n}} q{{n}} 0 1p
rq{{n}} q{{n}} 0 1e15
iq{{n}} 0 q{{n}} pwl(0 0 1 0)
.ic v(q{{n}})=0
*** SECTION zkeep
* the output copies' source currents at this operating point, kept in the const plot
set opplot = $curplot
setplot const
{{keeps}}
*** SECTION zlevel
let i{{level}}{{n}} = {$opplot}.i(v{{n}})
*** SECTION zsettle
* the output copies' counters: each one's offset, the steady current at each level (low, high,
* low; $& writes six digits, an error judge_pincap.py's settle check would see as a drift).
* .ic holds the counter at 0 V in the transient's operating point: solved through 1e15 ohm near
* 0 V it asks the source's current to 1e-21 A, and gmin stepping failed there (probe run
* work/checks/pincap-zprobe-20261218-011634-28431-0)
{{offsets}}
*** SECTION zoffset
alter @iq{{n}}[pwl] = [ 0 $&ilo{{n}} {{t1}} $&ilo{{n}} {{t1r}} $&ihi{{n}} {{t2}} $&ihi{{n}} {{t2r}} $&ilo{{n}} ]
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
