# tether-clock
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/tether.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCK_BENCHES := ring detector divider helper bias filter standby
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory; set lvs_netlist 1'

.PHONY: all netlists loop benches model budget wireload datasheet test signoff clean
all: netlists

netlists: $(NETLISTS)

# Python packages the benches and tests import
build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest
	@touch $@

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch $(wildcard cells/sym/*.sym) xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

loop: netlists build/.deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

benches: netlists build/.deps
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; signoff sim $(CONFIG) $$bench --corner $(CORNER); done
	@echo "not built yet: the buffer bench"; exit 1

model:
	@echo "make model: not built yet (the behavioural loop, its fit to the benches and its runs)"; exit 1

budget:
	@echo "make budget: not built yet (the jitter estimate from the ring's ISF and device noise)"; exit 1

wireload:
	@echo "make wireload: not built yet (the benches with every wire load doubled)"; exit 1

datasheet:
	@echo "make datasheet: not built yet (the datasheet generator)"; exit 1

test: build/.deps
	$(PYTHON) -m pytest -q tests

signoff: netlists build/.deps
	signoff run $(CONFIG)

clean:
	rm -rf build
