# G4 (the specification, section 5.5): OpenSTA reads one written Liberty.
# Set before sourcing: lib_file. Prints only its own G4READ markers (the library read and each
# of its cells); any other line that sta prints (a warning, an error) is judged a failure by
# checks/judge_g4.py, which also compares the names with the written library.
puts "G4READ begin"
if {[read_liberty $lib_file] != 1} {
    puts "G4READ read_liberty did not return 1"
    exit 1
}
foreach l [get_libs *] {
    puts "G4READ library [get_name $l]"
}
foreach c [get_lib_cells */*] {
    puts "G4READ cell [get_full_name $c]"
}
puts "G4READ end"
