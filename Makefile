# ----------------------------------------------------------------------------
# Makefile   Netlists, main job, tests and sign-off
# ----------------------------------------------------------------------------

CORES    := core_22 core_45 core_90 core_180
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CORES:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON   ?= python3

.PHONY: all setup netlists sparams check test signoff clean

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
