# savt's job control: make runs the stages in data-flow order; rayon runs ngspice inside them.
#   make sample   set-up, then the main job on the default sample (nand3_1, hot150 and tt100)
#   make test     set-up, unit tests, the main job, then every check (pytest)
#   make reports  `make test` from no earlier reports, then its reports and the sample library
#                 copied into the committed reports/ (scripts/refresh_reports.sh)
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
export RUSTUP_HOME ?= /root/.rustup
# Yosys's ABC (`abc -g NAND` on a 4-bit adder, the G5 design then) had not finished after 120 s with a TMPDIR
# of 170 characters and no TERM; with TERM=xterm it finished. The checks give Yosys a TMPDIR
# in their run folder, which can be that long.
export TERM ?= xterm

.PHONY: sample test reports setup all build devices sweep extract layout hot libs unit checks clean

sample: setup all
test: setup unit all checks

reports:
	rm -rf $(REPORTS)
	$(MAKE) test
	bash scripts/refresh_reports.sh $(REPORTS) $(SAMPLE) reports lib/hd_hot150_plain.lib

setup:
	bash scripts/setup.sh

build:
	$(CARGO) build --release --locked

all: devices extract layout hot libs

devices: build
	$(SAVT) devices --cells lists/twins.txt

sweep: build
	$(SAVT) sweep --temps -40,25,125,150 --vds 0.013

extract: sweep
	$(SAVT) extract --methods yfunc

hot: build layout
	@for c in $(CORNERS); do for k in $(KINDS); do \
	  echo "== savt hot --corner $$c --netlist $$k"; \
	  $(SAVT) hot --corner $$c --netlist $$k --out $(LIBOUT)/ || exit 1; \
	done; done

unit:
	$(CARGO) test --release --locked

checks:
	$(PY) -m pytest -q -p no:cacheprovider checks

clean:
	rm -rf work

include mk/layout.mk
include mk/liberty.mk
