# pll_prescaler is a child of pll_div and is netlisted inside it
CHILDREN := pll_prescaler
CELLS := $(filter-out $(CHILDREN),$(basename $(notdir $(wildcard cells/*.sch))))
PYTHON ?= python3
# cells whose wire and route loads scale with wire_div, with the children netlisted inside them
WIRE_SCALED_pll_div := pll_div pll_prescaler
RUNS := build/signoff/lomswallowpll.sim

.PHONY: all cells schematics test loop tuning phase-noise divider-sweep clean
.SECONDARY:

all: cells

cells: $(CELLS:%=build/cells/%.sp)

# xschem exits 0 without a netlist when it can't start, so each netlist is checked for its subcircuit
build/xschem/%.spice: cells/%.sch xschem/xschemrc xschem/nfet.sym xschem/pfet.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*" >&2; rm -f $@; exit 1; }

build/xschem/pll_div.spice: cells/pll_prescaler.sch cells/pll_prescaler.sym

build/cells/%.sp: build/xschem/%.spice lomswallowpll/netlist.py
	@mkdir -p build/cells
	$(PYTHON) -m lomswallowpll.netlist $< $@ $(foreach cell,$(WIRE_SCALED_$*),--wire-scaled $(cell))

# the leaf schematics are written from device lists by their scripts; make cells does not rerun them
schematics:
	for script in cells/*_schematic.py; do PYTHONPATH=. $(PYTHON) $$script || exit 1; done

clean:
	rm -rf build

test: cells
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lomswallowpll.toml

# signoff also runs the doubled-wire variant of the loop beside the typical one. The plot and the
# rows are printed whatever the run read, so a row that fails still shows; the exit status is the
# simulation's, or the plot's when the simulation passed
loop: cells
	@status=0; signoff sim signoff/lomswallowpll.toml loop --corner tt || status=$$?; \
	$(PYTHON) -m lomswallowpll.figures lock $(RUNS).loop/spec/loop/tt doc/lock_transient.png \
		--title "Lock at tt, N = 24: schematic and model (loop bench)" \
		|| { [ $$status -ne 0 ] || status=1; }; \
	cat $(RUNS).loop/spec/table.md 2>/dev/null || echo "no table of rows from the run"; \
	exit $$status

tuning: cells
	signoff sim signoff/lomswallowpll.toml ring --corner tt
	$(PYTHON) -m lomswallowpll.figures tuning $(RUNS).ring/spec/ring/tt/bands.csv doc/tuning_tt.png \
		--title "Ring tuning curves at tt (schematic, ring bench)"

# phase noise by source at ss, the worst corner, from the model bench's jitter estimate
phase-noise: cells
	signoff sim signoff/lomswallowpll.toml model --corner ss
	$(PYTHON) -m lomswallowpll.jitter plot $(RUNS).model/spec/model/ss/phase_noise.csv doc/phase_noise.png \
		--title "Phase noise by source, 6 GHz, ss (schematic, model bench; estimate)"

# the divider's whole sweep costs about 90 CPU minutes a corner setting, more than CI holds
CORNER ?= tt
WIRE_DIV ?= 1
divider-sweep: cells
	$(PYTHON) -m lomswallowpll.sweep $(CORNER) --wire-div $(WIRE_DIV) --jobs 8
