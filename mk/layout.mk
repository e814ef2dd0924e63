# Row N2 (the specification, sections 4.6 and 9): Magic extracts every hd cell of the cell list
# from the kit's layout with parasitic capacitance, Netgen LVS matches each against the kit's
# netlist. Included by the top Makefile, which sets CELL_LIST (default lists/ci-sample.txt;
# lists/seven.txt holds all seven cells). Per cell CELL = sky130_fd_sc_hd__SHORT:
#   work/layout/CELL.spice       the extracted netlist with parasitic C
#   work/layout/SHORT.lvs.txt    Netgen's report, read strictly by layout/lvs_verdict.py
# Each cell is its own rule (both files made by one run of layout/layout.sh), so `make -j`
# runs cells in parallel and a cell is redone only when its layout view, the kit's netlist or
# a layout/ script changed. `make layout` fails, naming the cell, when LVS does not say the
# circuits match uniquely; layout.sh then installs nothing for that cell.
CELL_LIST   ?= lists/ci-sample.txt
LAYOUT_DIR  := work/layout
LAYOUT_SRC  := layout/extract.tcl layout/lvs.tcl layout/extract.sh layout/lvs.sh \
               layout/layout.sh layout/lvs_verdict.py
LAYOUT_KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# The kit's view and netlist, when PDK_ROOT is set (layout.sh names what is missing when not).
layout_kit = $(if $(PDK_ROOT),$(LAYOUT_KIT_HD)/mag/$(1).mag $(LAYOUT_KIT_HD)/spice/sky130_fd_sc_hd.spice)

# The cell list: one sky130_fd_sc_hd__<name> per line, `#` comments, no name twice (the rules
# of checks/conftest.py listed_cells()). A list that is missing, empty or has another line
# leaves no cell and makes `make layout` fail with the reason.
LAYOUT_CELLS := $(shell awk '{ sub(/\#.*/, "") } NF == 0 { next } \
    NF != 1 || $$1 !~ /^sky130_fd_sc_hd__[a-z0-9_]+$$/ { print FILENAME ":" FNR ": not one hd cell name: " $$0 > "/dev/stderr"; bad = 1; next } \
    seen[$$1]++ { print FILENAME ":" FNR ": " $$1 " listed twice" > "/dev/stderr"; bad = 1; next } \
    { print $$1; n++ } END { if (!n) { print FILENAME ": no cell listed" > "/dev/stderr"; bad = 1 } exit bad }' \
    $(CELL_LIST) 2>&1 >/dev/null && awk '{ sub(/\#.*/, "") } NF { print $$1 }' $(CELL_LIST))
LAYOUT_LIST_STATUS := $(.SHELLSTATUS)
ifneq ($(LAYOUT_LIST_STATUS),0)
LAYOUT_LIST_ERROR := $(CELL_LIST): not a readable cell list: $(LAYOUT_CELLS)
LAYOUT_CELLS :=
endif
layout_short = $(patsubst sky130_fd_sc_hd__%,%,$(1))
LAYOUT_OUTPUTS := $(foreach c,$(LAYOUT_CELLS),$(LAYOUT_DIR)/$(c).spice $(LAYOUT_DIR)/$(call layout_short,$(c)).lvs.txt)

.PHONY: layout
layout: $(LAYOUT_OUTPUTS)
	@$(if $(LAYOUT_LIST_ERROR),echo "layout: error: $(LAYOUT_LIST_ERROR)" >&2; exit 1,echo "layout: LVS passed for $(words $(LAYOUT_CELLS)) cells of $(CELL_LIST)")

define layout_cell
$(LAYOUT_DIR)/$(1).spice $(LAYOUT_DIR)/$(2).lvs.txt &: $(LAYOUT_SRC) $(call layout_kit,$(1))
	layout/layout.sh $(1) $(LAYOUT_DIR) $(2).lvs.txt
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call layout_cell,$(c),$(call layout_short,$(c)))))
