# Magic: extract the copied hd nand3_1 view in the current (scratch) folder and write
# sky130_fd_sc_hd__nand3_1.spice as a .subckt with parasitic capacitance (threshold 0).
load sky130_fd_sc_hd__nand3_1
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
