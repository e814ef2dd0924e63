# G5 (the specification, section 5.5): map a small design onto a written library and prove
# the mapped netlist equal to the design. Run as `yosys -q -l <log> -c yosys/g5_map_prove.tcl`
# with TMPDIR set to a folder of the run and these in the environment:
#   G5_LIB      the written Liberty
#   G5_DESIGN   the design (Verilog), G5_TOP its top module
#   G5_GATES    the generic gate types for `abc -g` (comma separated), empty for no ABC run
#   G5_TECHMAPS the techmaps of generic gates onto the library's cells (one per gate type,
#               space separated; yosys/g5_map/<gate>_<cell>.v)
#   G5_BUF      1: insbuf places a generic buffer on each input passed on to an output
#   G5_TRI      1: the design's three-state outputs become generic three-state buffers (tribuf)
#               and G5_TBUF maps them onto the library's three-state cell
#   G5_TBUF     that techmap (empty unless G5_TRI is 1)
#   G5_MODEL    the proof's model of read_liberty's $tribuf (yosys/g5_tribuf_model.v)
#   G5_RUN      the run folder
# checks/judge_g5.py chooses these from the library's cells and judges the log and the two
# stat files this writes.
set lib      $::env(G5_LIB)
set design   $::env(G5_DESIGN)
set top      $::env(G5_TOP)
set gates    $::env(G5_GATES)
set techmaps $::env(G5_TECHMAPS)
set buf      $::env(G5_BUF)
set tri      $::env(G5_TRI)
set tbuf     $::env(G5_TBUF)
set model    $::env(G5_MODEL)
set run      $::env(G5_RUN)

# 1. Map: generic gates (ABC restricted to the gate types the library's cells implement), then
# the techmaps onto the library's cells.
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys hierarchy -check -top $top
yosys proc
yosys flatten
if {$tri} { yosys tribuf }
yosys opt
yosys techmap
yosys opt
if {$tri} {
    yosys techmap -map $tbuf
    yosys opt
}
if {$gates ne ""} { yosys abc -g $gates }
yosys opt_clean -purge
if {$buf} { yosys insbuf }
yosys tee -q -o $run/g5_generic_stat.json stat -json
set maps {}
foreach m $techmaps { lappend maps -map $m }
yosys techmap {*}$maps
yosys hierarchy -check -top $top
yosys select -assert-none t:\$*
yosys select -assert-min 1 t:*
yosys tee -q -o $run/g5_mapped_stat.json stat -json
yosys write_verilog -noattr $run/g5_mapped.v
yosys log "G5 mapped"

# 2. Prove: the design against the mapped netlist, the cells read with the functions (and
# three_state) that the written library states (read_liberty without -lib). High impedance is an
# undefined value in the SAT model; the inputs are defined.
yosys design -reset
yosys read_liberty $lib
yosys read_verilog $design
yosys rename $top g5_gold
yosys read_verilog $run/g5_mapped.v
yosys rename $top g5_gate
yosys proc
yosys flatten
yosys techmap -map $model
yosys miter -equiv -flatten -make_assert g5_gold g5_gate g5_miter
yosys hierarchy -top g5_miter
yosys sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports g5_miter
yosys log "G5 proof_done"
