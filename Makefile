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

.PHONY: all venv netlists layout layout-picture amplifier test check clean \
        records record-inductor-q record-process record-crossed record-budget record-networks \
        record-s21-band record-trim datasheet-plots touchstone release

# ----------------------------------------------------------------------------
# Whole amplifier at typical
# ----------------------------------------------------------------------------

all: amplifier

# doc/sparam_tt.png is committed and made here.
amplifier: venv netlists layout
	signoff sim signoff/koulane.toml sparam --corner tt --samples 0
	$(PYTHON) -m koulane.sparam build/signoff/koulane.sim.sparam/spec/sparam/tt/koulane.s2p --plot doc/sparam_tt.png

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
# Drawn core
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
HBT_NX     := $(shell awk '$$2 == "npn13G2" {print $$5}' layout/core.tcl | sort -u)
HBT_GDS    := $(HBT_NX:%=build/layout/npn13G2_nx%.gds)

# The GDS for LVS and DRC, the core schematic that LVS compares with it, and
# the extracted netlist that the testbenches simulate
layout: build/layout/core.gds build/layout/core.spice build/layout/core_extracted.spice

build/layout/npn13G2_nx%.gds: layout/npn_cells.py
	@mkdir -p build/layout
	$(KLAYOUT) -rd nx=$* -rd output=$@ -r layout/npn_cells.py

# Magic leaves EXTBlock off its rppd cells, so extblock.py adds it.
build/layout/core.gds: layout/core.tcl layout/extblock.py $(HBT_GDS)
	@mkdir -p build/layout && rm -f build/layout/core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core_magic.log 2>&1 \
	    || { tail -20 build/layout/core_magic.log; exit 1; }
	@test -s build/layout/core_magic.gds || { tail -20 build/layout/core_magic.log; exit 1; }
	$(KLAYOUT) -rd source=build/layout/core_magic.gds -rd output=$@ -r layout/extblock.py

build/layout/core.spice: build/xschem/rfba_cell.spice build/xschem/ce_stage.spice spice/core.spice
	@mkdir -p build/layout
	cat $^ > $@

# Magic's flat extraction with each drawn HBT kept as one device, in place of
# the netlist that signoff would otherwise build with parallel HBTs merged
build/layout/core_extracted.spice: build/layout/core.gds spice/core.spice layout/extract.tcl \
        layout/hbt_sites.py layout/extracted.py
	rm -rf build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 \
	    || { tail -20 build/layout/extract.log; exit 1; }
	@test -s build/layout/extract/core_flat.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(KLAYOUT) -rd source=build/layout/core.gds -rd output=build/layout/hbt_sites.txt -r layout/hbt_sites.py
	$(PYTHON_SYSTEM) layout/extracted.py build/layout/extract/core_flat.ext \
	    build/layout/extract/core_flat.spice build/layout/hbt_sites.txt spice/core.spice $@

# Picture of the core for the README, drawn by layout/picture.py
layout-picture: build/layout/core.gds
	$(KLAYOUT) -rd source=$< -rd output=doc/core_layout.png -r layout/picture.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# The PNG files under doc/datasheet are committed and made here. signoff sim
# exits non-zero while a row is missed (s21_band at slow_hot), so its status
# is not used, and the plot script fails on any run output that is missing.
datasheet-plots: venv netlists layout
	-signoff sim signoff/koulane.toml sparam kick noise model --samples 0 --out build/datasheet
	$(PYTHON) -m koulane.plots build/datasheet doc/datasheet

# ----------------------------------------------------------------------------
# Touchstone files
# ----------------------------------------------------------------------------

# build/touchstone/koulane_CORNER.s2p at every sign-off and crossed corner and
# their table in build/touchstone/summary.md. Fails on any missing file.
touchstone: venv netlists layout
	$(PYTHON) -m koulane.views touchstone

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------

# Each writes its table under doc/records, failed runs included, and exits
# non-zero after writing it when any run failed.
records: record-inductor-q record-process record-crossed record-budget record-networks \
         record-s21-band record-trim

record-inductor-q: venv netlists layout
	$(PYTHON) -m koulane.records inductor-q

record-process: venv netlists layout
	$(PYTHON) -m koulane.records process

record-crossed: venv netlists layout
	$(PYTHON) -m koulane.records crossed

record-budget: venv netlists layout
	$(PYTHON) -m koulane.records budget

# Each trim code at every sign-off corner, set through the testbed's
# trim_code parameter, so the default runs stay as they are.
record-trim: venv netlists layout
	$(PYTHON) -m koulane.views trim

# The model's block runs at every corner, then the network search's attempts.
# signoff sim exits non-zero while a row is missed, so its status is not used.
record-networks: venv netlists layout
	rm -rf build/records/networks
	-signoff sim benches/crossed.toml model --samples 0 --out build/records/networks
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m koulane.networks build/records/networks/spec/model \
	    --record doc/records/networks.md
	$(MAKE) record-s21-band

# The out-of-reach records of s21_band, one for each of the search's first
# three attempts, split from the network search record
record-s21-band: venv
	$(PYTHON) -m koulane.attempts doc/records/networks.md doc/records/s21_band

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

check: venv netlists layout test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# The release bars on every configuration, outside CI. Each configuration is
# run even when one before it fails, and the target fails if any did.
release: venv netlists layout
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run --release $$config"; \
	    signoff run $$config --release || status=1; \
	done; exit $$status

clean:
	rm -rf build
