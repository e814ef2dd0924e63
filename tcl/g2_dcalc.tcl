# simchecks G2: OpenSTA's interpolated delay and slew of every timing group of every cell of a
# written library at the cell's G2 points (the specification, section 5.3). Run by
# checks/g2/sta.py (run_sta) with
#   SIMCHECK_LIB   the written Liberty (work/lib/hd_<corner>_<kind>.lib)
#   SIMCHECK_PLAN  a file of one Tcl list per cell: cell output {inputs} {related pins}
#                  {slew_ns load_pF slew_ns load_pF ...}, each load the point's EXTERNAL load
#                  (set_load -pin_load): OpenSTA adds the output pin's rise_capacitance (a rising
#                  output's arc: ^, Z1, 0Z) or fall_capacitance (v, Z0, 1Z) in its lookup
#   SIMCHECK_DIR   the run folder (this script writes its netlist there)
# One instance per cell, each input and the output on a port of its own. Per cell and point:
# "SIMCHECK-POINT cell k slew load", then per related pin "SIMCHECK-FROM cell pin" and the
# report_dcalc of every arc from that pin to the output (each table kind of each group; a
# three_state_disable arc, which has no transition table, prints its delay and no slew).
set dir $::env(SIMCHECK_DIR)
set plan {}
set f [open $::env(SIMCHECK_PLAN)]
while {[gets $f line] >= 0} {
  if {[string trim $line] ne ""} {
    if {[llength $line] != 5} {
      error "SIMCHECK_PLAN: cannot read the line: $line"
    }
    lappend plan $line
  }
}
close $f

set ports {}
set body {}
set i 0
foreach entry $plan {
  lassign $entry cell out ins rels points
  set conns {}
  foreach p $ins {
    lappend ports "c${i}_$p"
    lappend body "  input c${i}_$p;"
    lappend conns ".$p\(c${i}_$p\)"
  }
  lappend ports "c${i}_$out"
  lappend body "  output c${i}_$out;"
  lappend conns ".$out\(c${i}_$out\)"
  lappend body "  $cell u$i ([join $conns {, }]);"
  incr i
}
set v [open [file join $dir g2_top.v] w]
puts $v "module g2_top ([join $ports {, }]);"
foreach line $body {
  puts $v $line
}
puts $v "endmodule"
close $v

read_liberty $::env(SIMCHECK_LIB)
read_verilog [file join $dir g2_top.v]
link_design g2_top
set_cmd_units -time ns -capacitance pF

set i 0
foreach entry $plan {
  lassign $entry cell out ins rels points
  set inports {}
  foreach p $ins {
    lappend inports "c${i}_$p"
  }
  set k 0
  foreach {slew load} $points {
    set_input_transition $slew [get_ports $inports]
    set_load -pin_load $load [get_ports "c${i}_$out"]
    puts "SIMCHECK-POINT $cell $k $slew $load"
    foreach pin $rels {
      puts "SIMCHECK-FROM $cell $pin"
      report_dcalc -from [get_pins u$i/$pin] -to [get_pins u$i/$out] -digits 7
    }
    incr k
  }
  incr i
}
puts "SIMCHECK-END"
