# savt's job control: make runs the stages in data-flow order; rayon runs ngspice inside them.
#   make sample   set-up, then the main job on the default sample (nand3_1, hot150 and tt100)
#   make test     set-up, unit tests, the main job, then every check (pytest)
SHELL    := /bin/bash
CARGO    ?= cargo
PY       ?= /usr/bin/python3
SAVT     := target/release/savt
CORNERS  := hot150 tt100
KINDS    := plain extracted
export RUSTUP_HOME ?= /root/.rustup
# Yosys's ABC hangs with a long TMPDIR or no TERM (facts note).
export TERM ?= xterm

.PHONY: sample test setup all build devices sweep extract layout hot libs unit checks clean

sample: setup all
test: setup unit all checks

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
	  $(SAVT) hot --corner $$c --netlist $$k --out lib/ || exit 1; \
	done; done

unit:
	$(CARGO) test --release --locked

checks:
	$(PY) -m pytest -q -p no:cacheprovider checks

clean:
	rm -rf work lib/hot150 lib/tt100

include mk/layout.mk
include mk/liberty.mk
