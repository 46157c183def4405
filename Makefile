# ----------------------------------------------------------------------------
# Makefile : set-up, design runs and sign-off of the PALNA front end
# ----------------------------------------------------------------------------
PYTHON     ?= .venv/bin/python
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := rx tx stability frontend
TT_RUN     := build/signoff/palna.tt
CORES      := $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
DRAWN      := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup test unit signoff tt network rebuild stress crossings layout extract plots model model-band model-compression model-coil-q datasheet clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup unit extract signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# The pending list is printed first, so that the verdicts end the output.
# The front end's run fills every core on its own. The drawn blocks' runs,
# whose DRC takes one core each, then run side by side, and each log is
# printed whole once all have ended.
TOP_CONFIG    := signoff/palna.toml
BLOCK_CONFIGS := $(filter-out $(TOP_CONFIG),$(CONFIGS))
SIGNOFF_LOGS  := build/signoff/logs

signoff: setup rebuild
	@echo "== pending (signoff/pending)"; cat signoff/pending
	@mkdir -p $(SIGNOFF_LOGS)
	@status=0; \
	echo "== signoff run $(TOP_CONFIG)"; \
	signoff run $(TOP_CONFIG) || status=1; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f $(SIGNOFF_LOGS)/$$name.status; \
	    { signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status; } & \
	done; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout and extraction
# ----------------------------------------------------------------------------
# Each script draws its cell and its device cells into the current folder.
# Magic would load a device cell left by an earlier run, and exits 0 even
# when a script fails, so the old cells and GDS are removed first and the
# GDS must come back.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag build/layout/$*_*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "layout: $< wrote no GDS" >&2; exit 1; }

# Magic's flat extraction of every drawn block, from its own configuration,
# then the same netlist with parallel fingers merged, which sign-off and the
# optimiser both simulate.
extract: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds cells/%.spice palna/extraction.py | setup
	@mkdir -p build/extracted build/merged
	signoff extract signoff/$*.toml -D merged= --to build/extracted $*
	$(PYTHON) -m palna.extraction build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
# The README's main command builds the layout and its extraction first, as
# every bench simulates the drawn blocks. The four benches run in one call on
# the cores that this process may use, which taskset or a CI runner can
# limit.
tt: setup extract
	signoff sim signoff/palna.toml $(TT_BENCHES) --corner tt --samples 0 -j $(CORES) --out $(TT_RUN)
	@cat $(TT_RUN)/spec/table.md

network: setup extract
	$(PYTHON) -m palna.optimiser --run build/optimiser --write

# The network views again from the block benches, for sign-off to compare
# with the committed ones.
rebuild: setup extract
	$(PYTHON) -m palna.optimiser --run build/optimiser --write --out build/network

# Runs outside CI: ring-down in each mode at ff_cold, the transmit stress
# at 0.5 dB more drive at the fast corners, and the stability of both modes
# with the inductance of each ground net swept alone from 0 to 0.5 nH. A net
# has two bonds in parallel, so each bond is swept from 0 to 1 nH, and the
# transmit mu must hold at least 1 up to 0.5 nH a bond (one bond lost).
# The frontend carrier then starts 30 ns before the transmit edge and ends
# 0, 10 and 30 ns after the receive edge at the five corners, and the
# receive edge is run at ff_cold with one VSSPA bond lost, the carrier
# ending on the edge and 100 ns after it, to show any growth above 4 GHz.
STRESS_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

stress: setup
	signoff sim signoff/palna.toml idle --corner ff_cold --samples 0 --at mode_level=0,1.98
	signoff sim signoff/palna.toml tx --corner ff_hot --samples 0 --at overdrive_db=0.5
	signoff sim signoff/palna.toml tx --corner ff_cold --samples 0 --at overdrive_db=0.5
	signoff sim signoff/palna.toml stability --corner ff_cold --samples 0 --at l_vss_bond=0,0.125n,0.25n,0.375n,0.5n,0.625n,0.75n,0.875n,1n
	signoff sim signoff/palna.toml stability --corner ff_cold --samples 0 --at l_vsspa_bond=0,0.125n,0.25n,0.375n,0.5n,0.625n,0.75n,0.875n,1n
	signoff sim signoff/palna.toml stability --corner ff_hot --samples 0 --at l_vss_bond=0,0.125n,0.25n,0.375n,0.5n,0.625n,0.75n,0.875n,1n
	signoff sim signoff/palna.toml stability --corner ff_hot --samples 0 --at l_vsspa_bond=0,0.125n,0.25n,0.375n,0.5n,0.625n,0.75n,0.875n,1n
	signoff sim signoff/palna.toml vswr --corner $(STRESS_CORNERS) --samples 0 --at vswr_phase_deg=0,45,90,135,180,225,270,315
	signoff sim signoff/palna.toml frontend --corner $(STRESS_CORNERS) --samples 0 --at carrier_lead_ns=30 --at carrier_lag_ns=0,10,30
	signoff sim signoff/palna.toml frontend --corner ff_cold --samples 0 --at l_vsspa_bond=0.5n --at carrier_lag_ns=0,100

# Small PNGs of the drawn blocks for the documents, from the built GDS, with
# a Python that has the klayout module (KLAYOUT_PYTHON, the machine's tool
# Python by default).
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots: layout
	$(KLAYOUT_PYTHON) palna/layout_plot.py $(DRAWN:%=build/layout/%.gds) --to doc/plots

# The scikit-rf model at the five corners, written to build/model: all of it,
# or the band sweeps with the NF agreement, the compression curve against the
# tx bench, or the coil-Q sensitivity alone.
MODEL := $(PYTHON) -m palna.model sweeps --run build/model/runs --out build/model

model: setup extract
	$(MODEL)

model-band: setup extract
	$(MODEL) --parts band

model-compression: setup extract
	$(MODEL) --parts compression

model-coil-q: setup extract
	$(MODEL) --parts coil_q

# Tables and plots of doc/datasheet.rst from the last sign-off and model runs
# under build/. Nothing is simulated, so `make signoff` and `make model` must
# have run first.
datasheet:
	$(PYTHON) -m palna.datasheet

# Each block's own bench at the three crossings of the ranges, outside CI.
crossings: setup extract
	$(PYTHON) -m palna.crossings --run build/crossings

clean:
	rm -rf build
