* {{timing_type}} {{pin}} -> {{out}} ({{sense}}), copy {{arc}}: {{ties}}; {{pin}} {{start}}
V{{arc}} in_{{arc}} 0 PULSE({{v1}} {{v2}} 1e-10 1e-10 1e-10 1e-9 1)
X{{arc}} {{nodes}} {{cell}}
C{{arc}} out_{{arc}} 0 1e-15
