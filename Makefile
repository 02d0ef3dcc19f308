# duiker-link build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
OFFSET_COPY := build/offset/duiker_rx_offset.spice

.PHONY: all netlist deps clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS) $(OFFSET_COPY)

# install the Python packages that the measurements and tests import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# channel copy with a skewed stage 1 pair, for the offset burst alone
$(OFFSET_COPY): build/xschem/duiker_postamp.spice spice/core.spice spice/duiker_rx.spice duiker/offset.py | build/deps.stamp
	@mkdir -p $(dir $@)
	$(PYTHON) -m duiker.offset build/xschem/duiker_postamp.spice spice > $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff typ crossings

# the project's test command
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlist deps
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# the two nominal bursts at typical, with the sent and received segments
TYP_OUT := build/signoff/typ
typ: netlist deps
	@mkdir -p build/signoff
	signoff sim signoff/duiker.toml burst --corner tt --samples 0 --out $(TYP_OUT) \
	  --at iavg=45e-6,65e-6 --at rate=2e9 --at tlate=0 | grep -v '^row '
	@for log in $(TYP_OUT)/spec/burst/*/post.log; do \
	  echo "== $$(basename $$(dirname $$log))"; grep -E '^(sent|received) ' $$log; done

# each block's shortest bench and the burst at the crossings of the ranges, outside CI
CROSSING_BENCHES := bias preamp postamp servo loops wake decision driver injector standby levels noise burst
crossings: netlist deps
	@mkdir -p build/crossings
	@missed=""; for bench in $(CROSSING_BENCHES); do \
	  echo "== crossings: $$bench"; \
	  signoff sim crossings/duiker_crossings.toml $$bench --samples 0 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || missed="$$missed $$bench"; \
	  grep -v '^row ' build/crossings/$$bench.log || true; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: rows missed or runs failed in:$$missed"; exit 1; fi
