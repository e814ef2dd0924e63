* The output in high impedance is pulled to {{rail_name}} (the rail opposite its enabled level).
Rp{{copy}} out_{{copy}} {{rail}} {{rpull}}
