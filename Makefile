# ----------------------------------------------------------------------------
# Makefile   Netlists, main job, tests and sign-off
# ----------------------------------------------------------------------------

CORES    := core_22 core_45 core_90 core_180
CORNERS  := tt ss_cold ss_hot ff_cold
BLOCKS   := bits $(CORES:core_%=switches_%)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CORES:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON   ?= python3

export PDK := ihp-sg13g2

.PHONY: all setup netlists sparams blocks check test signoff clean

all: netlists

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
# Main job: S-parameters of the 16 states at tt
# ============================================================================

sparams: netlists
	signoff sim signoff/badsel.toml sparams --corner tt
	@cat build/signoff/badsel.sim.sparams/spec/sparams/tt/post.log

# ============================================================================
# Block benches: switch figures and bits alone, every corner
# ============================================================================

# No row reads these figures, so signoff run skips them; they feed the
# error budget and, later, the model
blocks: netlists
	@mkdir -p build/blocks
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	    log=build/blocks/$$bench.$$corner.log; \
	    signoff sim signoff/badsel.toml $$bench --corner $$corner > $$log 2>&1 \
	        || { cat $$log; exit 1; }; \
	    grep -q "^$$bench $$corner: [a-z0-9_]*=" $$log \
	        || { cat $$log; echo "$$bench $$corner printed no figure"; exit 1; }; \
	    head -1 $$log | cut -c1-160; \
	done; done

# ============================================================================
# Tests and sign-off
# ============================================================================

test:
	$(PYTHON) -m pytest -q

signoff: netlists
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
