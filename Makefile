# savt's job control: make runs the stages in data-flow order; rayon runs ngspice inside them.
#   make sample   set-up, then the main job on the default sample: the cells of CELL_LIST
#                 (lists/ci-sample.txt, one cell per arc kind) at hot150 and tt100, plain and
#                 extracted
#   make test     set-up, unit tests, the main job, then every check (pytest) on what it wrote:
#                 what .ci/run runs
#   make all      `make test` with every cell of the specification (CELL_LIST=lists/seven.txt)
#   make reports  `make all` from no earlier reports, then its reports and the sample library
#                 copied into the committed reports/ and lib/ (scripts/refresh_reports.sh)
# Runs and checks write only under work/ (reports in work/reports/, libraries in work/lib/),
# which is not committed; `make reports` is the one target that writes a committed file (the
# reports in reports/ and the sample library lib/hd_hot150_plain.lib).
SHELL    := /bin/bash
CARGO    ?= cargo
PY       ?= /usr/bin/python3
SAVT     := target/release/savt
REPORTS  := work/reports
SAMPLE   := work/lib/hd_hot150_plain.lib
LIBOUT   := work/lib
CORNERS  := hot150 tt100
KINDS    := plain extracted
# The cells characterised: a list file, one hd cell per line (`#` comments). The checks read the
# same list (SAVT_CELL_LIST).
CELL_LIST ?= lists/ci-sample.txt
CELLS    = $(shell sed -e 's/\#.*//' $(CELL_LIST) | tr -s ' \t\n' ' ' | sed -e 's/^ *//' -e 's/ *$$//' -e 's/ /,/g')
export SAVT_CELL_LIST := $(CELL_LIST)
export RUSTUP_HOME ?= /root/.rustup
# Yosys's ABC (`abc -g NAND` on a 4-bit adder, the G5 design then) had not finished after 120 s with a TMPDIR
# of 170 characters and no TERM; with TERM=xterm it finished. The checks give Yosys a TMPDIR
# in their run folder, which can be that long.
export TERM ?= xterm

.PHONY: sample test reports setup all job build devices sweep extract layout hot libs unit checks clean

sample: setup job
test: setup unit job checks
all:
	$(MAKE) test CELL_LIST=lists/seven.txt

reports:
	rm -rf $(REPORTS)
	$(MAKE) all
	bash scripts/refresh_reports.sh $(REPORTS) $(SAMPLE) reports lib/hd_hot150_plain.lib

setup:
	bash scripts/setup.sh

build:
	$(CARGO) build --release --locked

job: devices extract layout hot libs

devices: build
	$(SAVT) devices --cells lists/twins.txt

sweep: build
	$(SAVT) sweep --temps -40,25,125,150 --vds 0.013

extract: sweep
	$(SAVT) extract --methods yfunc

hot: build layout
	@test -n "$(CELLS)" || { echo "hot: no cell in $(CELL_LIST)" >&2; exit 1; }
	@for c in $(CORNERS); do for k in $(KINDS); do \
	  echo "== savt hot --corner $$c --netlist $$k --cells $(CELLS)"; \
	  $(SAVT) hot --corner $$c --netlist $$k --cells $(CELLS) --out $(LIBOUT)/ || exit 1; \
	done; done
	@mkdir -p $(REPORTS)
	@for c in $(CORNERS); do for k in $(KINDS); do cat $(LIBOUT)/$$c/$$k/cell-states.txt || exit 1; echo; \
	done; done > $(REPORTS)/cell-states.txt

unit:
	$(CARGO) test --release --locked

checks:
	$(PY) -m pytest -q -p no:cacheprovider checks

clean:
	rm -rf work

include mk/layout.mk
include mk/liberty.mk
