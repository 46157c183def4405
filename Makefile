# ----------------------------------------------------------------------------
# Makefile : set-up, design runs and sign-off of the PALNA front end
# ----------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := rx tx stability frontend

.PHONY: setup test unit signoff tt network rebuild stress clean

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
test: setup unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# The pending list is printed first, so that the verdicts end the output.
signoff: setup rebuild
	@echo "== pending (signoff/pending)"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
tt: setup
	@for bench in $(TT_BENCHES); do \
	    signoff sim signoff/palna.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@head -n 2 build/signoff/palna.sim.rx/spec/table.md
	@for bench in $(TT_BENCHES); do \
	    tail -n +3 build/signoff/palna.sim.$$bench/spec/table.md; \
	done

network: setup
	$(PYTHON) -m palna.optimiser --corner tt --run build/optimiser --write

# The network views again from the block benches, for sign-off to compare
# with the committed ones.
rebuild: setup
	$(PYTHON) -m palna.optimiser --corner tt --run build/optimiser --write --out build/network

# Runs outside CI: ring-down in each mode at ff_cold, and the transmit stress
# at 0.5 dB more drive at the fast corners.
stress: setup
	signoff sim signoff/palna.toml idle --corner ff_cold --samples 0 --at mode_level=0,1.98
	signoff sim signoff/palna.toml tx --corner ff_hot --samples 0 --at overdrive_db=0.5
	signoff sim signoff/palna.toml tx --corner ff_cold --samples 0 --at overdrive_db=0.5

clean:
	rm -rf build
