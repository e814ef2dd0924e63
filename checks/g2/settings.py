"""What several files of G2 share: the supply of the runs and of OpenSTA's lookups, the table
kinds and the timing group kinds. Imports nothing.
"""

VDD = 1.8
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TYPES = ("combinational", "three_state_enable", "three_state_disable")
