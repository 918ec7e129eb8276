# the eight blocks; every other schematic in cells/ is a symbol netlisted inside the blocks that use it
CELLS := pll_pfd pll_cp pll_lf pll_vco pll_div pll_bias pll_outbuf pll_postdiv
SYMBOLS := $(wildcard cells/*.sym) $(filter-out $(CELLS:%=cells/%.sch),$(wildcard cells/*.sch))
PYTHON ?= python3
# cells whose wire and route loads scale with wire_div; the netlister scales their children too
WIRE_SCALED_pll_div := pll_div
RUNS := build/signoff/lomswallowpll.sim
CORNER ?= tt
WIRE_DIV ?= 1
# N of the loop runs; CI runs 24
DIVISOR ?= 24

.PHONY: all cells test loop loop-whole tuning phase-noise spur relock divider-sweep powerdown-crossing postdiv-sweep hold-run flow clean
.SECONDARY:

all: cells

cells: $(CELLS:%=build/cells/%.sp)

# xschem exits 0 without a netlist when it can't start, so each netlist is checked for its subcircuit
build/xschem/%.spice: cells/%.sch $(SYMBOLS) xschem/xschemrc xschem/nfet.sym xschem/pfet.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*" >&2; rm -f $@; exit 1; }

build/cells/%.sp: build/xschem/%.spice lomswallowpll/netlist.py
	@mkdir -p build/cells
	$(PYTHON) -m lomswallowpll.netlist $< $@ $(foreach cell,$(WIRE_SCALED_$*),--wire-scaled $(cell))

clean:
	rm -rf build

test: cells
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lomswallowpll.toml

# signoff also runs the doubled-wire variant of the loop beside the typical one. The plot and the
# rows are printed whatever the run read, so a row that fails still shows; the exit status is the
# simulation's, or the plot's when the simulation passed. One folder a corner and N; the plot of
# tt at N = 24 is the one in doc/
LOOP_RUNS = build/signoff/lomswallowpll.loop.$(CORNER).divisor_$(DIVISOR)
LOOP_PLOT = $(if $(filter tt-24,$(CORNER)-$(DIVISOR)),doc/lock_transient.png,build/lock_$(CORNER)_divisor_$(DIVISOR).png)
loop: cells
	@status=0; signoff sim signoff/lomswallowpll.toml loop --corner $(CORNER) -D divisor=$(DIVISOR) \
		--out $(LOOP_RUNS) || status=$$?; \
	$(PYTHON) -m lomswallowpll.figures lock $(LOOP_RUNS)/spec/loop/$(CORNER) $(LOOP_PLOT) \
		--title "Lock at $(CORNER), N = $(DIVISOR): settling run (ring and divider fitted) and ten-cycle transistor run" \
		|| { [ $$status -ne 0 ] || status=1; }; \
	cat $(LOOP_RUNS)/spec/table.md 2>/dev/null || echo "no table of rows from the run"; \
	exit $$status

# the whole transistor loop, long enough to settle, at one corner, wire load and N: about 50 CPU
# minutes a run, so it stays out of CI, in a folder of its own, so that runs can go side by side
WHOLE_RUNS = build/signoff/lomswallowpll.whole.$(CORNER).wire_div_$(WIRE_DIV).divisor_$(DIVISOR)
loop-whole: cells
	@status=0; signoff sim signoff/lomswallowpll.toml loop_whole --corner $(CORNER) -D divisor=$(DIVISOR) \
		--at wire_div=$(WIRE_DIV) --out $(WHOLE_RUNS) || status=$$?; \
	folder=$$(ls -d $(WHOLE_RUNS)/spec/loop_whole/$(CORNER)* | head -1); \
	$(PYTHON) -m lomswallowpll.figures lock $$folder build/lock_whole_$(CORNER)_wire_div_$(WIRE_DIV)_divisor_$(DIVISOR).png \
		--title "Lock at $(CORNER), N = $(DIVISOR), wire_div $(WIRE_DIV): whole transistor run" \
		|| { [ $$status -ne 0 ] || status=1; }; \
	cat $(WHOLE_RUNS)/spec/table.md 2>/dev/null || echo "no table of rows from the run"; \
	exit $$status

# one corner a run, each in its own folder, since a run empties its folder first; the plot is
# drawn whatever the rows read, and any failure exits 1
tuning: cells
	@status=0; for corner in tt ss ff; do \
		signoff sim signoff/lomswallowpll.toml ring --corner $$corner --out $(RUNS).ring.$$corner \
			|| { [ $$status -ne 0 ] || status=1; }; \
	done; \
	$(PYTHON) -m lomswallowpll.figures tuning '$(RUNS).ring.{corner}/spec/ring/{corner}/bands.csv' doc/tuning.png \
		--title "Ring tuning curves at tt, ss and ff (ring bench, schematic)" \
		|| { [ $$status -ne 0 ] || status=1; }; \
	exit $$status

# phase noise by source at ss, the worst corner, from the model bench's jitter estimate
phase-noise: cells
	signoff sim signoff/lomswallowpll.toml model --corner ss
	$(PYTHON) -m lomswallowpll.jitter plot $(RUNS).model/spec/model/ss/phase_noise.csv doc/phase_noise.png \
		--title "Phase noise by source, 6 GHz, ss (schematic, model bench; estimate)"

# the reference spur at tt, worst of N and mismatch seeds, from the pump bench's kept lock run
spur: cells
	signoff sim signoff/lomswallowpll.toml pump --corner tt
	$(PYTHON) -m lomswallowpll.figures spur $(RUNS).pump/spec/pump/tt doc/spur.png \
		--title "Reference spur at tt, worst of N and seeds (pump bench, schematic)"

# the model's worst relock after an N change at tt, from the model bench's relock trace
relock: cells
	signoff sim signoff/lomswallowpll.toml model --corner tt
	$(PYTHON) -m lomswallowpll.figures relock $(RUNS).model/spec/model/tt/relock.csv doc/relock_transient.png \
		--title "Worst relock after an N change, tt (model bench, phase-domain model)"

# the divider bench with every N at every input from 1.0 to 7.2 GHz, outside CI
JOBS ?= 8
divider-sweep: cells
	$(PYTHON) -m lomswallowpll.sweep $(CORNER) --wire-div $(WIRE_DIV) --jobs $(JOBS)

# power-down at the ff, 125 C, 0.665 V crossing, the other hot case beside the rows' ss; outside CI.
# The figures are printed whatever the run read, and the exit status is the run's
POWERDOWN_RUNS = $(RUNS).powerdown.ff_125_0665
powerdown-crossing: cells
	@status=0; signoff sim signoff/lomswallowpll.toml powerdown --corner ff --at temp=125 --at vdd=0.665 \
		--out $(POWERDOWN_RUNS) || status=$$?; \
	cat $(POWERDOWN_RUNS)/spec/powerdown/*/command.log 2>/dev/null || echo "no log from the run"; \
	exit $$status

# the post-divider's changes swept over phases of both clocks at 4.0 GHz and the ring's fastest
# frequency, outside CI, in a folder a corner; SWEEP_FREQUENCIES=low or high runs one of the two
SWEEP_FREQUENCIES ?= both
postdiv-sweep: cells
	signoff sim signoff/lomswallowpll.toml postdiv_sweep --corner $(CORNER) -D sweep_frequencies=$(SWEEP_FREQUENCIES) \
		-j 1 --out $(RUNS).postdiv_sweep.$(CORNER).$(SWEEP_FREQUENCIES)

# the held output on transistors (ring, bias, post-divider and buffer) through a band step and a
# search's trial bands, unheld and held; tt's bands
hold-run: cells
	signoff sim signoff/lomswallowpll.toml hold_run --corner tt -j 1 --out $(RUNS).hold_run

# the controller through ORFS on ASAP7 and its slow and fast timing, in the bench's own folder
flow:
	signoff sim signoff/lomswallowpll.toml flow
