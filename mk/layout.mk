# Row N2 (the specification, sections 4.6 and 9): Magic extracts nand3_1 from the kit's hd
# layout with parasitic capacitance, Netgen LVS matches it against the kit's netlist.
# Included by the top Makefile. `make layout` fails when LVS does not say the circuits
# match uniquely (layout/lvs_verdict.py reads Netgen's report strictly).
LAYOUT_CELL := sky130_fd_sc_hd__nand3_1
LAYOUT_DIR  := work/layout
LAYOUT_SRC  := layout/extract.tcl layout/lvs.tcl layout/extract.sh layout/lvs.sh \
               layout/layout.sh layout/lvs_verdict.py
# The kit's view and netlist, when PDK_ROOT is set (layout.sh names what is missing when not).
LAYOUT_KIT  := $(if $(PDK_ROOT),$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$(LAYOUT_CELL).mag \
               $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice)

.PHONY: layout
layout: $(LAYOUT_DIR)/$(LAYOUT_CELL).spice $(LAYOUT_DIR)/nand3_1.lvs.txt

$(LAYOUT_DIR)/$(LAYOUT_CELL).spice $(LAYOUT_DIR)/nand3_1.lvs.txt &: $(LAYOUT_SRC) $(LAYOUT_KIT)
	layout/layout.sh $(LAYOUT_CELL) $(LAYOUT_DIR) nand3_1.lvs.txt
