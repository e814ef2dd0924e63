# Netgen setup for LVS of a Magic extraction with parasitic capacitance against the kit's
# hd netlist: the kit's own sky130A setup, then the extracted capacitors (class `c`, in
# circuit 1, the layout side) are ignored, so that the netlist compared is the very file
# that is characterised. Capacitors connect no nets, so ignoring them leaves every
# device, net and pin of the comparison in place.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore class "-circuit1 c"
