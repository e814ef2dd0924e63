# G5 (the specification, section 5.5): map a small design onto a written library and prove
# the mapped netlist equal to the design. Run as `yosys -q -l <log> -c yosys/g5_map_prove.tcl`
# with TMPDIR set to a folder of the run and these in the environment:
#   G5_LIB (the written Liberty), G5_DESIGN (Verilog), G5_TOP (its top module),
#   G5_TECHMAP (generic gates onto G5_CELL), G5_CELL (the cell), G5_RUN (the run folder).
# checks/judge_sta.py judges the log and the two stat files this writes.
set lib     $::env(G5_LIB)
set design  $::env(G5_DESIGN)
set top     $::env(G5_TOP)
set techmap $::env(G5_TECHMAP)
set cell    $::env(G5_CELL)
set run     $::env(G5_RUN)

# 1. Map: generic NAND/NOT gates, then the techmap onto the library's cell.
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt
yosys techmap
yosys opt
yosys abc -g NAND
yosys opt_clean
yosys tee -q -o $run/g5_generic_stat.json stat -json
yosys techmap -map $techmap
yosys opt_clean
yosys hierarchy -check -top $top
yosys select -assert-min 1 t:$cell
yosys select -assert-none t:* t:$cell %d
yosys tee -q -o $run/g5_mapped_stat.json stat -json
yosys write_verilog -noattr $run/g5_mapped.v
yosys log "G5 mapped"

# 2. Prove: the design against the mapped netlist, the cell read with the function that the
# written library states (read_liberty without -lib).
yosys design -reset
yosys read_liberty $lib
yosys read_verilog $design
yosys rename $top g5_gold
yosys read_verilog $run/g5_mapped.v
yosys rename $top g5_gate
yosys proc
yosys flatten
yosys miter -equiv -flatten -make_assert g5_gold g5_gate g5_miter
yosys hierarchy -top g5_miter
yosys sat -verify -prove-asserts -show-ports g5_miter
yosys log "G5 proof_done"
