# ----------------------------------------------------------------------------
# Makefile : set-up, design runs and sign-off of the PALNA front end
# ----------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := rx tx stability frontend

.PHONY: setup test unit signoff tt network blocks clean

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

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pending (signoff/pending)"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
tt: setup
	@for bench in $(TT_BENCHES); do \
	    signoff sim signoff/palna.toml $$bench --corner tt --samples 0 || exit 1; \
	done

network: setup
	$(PYTHON) -m palna.optimiser --corner tt --run build/optimiser --write

blocks: setup
	$(PYTHON) -m palna.optimiser --corner tt --run build/optimiser --generations 1

clean:
	rm -rf build
