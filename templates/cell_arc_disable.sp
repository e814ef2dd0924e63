* {{timing_type}} {{pin}} -> {{out}} ({{sense}}), copy {{arc}}: {{ties}}
* The output is pulled to {{rail_name}} (the rail opposite its driven level) by {{rpull}} ohm
* throughout: when {{pin}} falls the output is released and moves toward it.
V{{arc}} in_{{arc}} 0 PULSE({{v1}} {{v2}} 1e-10 1e-10 1e-10 1e-9 1)
X{{arc}} {{nodes}} {{cell}}
C{{arc}} out_{{arc}} 0 1e-15
Rp{{arc}} out_{{arc}} {{rail}} {{rpull}}
