# tether-clock
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/tether.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCK_BENCHES := ring detector divider helper bias filter standby buffer slipmargin
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory; set lvs_netlist 1'

.PHONY: all netlists flow-build flow-from-cts flow loop loop-runs benches spur model loopgain model-case quad quad-device budget wireload datasheet test signoff clean cosim logic reset
all: netlists flow-build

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

# the ring's, the clock buffer's and the pulser's netlists carry their child subcircuits
build/netlist/ring.spice: cells/ring_stage.sch cells/ring_stage.sym cells/ring_bank.sch cells/ring_bank.sym \
  cells/bank_level.sch cells/bank_level.sym
build/netlist/clkbuf.spice: cells/clkbuf_chain.sch cells/clkbuf_chain.sym
build/netlist/pulser.spice: cells/pulser_stage.sch cells/pulser_stage.sym

# The control logic through the stock OpenROAD flow into build/flow, which the flow and standby
# benches read; a rerun starts from an empty folder because the flow's own make can't see a
# changed configuration.
FLOW_INPUTS := rtl/tether_ctrl.sv flow/config.mk flow/tether_ctrl.sdc flow/post_cts.tcl flow/run.sh
build/flow/inputs.sha256: $(FLOW_INPUTS)
	@rm -rf build/flow && mkdir -p build
	timeout 60m flow/run.sh build/flow > build/flow.log 2>&1 || \
	  { tail -n 20 build/flow.log; echo "make flow-build: the flow failed (build/flow.log)"; exit 1; }

flow-build: build/flow/inputs.sha256

# the routed logic again from the clock tree on, over a placed build/flow, for a change that
# first acts in the timing repair after the tree
flow-from-cts:
	timeout 60m flow/run.sh build/flow --from-cts > build/flow.log 2>&1 || \
	  { tail -n 20 build/flow.log; echo "make flow-from-cts: the flow failed (build/flow.log)"; exit 1; }

# timing, route violations and constraints of the routed logic
flow: flow-build
	signoff sim $(CONFIG) flow --corner tt

# the direct settling run on transistors, kept out of CI for its run time
loop: netlists build/.deps
	signoff sim $(CONFIG) loop_direct --corner $(CORNER)

# the two runs that stand for it in CI: fitted settling run and ten cycles on transistors
loop-runs: netlists build/.deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

benches: netlists flow-build build/.deps
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; signoff sim $(CONFIG) $$bench --corner $(CORNER); done

# reference spur of the closed transistor loop at 4.0 GHz; its row is judged at ss
spur: netlists build/.deps
	signoff sim $(CONFIG) spur --corner $(CORNER)

model: netlists build/.deps
	signoff sim $(CONFIG) model --corner $(CORNER)

# bandwidth and peaking at every N, without the rest of the model bench
loopgain: netlists build/.deps
	signoff sim $(CONFIG) loopgain --corner $(CORNER)

# the behavioural model's runs on a stored fit, without the block benches
model-case: build/.deps
	$(PYTHON) model/behavioural.py tests/cases/fit_$(CORNER).json --folder build/model/$(CORNER)

# ring and clock buffer at 4.5 GHz over the mismatch draws, and the plot of their spread
quad: netlists build/.deps
	signoff sim $(CONFIG) quad --corner $(CORNER) --out build/signoff/quad-$(CORNER)
	$(PYTHON) doc/plots/plot_quadrature.py build/signoff/quad-$(CORNER)/spec/quad/$(CORNER)/quad_draws.csv \
	  build/quadrature_$(CORNER).png

# the quad bench with one threshold offset for each drawn device, its split instances sharing
# it; outside CI. The quadrature rows find no figure of this mode, so signoff's exit status is
# printed, not obeyed, and the bench's own summary file decides.
QUAD_DEVICE_OUT := build/signoff/quad-device-$(CORNER)
quad-device: netlists build/.deps
	QUAD_MISMATCH=device signoff sim $(CONFIG) quad --corner $(CORNER) --out $(QUAD_DEVICE_OUT) || \
	  echo "signoff sim exited $$? (the quadrature rows read no figure of this mode, or an error above)"
	@test -s $(QUAD_DEVICE_OUT)/spec/quad/$(CORNER)/quad_device.txt || \
	  { echo "make quad-device: the bench wrote no figures (see $(QUAD_DEVICE_OUT))"; exit 1; }
	@cat $(QUAD_DEVICE_OUT)/spec/quad/$(CORNER)/quad_device.txt

# the jitter estimate on the model bench's stored fit in tests/cases/budget_$(CORNER).json
budget: netlists build/.deps
	signoff sim $(CONFIG) budget --corner $(CORNER)

# every bench that a row names and a wire load can reach, at wscale 1 and 2, at each row's own
# corners unless CORNERS names some. A row outside its limit at wscale 2 must still reach the
# table, so signoff's exit status is printed, not obeyed.
WIRELOAD_BENCHES = $(shell $(PYTHON) benches/wireload.py benches)
BENCHES ?= $(WIRELOAD_BENCHES)
CORNERS ?=
JOBS ?= $(shell nproc)
wireload: netlists build/.deps
	@test -n "$(strip $(BENCHES))" || { echo "make wireload: no bench to run"; exit 1; }
	signoff sim $(CONFIG) $(BENCHES) $(if $(CORNERS),--corner $(CORNERS)) --at wscale=1,2 \
	  --out build/wireload -j $(JOBS) || echo "signoff sim exited $$? (a failed run, a row outside its limit, or an error above)"
	$(PYTHON) benches/wireload.py table build/wireload/spec/values.csv --benches "$(BENCHES)" \
	  --corners "$(CORNERS)" --out build/wireload/table.md

datasheet:
	@echo "make datasheet: not built yet (the datasheet generator)"; exit 1

# d_cosim library of the logic; vlnggen names it after the first argument ending in .v
build/cosim/tether_ctrl_cosim.so: model/tether_ctrl_cosim.sv rtl/tether_ctrl.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../model/tether_ctrl_cosim.sv build/cosim/tether_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen tether_ctrl_cosim.v ../../rtl/tether_ctrl.sv > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no $@ (see build/cosim/vlnggen.log)"; exit 1; }

# the library loads and leaves reset into band search
COSIM_EXPECT := en_in_reset=0 run_in_bias_wait=0 en_in_search=1 run_in_search=1 rstb_in_search=1 \
  cp_en_in_search=0 preset_in_search=1 band4_in_search=1 band0_in_search=0 gm2_in_search=1 \
  gm0_in_search=0 n4_in_search=1 n0_in_search=0
cosim: build/cosim/tether_ctrl_cosim.so
	cp model/tether_ctrl_cosim.sp build/cosim/
	cd build/cosim && ngspice -b tether_ctrl_cosim.sp > cosim.log 2>&1
	@! grep -i "d_cosim failed\|error" build/cosim/cosim.log
	@awk -v expect="$(COSIM_EXPECT)" 'BEGIN { n = split(expect, pair, " "); \
	  for (i = 1; i <= n; i++) { split(pair[i], kv, "="); want[kv[1]] = kv[2] } } \
	  $$2 == "=" && ($$1 in want) { seen[$$1] = 1; bit = ($$3 > 0.35); \
	    if (bit != want[$$1]) { print "cosim: " $$1 " is " bit; bad = 1 } } \
	  END { for (k in want) if (!(k in seen)) { print "cosim: no " k; bad = 1 } \
	    if (bad) exit 1; print "cosim: tether_ctrl loads and starts band search" }' build/cosim/cosim.log

# logic bench in Verilator and reset test in Icarus; RTL simulations, so no corner
logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

test: build/.deps
	$(PYTHON) -m pytest -q tests

signoff: netlists flow-build build/.deps
	signoff run $(CONFIG)

clean:
	rm -rf build
