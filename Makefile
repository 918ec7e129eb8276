CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
PYTHON ?= python3
WIRE_SCALED := pll_div

.PHONY: all cells test loop clean
.SECONDARY:

all: cells

cells: $(CELLS:%=build/cells/%.sp)

# xschem exits 0 without a netlist when it can't start, so each netlist is checked for its subcircuit
build/xschem/%.spice: cells/%.sch xschem/xschemrc xschem/nfet.sym xschem/pfet.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*" >&2; rm -f $@; exit 1; }

build/cells/%.sp: build/xschem/%.spice lomswallowpll/netlist.py
	@mkdir -p build/cells
	$(PYTHON) -m lomswallowpll.netlist $< $@ $(if $(filter $*,$(WIRE_SCALED)),--wire-scaled $*)

clean:
	rm -rf build

test: cells
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lomswallowpll.toml

loop: cells
	signoff sim signoff/lomswallowpll.toml loop --corner tt
	$(PYTHON) -m lomswallowpll.plot lock build/signoff/lomswallowpll.sim.loop/spec/loop/tt/lock.csv doc/lock_transient.png
