* output {{pin}} in high impedance, ramped from outside, starting {{start}}; {{ties}}
* The integrator is shorted by a switch until {{t_open}} s, just before the ramp, so that it
* starts from zero and does not carry the leakage of the operating point (the disabled output
* leaks tens to hundreds of pA; held on a resistor that would put the node at kilovolts).
V{{copy}} in_{{copy}} 0 PWL(
+ {{pwl}} )
X{{copy}} {{nodes}} {{cell}}
F{{copy}} q_{{copy}} 0 V{{copy}} 1
Cq{{copy}} q_{{copy}} 0 {{cq}}
.model savt_reset_{{copy}} sw vt=0.5 vh=0.1 ron=1 roff=1e16
Vrs{{copy}} rs_{{copy}} 0 PWL(0 1 {{t_open}} 1 {{t_opened}} 0)
Srs{{copy}} q_{{copy}} 0 rs_{{copy}} 0 savt_reset_{{copy}}
