"""What several files of G2 share: the supply of the runs and of OpenSTA's lookups, the table
kinds, the timing group kinds and the table kinds each group kind holds. Imports nothing.
"""

VDD = 1.8
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_KINDS = ("cell_rise", "cell_fall")
TYPES = ("combinational", "three_state_enable", "three_state_disable")


def group_kinds(ttype):
    """The table kinds a timing group of kind ttype holds (the specification, section 4.4): a
    three_state_disable group cell_rise (0 -> Z) and cell_fall (1 -> Z) only, a released output
    having no driven edge; every other group all four."""
    return DELAY_KINDS if ttype == "three_state_disable" else KINDS
