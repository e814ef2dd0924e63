# Magic: the same extraction with ext2spice's defaults, which write the top cell's devices
# and capacitors as top-level lines with no .subckt wrapper.
load sky130_fd_sc_hd__nand3_1
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
