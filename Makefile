# duiker-link build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff typ

# the project's test command
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# one burst at typical for each average photocurrent
typ: netlist
	signoff sim signoff/duiker.toml burst --corner tt --at iavg=45e-6,65e-6
	@for log in build/signoff/duiker.sim.burst/spec/burst/*/post.log; do echo "== $$log"; cat $$log; done
