# Magic script: extract one hd cell, with parasitic capacitance, from its .mag view.
# Run by layout/extract.sh in a scratch folder that holds a copy of the view (never the
# kit's own folder), as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Environment: SAVT_CELL (cell name), SAVT_OUT (netlist file to write).
# `ext2spice lvs` sets an infinite capacitance threshold, so `ext2spice cthresh 0` comes
# after it ("Kit and tool facts", section "Magic and Netgen"). Sizes come out in microns with
# no unit suffix (ext2spice lvs sets `scale off`), which is the kit models' scale (1.0u).

proc fail {msg} {
    puts stderr "extract.tcl: error: $msg"
    exit 2
}

if {![info exists ::env(SAVT_CELL)] || ![info exists ::env(SAVT_OUT)]} {
    fail "SAVT_CELL and SAVT_OUT must be set"
}
set cell $::env(SAVT_CELL)
set out $::env(SAVT_OUT)
# `load` of a missing cell makes a new empty one; refuse that instead.
if {![file exists ${cell}.mag]} {
    fail "[pwd]/${cell}.mag: no such layout view in the scratch folder"
}

drc off
if {[catch {load $cell} msg]} { fail "load $cell: $msg" }
select top cell
if {[catch {extract all} msg]} { fail "extract all: $msg" }
if {![file exists ${cell}.ext]} { fail "[pwd]/${cell}.ext was not written" }
ext2spice lvs
ext2spice cthresh 0
if {[catch {ext2spice -o $out} msg]} { fail "ext2spice: $msg" }
if {![file exists $out]} { fail "$out was not written" }
quit -noprompt
