# ----------------------------------------------------------------------------
# Makefile   Netlists, main job, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CORES    := core_11 core_22 core_45 core_90 core_180
CORNERS  := tt ss_cold ss_hot ff_cold
BLOCKS   := bits $(filter-out switches_11,$(CORES:core_%=switches_%))
BLOCKS5  := bits switches_11
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CORES:%=build/xschem/%.spice)
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/core_*.tcl))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON   ?= python3

export PDK := ihp-sg13g2

.PHONY: all setup netlists layout model sparams blocks compression crossings corners-record cascade spiral-tolerance spiral-view \
        drift sweep yield \
        cards plots touchstone check test signoff clean

all: netlists layout model

# ============================================================================
# Set-up
# ============================================================================

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(HOME)/.xschem

# ============================================================================
# Netlists from the xschem leaf cells
# ============================================================================

netlists: $(NETLISTS)

# Parallel xschem runs lose netlists unless undo is kept in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ============================================================================
# Drawn cores from their Magic scripts
# ============================================================================

layout: $(LAYOUTS)

# Magic runs in an empty folder, because it would read a .mag left from an
# earlier run in place of a generated subcell and write that back empty
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl) layout/rhigh_layers.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds \
	    || { tail -20 build/layout/$*/magic.log; echo "Magic wrote no GDS for $*"; exit 1; }
	$(PYTHON) layout/rhigh_layers.py build/layout/$*/$*.gds $@

# ============================================================================
# Verilog-A model, compiled by OpenVAF
# ============================================================================

OSDI := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Switch cards and drawn wiring of each corner, from the model bench
cards: netlists layout model
	@for corner in $(CORNERS); do \
	    signoff sim signoff/badsel.toml model --corner $$corner --out build/model/run.$$corner \
	        > build/model/run.$$corner.log 2>&1 || { cat build/model/run.$$corner.log; exit 1; }; \
	    cp build/model/run.$$corner/spec/model/$$corner/model.lib build/model/$$corner.lib; \
	    grep "^model $$corner: " build/model/run.$$corner.log; \
	done

# ============================================================================
# Main job: S-parameters of the 16 states at tt
# ============================================================================

sparams: netlists layout
	signoff sim signoff/badsel.toml sparams --corner tt
	@cat build/signoff/badsel.sim.sparams/spec/sparams/tt/post.log

# ============================================================================
# Block benches: switch figures and bits alone, every corner
# ============================================================================

# No row reads these figures, so signoff run skips them. They feed the
# error budget, and the model bench measures the same switches itself.
blocks: netlists layout
	@mkdir -p build/blocks
	@for run in $(BLOCKS:%=badsel:%) $(BLOCKS5:%=badsel5:%); do for corner in $(CORNERS); do \
	    config=$${run%%:*}; bench=$${run#*:}; \
	    log=build/blocks/$$config.$$bench.$$corner.log; \
	    signoff sim signoff/$$config.toml $$bench --corner $$corner > $$log 2>&1 \
	        || { cat $$log; exit 1; }; \
	    grep -q "^$$bench $$corner: [a-z0-9_]*=" $$log \
	        || { cat $$log; echo "$$bench $$corner printed no figure"; exit 1; }; \
	    head -1 $$log | cut -c1-160; \
	done; done

# ============================================================================
# Compression of every state at tt, recorded once
# ============================================================================

# The linearity bench keeps the state that this record shows to be worst.
# Each state runs four decks at once, so two states at a time fill 8 cores.
CODES := $(shell seq -s, 0 15)

compression: netlists layout
	@rm -rf build/compression
	@echo "# Generated by make compression on $$(git describe --always --dirty)" \
	    > build/compression.head
	signoff sim signoff/badsel.toml linearity --corner tt --at code=$(CODES) -j 2 \
	    --out build/compression > build/compression.log
	@{ cat build/compression.head; \
	   echo "# signoff sim signoff/badsel.toml linearity --corner tt --at code=$(CODES)"; \
	   grep "^linearity tt code=" build/compression.log; } > design/compression_tt.txt
	@test $$(grep -c "input_p1db_dbm=" design/compression_tt.txt) -eq 16 \
	    || { cat build/compression.log; echo "compression: not every state gave a figure"; exit 1; }
	@cat design/compression_tt.txt

# ============================================================================
# Recorded bench runs: shortest benches at the crossings, compression and
# settling at the four sign-off corners
# ============================================================================

# $(call bench_record,NAME,CONFIG,BENCHES,CORNERS) runs each bench at each
# corner into build/NAME and writes design/NAME.txt
define bench_record
	@rm -rf build/$(1); mkdir -p build/$(1)
	@{ echo "# Generated by make $@ on $$(git describe --always --dirty)"; \
	   for bench in $(3); do for corner in $(4); do \
	       echo "# signoff sim $(2) $$bench --corner $$corner"; \
	       signoff sim $(2) $$bench --corner $$corner \
	           --out build/$(1)/$$bench.$$corner > build/$(1)/$$bench.$$corner.log 2>&1 \
	           || { cat build/$(1)/$$bench.$$corner.log >&2; exit 1; }; \
	       grep "^$$bench $$corner[ :]" build/$(1)/$$bench.$$corner.log \
	           || { echo "$$bench $$corner printed no figure" >&2; exit 1; }; \
	   done; done; } > build/$(1).txt
	@mv build/$(1).txt design/$(1).txt
	@cat design/$(1).txt
endef

CROSSINGS := ff_hot_low ss_cold_passive_bcs ff_passive_wcs

crossings: netlists layout
	$(call bench_record,crossings,design/crossings.toml,bits sparams switching,$(CROSSINGS))

corners-record: netlists layout
	$(call bench_record,corners,signoff/badsel.toml,linearity switching,$(CORNERS))

# The 180-degree bit as two whole 90-degree sections, against the product
cascade: netlists layout
	$(call bench_record,cascade,design/cascade.toml,bits sparams noise mismatch idle,$(CORNERS))

# ============================================================================
# Temperature drift of the states at tt and 1.20 V, recorded once
# ============================================================================

DRIFT         := design/drift.toml
DRIFT_CORNERS := tt_cold,tt,tt_hot

# One run a corner, three at once
drift: netlists layout
	@rm -rf build/drift
	@echo "# Generated by make drift on $$(git describe --always --dirty)" > build/drift.head
	signoff sim $(DRIFT) sparams --corner $(DRIFT_CORNERS) -j 3 --out build/drift \
	    > build/drift.log 2>&1 || { cat build/drift.log; exit 1; }
	@{ cat build/drift.head; \
	   echo "# signoff sim $(DRIFT) sparams --corner $(DRIFT_CORNERS) -j 3"; \
	   for corner in $$(echo $(DRIFT_CORNERS) | tr , ' '); do \
	       grep "^sparams $$corner: " build/drift.log \
	           || { echo "sparams $$corner printed no figure" >&2; exit 1; }; \
	   done; \
	   echo "# $(PYTHON) -m badsel.drift build/drift $(DRIFT_CORNERS)"; \
	   $(PYTHON) -m badsel.drift build/drift $(DRIFT_CORNERS) || exit 1; \
	 } > build/drift.txt
	@mv build/drift.txt design/drift.txt
	@cat design/drift.txt

# ============================================================================
# End capacitance and inductance range of each spiral, recorded once
# ============================================================================

# Base runs of a spiral record in build/FOLDER/base, then its script:
# $(1) folder, $(2) runs as bench.corner, $(3) script and record name
define spiral_record
	@rm -rf build/$(1); mkdir -p build/$(1)/base
	@for run in $(2); do \
	    bench=$${run%.*}; corner=$${run#*.}; \
	    signoff sim signoff/badsel.toml $$bench --corner $$corner \
	        --out build/$(1)/base/$$corner/badsel.sim.$$bench \
	        > build/$(1)/base/$$run.log 2>&1 || { cat build/$(1)/base/$$run.log; exit 1; }; \
	done
	$(PYTHON) design/$(3).py > build/$(3).txt
	@mv build/$(3).txt design/$(3).txt
	@cat design/$(3).txt
endef

# design/spiral_tolerance.py reruns copies of these runs, four at a time
SPIRAL_RUNS := $(CORNERS:%=sparams.%) noise.ss_hot

spiral-tolerance: netlists layout model
	$(call spiral_record,spiral,$(SPIRAL_RUNS),spiral_tolerance)

# ============================================================================
# Rows with the drawn view of every spiral, recorded once
# ============================================================================

# design/spiral_view.py reruns copies of these runs at each scale k
VIEW_RUNS := $(foreach corner,$(CORNERS),sparams.$(corner) noise.$(corner))

spiral-view: netlists layout model
	$(call spiral_record,spiralview,$(VIEW_RUNS),spiral_view)

# ============================================================================
# Model records: wide sweep and Monte Carlo yield, recorded once
# ============================================================================

RECORDS := design/records.toml

# One sweep bench a top: sweep for badsel, sweep5 for badsel5
SWEEPS := sweep sweep5

sweep: netlists layout model
	@rm -rf build/sweep; mkdir -p build/sweep
	@for bench in $(SWEEPS); do for corner in $(CORNERS); do \
	    run=build/sweep/$$bench.$$corner; \
	    signoff sim $(RECORDS) $$bench --corner $$corner --out $$run > $$run.log 2>&1 \
	        || { cat $$run.log; exit 1; }; \
	    test -s $$run/spec/$$bench/$$corner/sweep.csv \
	        || { cat $$run.log; echo "$$bench $$corner wrote no CSV"; exit 1; }; \
	done; done
	@for bench in $(SWEEPS); do \
	    { echo "# Generated by make sweep on $$(git describe --always --dirty)"; \
	      echo "# signoff sim $(RECORDS) $$bench --corner CORNER, for $(CORNERS)"; \
	      head -1 build/sweep/$$bench.tt/spec/$$bench/tt/sweep.csv; \
	      for corner in $(CORNERS); do tail -n +2 build/sweep/$$bench.$$corner/spec/$$bench/$$corner/sweep.csv; done; \
	    } > design/$$bench.csv; \
	done
	@{ echo "# Generated by make sweep on $$(git describe --always --dirty)"; \
	   echo "# Model against transistors at 9.6, 13.6 and 17.6 GHz, every corner, both tops"; \
	   for bench in $(SWEEPS); do for corner in $(CORNERS); do \
	       grep "^$$bench $$corner: " build/sweep/$$bench.$$corner.log \
	           || { echo "$$bench $$corner printed no figure" >&2; exit 1; }; \
	   done; done; \
	   for bench in $(SWEEPS); do \
	       echo "# Relative phase of the model minus that of the transistors, $$bench at tt"; \
	       awk '/^state  difference/ { on = 1; print; next } on && /^ *[0-9]+ / { print; next } { on = 0 }' \
	           build/sweep/$$bench.tt/spec/$$bench/tt/command.log; \
	   done; \
	 } > design/sweep_check.txt
	@cat design/sweep_check.txt
	$(PYTHON) design/plots.py sweep

MISMATCH_SAMPLES := 30
PROCESS_DRAWS    := 100
YIELD_JOBS       := 3

# Every draw is one parameters or process bench of the four cores at tt,
# about 9 s on one core (8786925), so the runs stay within 10 minutes on
# three cores
yield: netlists layout model
	@rm -rf build/yield; mkdir -p build/yield
	signoff sim $(RECORDS) parameters --corner tt --out build/yield/nominal \
	    > build/yield/nominal.log 2>&1 || { cat build/yield/nominal.log; exit 1; }
	signoff sim $(RECORDS) parameters --corner tt --samples $(MISMATCH_SAMPLES) -j $(YIELD_JOBS) \
	    --out build/yield/mismatch > build/yield/mismatch.log 2>&1 \
	    || { cat build/yield/mismatch.log; exit 1; }
	signoff sim $(RECORDS) process --corner tt --samples $(PROCESS_DRAWS) -j $(YIELD_JOBS) \
	    --out build/yield/process > build/yield/process.log 2>&1 \
	    || { cat build/yield/process.log; exit 1; }
	@{ echo "# Generated by make yield on $$(git describe --always --dirty)"; \
	   echo "# signoff sim $(RECORDS) parameters --corner tt"; \
	   echo "# signoff sim $(RECORDS) parameters --corner tt --samples $(MISMATCH_SAMPLES)"; \
	   echo "# signoff sim $(RECORDS) process --corner tt --samples $(PROCESS_DRAWS)"; \
	   echo "# $(PYTHON) design/yield.py build/yield"; \
	   $(PYTHON) design/yield.py build/yield; \
	 } > build/yield.txt
	@mv build/yield.txt design/yield.txt
	@cat design/yield.txt

# ============================================================================
# Datasheet plots and Touchstone files, outside CI
# ============================================================================

# design/plots.py reads each run from build/plots/BENCH.CORNER. PLOTS can
# name a few of the plots (make plots PLOTS="phase loss"), empty means all.
PLOT_RUNS := sparams.tt noise.ss_hot noise.tt switching.tt linearity.tt
PLOTS     ?=

plots: netlists layout
	@mkdir -p build/plots
	@for run in $(PLOT_RUNS); do \
	    bench=$${run%.*}; corner=$${run#*.}; \
	    echo "signoff sim signoff/badsel.toml $$bench --corner $$corner"; \
	    signoff sim signoff/badsel.toml $$bench --corner $$corner \
	        --out build/plots/$$run > build/plots/$$run.log 2>&1 \
	        || { cat build/plots/$$run.log; exit 1; }; \
	done
	$(PYTHON) design/plots.py $(PLOTS)

# The 16 states at tt go to build/touchstone/state00.s2p to state15.s2p
touchstone: netlists layout
	@rm -rf build/touchstone && mkdir -p build/touchstone
	signoff sim signoff/badsel.toml sparams --corner tt --out build/touchstone.run \
	    > build/touchstone.log 2>&1 || { cat build/touchstone.log; exit 1; }
	@for state in $$(seq -w 0 15); do \
	    test -s build/touchstone.run/spec/sparams/tt/state$$state.s2p \
	        || { echo "touchstone: the sparams run wrote no state$$state.s2p"; exit 1; }; \
	    cp build/touchstone.run/spec/sparams/tt/state$$state.s2p build/touchstone/; \
	done
	@ls build/touchstone

# ============================================================================
# Tests and sign-off
# ============================================================================

test: model layout
	$(PYTHON) -m pytest -q

signoff: netlists layout model
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
