* {{timing_type}} {{pin}} -> {{out}} ({{sense}}), copy {{arc}}: {{ties}}; {{pin}} {{start}}
* Before {{pin}} rises the output is held at {{rail_name}} (the rail opposite its enabled level)
* through the pull switch, which opens at {{topen}} s and stays open.
V{{arc}} in_{{arc}} 0 PULSE({{v1}} {{v2}} 1e-10 1e-10 1e-10 1e-9 1)
X{{arc}} {{nodes}} {{cell}}
C{{arc}} out_{{arc}} 0 1e-15
S{{arc}} out_{{arc}} {{rail}} sw_{{arc}} 0 savt_pull
Vsw{{arc}} sw_{{arc}} 0 PWL(0 1 {{topen}} 1 {{tclosed}} 0)
