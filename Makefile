# ----------------------------------------------------------------------------
# Makefile : set-up, simulation, tests and sign-off of misbal
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM     := signoff sim signoff/misbal.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup run test pytest signoff noise-breakdown repeat-check plots clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Whole chain at tt
# ----------------------------------------------------------------------------
run: setup
	$(SIM) tran  --corner tt
	$(SIM) ac    --corner tt
	$(SIM) noise --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff

pytest: setup
	python3 -m pytest -q

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------
noise-breakdown: setup
	python3 -m misbal.noise_report

repeat-check: setup
	$(SIM) trim --corner tt
	python3 -m misbal.trim_bench --repeat build/signoff/misbal.sim.trim/spec/trim/tt_sample_1

plots: setup
	python3 -m misbal.plots

clean:
	rm -rf build
