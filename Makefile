# ----------------------------------------------------------------------------
# Makefile
# Netlists, testbenches and sign-off of Koulane
# ----------------------------------------------------------------------------

PYTHON_SYSTEM ?= python3
VENV          := build/venv
PYTHON        := $(VENV)/bin/python
XSCHEMRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := rfba_cell ce_stage bias_gen decap match_in match_12 match_23 match_3o match_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv netlists amplifier test check clean

# ----------------------------------------------------------------------------
# Whole amplifier at typical
# ----------------------------------------------------------------------------

all: amplifier

amplifier: venv netlists
	signoff sim signoff/koulane.toml sparam --corner tt --samples 0
	$(PYTHON) -m koulane.sparam build/signoff/koulane.sim.sparam/spec/sparam/tt/koulane.s2p --plot build/koulane_sparam_tt.png

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs its user folder even with an empty HOME, and undo kept in
# memory, or runs started together can exit without a netlist.
build/xschem/%.spice: xschem/%.sch xschem/ind_q15.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	    -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

check: venv netlists test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
