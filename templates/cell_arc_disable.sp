* {{timing_type}} {{pin}} -> {{out}} ({{sense}}), copy {{arc}}: {{ties}}; {{pin}} {{start}}
* The output is pulled to {{rail_name}} (the rail opposite its driven level) by {{rpull}} ohm
* throughout; {{pin}} starts high (the output driven and held against the pull) and falls:
* the output is released and moves toward the pull's rail.
V{{arc}} in_{{arc}} 0 PULSE({{v1}} {{v2}} 1e-10 1e-10 1e-10 1e-9 1)
X{{arc}} {{nodes}} {{cell}}
C{{arc}} out_{{arc}} 0 1e-15
Rp{{arc}} out_{{arc}} {{rail}} {{rpull}}
