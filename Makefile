# Nbias build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := nbias_clkgen nbias_pump nbias_comparator nbias_divider nbias_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/nbias_sequencer.vvp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/nbias_*.tcl))
PYTHON ?= python3
VENV := build/venv

# Put the project's Python environment ahead of the system's
# signoff runs each bench's post command as python3 from PATH, and the system's has no scipy.
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists rtl layout test signoff check pending plots clean venv
all: netlists rtl layout

netlists: $(NETLISTS)

rtl: $(SEQUENCER)

layout: $(LAYOUTS)

# Draw one block in Magic
# Each script writes build/gds/CELL.gds itself and quits.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "error: magic wrote no layout for $*"; exit 1; }

# Netlist one leaf cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }
	@! grep -q -i 'error' $@ || { echo "error: xschem netlist of $* reports an error"; exit 1; }

# Compile the sequencer for d_cosim
$(SEQUENCER): rtl/nbias_sequencer.sv rtl/nbias_sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s nbias_sequencer_cosim $^

# Make the Python environment
venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Run the measurement tests
test: venv
	$(PYTHON) -m pytest -v tests

# Run every sign-off configuration
# A configuration that ends in SIGNOFF FAIL or ERROR stops the check after all have run.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build

# Run the generator at typical and plot it
# The PNG files doc/wakeup.png, doc/ripple.png and doc/timing.png are written by this target.
RUN := signoff sim signoff/nbias.toml
DEMO := build/signoff/nbias.sim.plots/spec
plots: all venv
	$(RUN) wakeup regulate release --corner tt --samples 0 --out build/signoff/nbias.sim.plots
	$(PYTHON) -m nbias.plot $(DEMO)/wakeup/tt/wakeup.raw $(DEMO)/regulate/tt/regulate.raw doc/wakeup.png doc/ripple.png
	$(PYTHON) -m nbias.plot timing $(DEMO)/wakeup/tt/wakeup.raw $(DEMO)/release/tt/release.raw doc/timing.png

# Draw each layout into doc/
# The PNG files doc/*_layout.png are written by this target.
LAYOUT_PLOTS := $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))
.PHONY: layout-plots
layout-plots: $(LAYOUT_PLOTS)

doc/%_layout.png: build/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# Run the longer checks outside CI
# Each log lands in build/runs; doc/design_notes.rst records the results, failures too.
LONGER := wakeup-slow wakeup-fast stress-slow stress-fast wakeup-fast-mismatch \
          release-reset wakeup-no-reference wakeup-during-release comparator-offset \
          comparator-first-offset poweron-fast-1ms stress-fast-cold crossings
.PHONY: longer $(LONGER)
longer: $(LONGER)

build/runs:
	@mkdir -p $@

wakeup-slow wakeup-fast: all | build/runs
	$(RUN) wakeup --corner $(@:wakeup-%=%) --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

stress-slow stress-fast: all | build/runs
	$(RUN) stress --corner $(@:stress-%=%) --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

wakeup-fast-mismatch: all | build/runs
	$(RUN) wakeup --corner fast --samples 10 --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

release-reset: all | build/runs
	$(RUN) release --corner tt --at enable_fall=1 --at reset_fall=9e-6 --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

wakeup-no-reference: all | build/runs
	$(RUN) wakeup --corner tt --at vref=0 --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

# Drop EN at 9 us and raise it again 0.5 us later, in the middle of the release
wakeup-during-release: all | build/runs
	$(RUN) wakeup --corner slow --at release_at=9e-6 --at rewake_at=9.5e-6 --at stop_time=20e-6 --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

# Ramp the supply over 1 ms at the fast corner
# The run needs about 40 minutes of one core, past the poweron bench's time-out of 20.
poweron-fast-1ms: all | build/runs
	$(RUN) poweron --corner fast --at supply_ramp=1m --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

# Bisect the extracted comparator's first-decision offsets
comparator-first-offset: all | build/runs
	for corner in tt slow fast; do \
	  signoff sim signoff/nbias_comparator.toml nbias_comparator_first_offset --corner $$corner \
	    --out build/signoff/$@-$$corner 2>&1 | tee build/runs/$@-$$corner.log; \
	done

comparator-offset: all | build/runs
	signoff sim benches/blocks/blocks.toml nbias_comparator_offset --corner tt --samples 10 --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

# Run the crossings of the supply, temperature and process ranges
# Give JOBS=N for the cores that the runs may take.
JOBS ?= 6
CROSSINGS := benches/crossings/crossings.toml
CROSSING_BENCHES := stress wakeup nbias_clkgen_timing nbias_pump_wake nbias_comparator_resolve \
                    comparator_divider nbias_divider_step nbias_clamp_release

stress-fast-cold: all | build/runs
	signoff sim $(CROSSINGS) stress --corner ff_passives_slow --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

crossings: all | build/runs
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(JOBS) --out build/signoff/$@ 2>&1 | tee build/runs/$@.log

# Run the block benches at one corner
# Give CORNER=slow or CORNER=fast for the others.
CORNER ?= tt
.PHONY: blocks
blocks: all | build/runs
	signoff sim benches/blocks/blocks.toml $(patsubst benches/blocks/%.sp,%,$(wildcard benches/blocks/*.sp)) --corner $(CORNER) --samples 0 2>&1 | tee build/runs/blocks-$(CORNER).log

# Add the model, the sequencer bench and the flow
-include model/model.mk tb/tb.mk flow/flow.mk
