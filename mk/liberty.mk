# Liberty per corner and netlist kind (the specification, section 2.4), included by the
# Makefile. `make hot` has `savt hot` write one library per cell,
# work/lib/<corner>/<kind>/<cell>.lib; `make libs` merges them into
# work/lib/hd_<corner>_<kind>.lib
# with scripts/merge_liberty.sh (same header, each template once, every cell), for every
# corner in $(CORNERS) and kind in $(KINDS). A missing per-cell file fails the merge. The merge
# takes milliseconds and always runs, so a merged library never lags its cell files.
# The extracted libraries of every corner leave out the cells named in $(LEFT_OUT) (an
# extracted cell that misses gate G1 at tt100, the specification, section 5.2; each stands on
# MISSES.md with its measured error): their per-cell files stay in work/lib/<corner>/extracted/.
LEFT_OUT    ?= lists/extracted-left-out.txt
LIB_CORNERS ?= $(CORNERS)
LIB_KINDS   ?= $(KINDS)
MERGED_LIBS := $(foreach c,$(LIB_CORNERS),$(foreach k,$(LIB_KINDS),$(LIBOUT)/hd_$(c)_$(k).lib))

.PHONY: libs liberty-force
libs: $(MERGED_LIBS)

define liberty_merge
$(LIBOUT)/hd_$(1)_$(2).lib: liberty-force
	@set -e; files=$$$$(ls $(LIBOUT)/$(1)/$(2)/*.lib 2>/dev/null || true); \
	if [ -z "$$$$files" ]; then echo "libs: no per-cell Liberty in $(LIBOUT)/$(1)/$(2)/ (run make hot)" >&2; exit 1; fi; \
	bash scripts/merge_liberty.sh $(if $(filter extracted,$(2)),--leave-out $(LEFT_OUT)) $$@ $$$$files
endef
$(foreach c,$(LIB_CORNERS),$(foreach k,$(LIB_KINDS),$(eval $(call liberty_merge,$(c),$(k)))))
