* {{timing_type}} {{pin}} -> {{out}} ({{sense}}), copy {{arc}}: {{ties}}; {{pin}} {{start}}
* The output is held at {{hold}} V ({{hold_what}}) by an ideal source throughout, so that its
* drivers ({{drivers}}) conduct before {{pin}} falls; the sum of the magnitudes of their drain
* currents is written as idrv_{{arc}}, and its fall is the release of the driver.
V{{arc}} in_{{arc}} 0 PULSE({{v1}} {{v2}} 1e-10 1e-10 1e-10 1e-9 1)
X{{arc}} {{nodes}} {{cell}}
C{{arc}} out_{{arc}} 0 1e-15
Vh{{arc}} out_{{arc}} 0 {{hold}}
