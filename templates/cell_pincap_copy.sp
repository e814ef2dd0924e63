* pin {{pin}}, input starting {{start}}; {{ties}}
V{{copy}} in_{{copy}} 0 PWL(
+ {{pwl}} )
X{{copy}} {{nodes}} {{cell}}
C{{copy}} out_{{copy}} 0 {{cload}}
{{pull}}
F{{copy}} q_{{copy}} 0 V{{copy}} 1
Cq{{copy}} q_{{copy}} 0 {{cq}}
Rq{{copy}} q_{{copy}} 0 {{rq}}
