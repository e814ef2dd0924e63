* savt low-VDS transfer sweep of one device: {{label}}
* (the specification, sections 2.2 and 3). Filled by src/sweep.rs from templates/idvg.sp.
* The models are loaded once; temperature and VDS are looped inside this one session.
* Source and bulk sit at 0 V; gate and drain are driven with the device's own signs
* (negative for a pfet). Every block of idvg.dat holds one (temperature, VDS) pair, in the
* order of the two foreach lists, temperature outer.
{{load}}
X1 d g 0 0 {{subckt}} {{params}}
VD d 0 0
VG g 0 0
* Temperature sensor: a B-source reading the circuit temperature of each analysis, written
* beside the curve so the reader checks that `option temp` took effect.
Btemp tsense 0 V=temper
Rtemp tsense 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option gmin={{gmin}}
foreach t {{temps}}
  option temp=$t
  foreach vd {{vds}}
    alter vd dc = $vd
    dc vg 0 {{vg_stop}} {{vg_step}}
    wrdata idvg.dat v(g) i(vd) v(tsense) v(d)
  end
end
.endc
.end
