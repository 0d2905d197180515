# ----------------------------------------------------------------------------
# Makefile : set-up, simulation, tests and sign-off of misbal
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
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
run: setup reduced
	$(SIM) tran  --corner tt
	$(SIM) ac    --corner tt
	$(SIM) noise --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: pytest signoff

pytest: setup
	python3 -m pytest -q

signoff: setup reduced
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------
.PHONY: layout reduced layout-plot layout-python

comma := ,
space := $(empty) $(empty)

# one klayout.db script a cell; shapes.py holds their shared steps
CELL_SCRIPTS := $(filter-out layout/shapes.py layout/plot.py,$(wildcard layout/*.py))

layout: layout-python
	@for script in $(CELL_SCRIPTS); do $(LAYOUT_PYTHON) $$script || exit 1; done

# Magic writes every finger as its own instance, thousands of them in the
# hold cell's MOS capacitors, so the chain's benches take each drawn cell's
# netlist with its parallel fingers merged.
REDUCED := $(patsubst layout/%.py,%,$(CELL_SCRIPTS))

reduced: layout
	@mkdir -p build/reduced
	@for cell in $(REDUCED); do \
	    signoff extract signoff/$$cell.toml $$cell > build/reduced/$$cell.log 2>&1 \
	        || { cat build/reduced/$$cell.log; exit 1; }; \
	    python3 -m misbal.reduce build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

layout-python:
	@$(LAYOUT_PYTHON) -c 'import klayout.db' 2>/dev/null || { \
	    echo "$(LAYOUT_PYTHON) has no klayout module, so no cell can be drawn" >&2; exit 1; }

DRAWN_GDS := $(patsubst layout/%.py,build/gds/%.gds,$(CELL_SCRIPTS))

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=$(subst $(space),$(comma),$(strip $(DRAWN_GDS))) \
	    -rd png=doc/plots/drawn_cells.png -rd work=build/drawn_cells.gds

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------
noise-breakdown: setup
	python3 -m misbal.noise_report

repeat-check: setup reduced
	$(SIM) trim --corner tt --samples 2
	python3 -m misbal.trim_bench --repeat build/signoff/misbal.sim.trim/spec/trim/tt_sample_1

plots: setup
	python3 -m misbal.plots

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Crossed corners and mismatch, outside CI
# ----------------------------------------------------------------------------
.PHONY: crossed mismatch

CROSSED          := signoff/crossed/misbal_crossed.toml
CROSSED_CORNERS  := sf_room,sf_cold,fs_room,fs_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSED_BENCHES  := tran ac noise iip3 trim enable startup
CROSSED_SAMPLES  := 5
CORNER           ?= ss_cold
MISMATCH_SAMPLES := 100
SHARED_CORES     := 4

# signoff sim exits 1 on a missed row as well as on a failed run, so every
# bench is run and the report, which needs each figure, decides. Each crossed
# corner runs alone, so that signoff's table gives its verdict at that corner.
# The crossed corners take the schematic, and the mismatch run the drawn
# cells as the balance rows do.
crossed: setup
	@rm -rf build/crossed; mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do \
	    samples=""; [ $$bench = trim ] && samples="--samples $(CROSSED_SAMPLES)"; \
	    start=$$(date +%s); \
	    for corner in $(subst $(comma), ,$(CROSSED_CORNERS)); do \
	        signoff sim $(CROSSED) $$bench --corner $$corner $$samples --schematic \
	            -j $(SHARED_CORES) --out build/crossed/$$bench/$$corner >> build/crossed/$$bench.txt 2>&1; \
	    done; cat build/crossed/$$bench.txt; \
	    echo "$$bench: $$(( $$(date +%s) - start )) s" >> build/crossed/times.txt; \
	done; cat build/crossed/times.txt
	python3 -m misbal.crossed_report --samples $(CROSSED_SAMPLES)

mismatch: setup reduced
	@mkdir -p build/mismatch
	@start=$$(date +%s); \
	$(SIM) trim --corner $(CORNER) --samples $(MISMATCH_SAMPLES) -j $(SHARED_CORES) \
	    --out build/mismatch/$(CORNER) > build/mismatch/$(CORNER).txt 2>&1; \
	status=$$?; cat build/mismatch/$(CORNER).txt; \
	echo "signoff sim: exit $$status, $$(( $$(date +%s) - start )) s"
	python3 -m misbal.mismatch_report build/mismatch/$(CORNER) \
	    --summary build/mismatch/$(CORNER).txt --samples $(MISMATCH_SAMPLES)

# ----------------------------------------------------------------------------
# Start-up from a slow supply ramp, outside CI
# ----------------------------------------------------------------------------
.PHONY: startup-ramp

SLOW_RAMP := 100u

startup-ramp: setup reduced
	@mkdir -p build/startup
	@start=$$(date +%s); \
	$(SIM) startup --corner tt,ss_hot,ss_cold,ff_cold --at supply_ramp=$(SLOW_RAMP) -j $(SHARED_CORES) \
	    --out build/startup/ramp_$(SLOW_RAMP) > build/startup/ramp_$(SLOW_RAMP).txt 2>&1; \
	status=$$?; cat build/startup/ramp_$(SLOW_RAMP).txt; \
	echo "signoff sim: exit $$status, $$(( $$(date +%s) - start )) s"; exit $$status

# ----------------------------------------------------------------------------
# Model against transistors, outside CI
# ----------------------------------------------------------------------------
.PHONY: model-report

model-report: setup reduced
	@rm -rf build/model_report
	@$(SIM) model -j $(SHARED_CORES) --out build/model_report > build/model_report.txt 2>&1; \
	status=$$?; cat build/model_report.txt; echo "signoff sim: exit $$status"
	python3 -m misbal.model_report build/model_report

# ----------------------------------------------------------------------------
# Sweeps, outside CI
# ----------------------------------------------------------------------------
SWEEPS        := signoff/sweeps/misbal_sweeps.toml
SWEEP_CORNERS := tt,ss_hot,ss_cold,ff_cold
SWEEP_POWERS  := -45,-42.5,-40,-37.5,-35,-32.5,-30,-27.5,-25
SWEEP_CORES   := 2

.PHONY: sweeps sweep-frequency sweep-code sweep-iip3 sweeps-report

# Each run keeps signoff's output in build/sweeps/NAME.txt and its exit and
# time in NAME.time. No row reads these benches, so a non-zero exit is a
# failed run and stops the target.
define sweep_run
	@mkdir -p build/sweeps; start=$$(date +%s); \
	signoff sim $(SWEEPS) $(1) $(3) -j $(SWEEP_CORES) --out build/sweeps/$(2) \
	    > build/sweeps/$(2).txt 2>&1; \
	status=$$?; cat build/sweeps/$(2).txt; \
	echo "$(1): exit $$status, $$(( $$(date +%s) - start )) s" | tee build/sweeps/$(2).time; \
	exit $$status
endef

# The runs go one after another, so that no more than SWEEP_CORES
# simulations share the machine even under make -j.
sweeps: setup reduced
	$(MAKE) --no-print-directory sweep-frequency
	$(MAKE) --no-print-directory sweep-code
	$(MAKE) --no-print-directory sweep-iip3
	$(MAKE) --no-print-directory sweeps-report

sweep-frequency: setup reduced
	$(call sweep_run,sweep_frequency,frequency,--corner $(SWEEP_CORNERS))

sweep-code: setup reduced
	$(call sweep_run,sweep_code,code,--corner $(SWEEP_CORNERS))

sweep-iip3: setup reduced
	$(call sweep_run,sweep_iip3,iip3,--corner tt --at tone_dbm=$(SWEEP_POWERS))

sweeps-report: setup
	python3 -m misbal.sweeps --powers=$(SWEEP_POWERS)

# ----------------------------------------------------------------------------
# Transistor IM2 at the trimmed code, outside CI
# ----------------------------------------------------------------------------
.PHONY: iip2-check

IIP2CHECK    := signoff/iip2check/misbal_iip2check.toml
IIP2_CORNER  ?= ff_cold
IIP2_SAMPLES := 5

# No row reads the iip2check bench, so signoff sim exits 1 only when a run
# fails. The report, which needs every sample's figures, decides either way.
iip2-check: setup reduced
	@mkdir -p build/iip2check
	@start=$$(date +%s); \
	signoff sim $(IIP2CHECK) iip2check --corner $(IIP2_CORNER) --samples $(IIP2_SAMPLES) -j 2 \
	    --out build/iip2check/$(IIP2_CORNER) > build/iip2check/$(IIP2_CORNER).txt 2>&1; \
	status=$$?; cat build/iip2check/$(IIP2_CORNER).txt; \
	echo "signoff sim: exit $$status, $$(( $$(date +%s) - start )) s"
	python3 -m misbal.iip2_check_report build/iip2check/$(IIP2_CORNER) \
	    --summary build/iip2check/$(IIP2_CORNER).txt --samples $(IIP2_SAMPLES) \
	    --doc doc/iip2_check.rst

# ----------------------------------------------------------------------------
# Load of the power-down devices, outside CI
# ----------------------------------------------------------------------------
.PHONY: enable-load

ENABLELOAD         := signoff/enableload/misbal_enableload.toml
ENABLELOAD_BARE    := signoff/enableload/misbal_enableload_bare.toml
ENABLELOAD_CORNERS := tt,ss_hot,ss_cold,ff_cold
ENABLELOAD_CELLS   := misbal_core misbal_ind misbal_input misbal_bias misbal_hold misbal_buf

# The bare copies leave out every power-down and start-up instance of
# misbal_bias (xen1p to xen2n, xpd*, xsu) with its continuation lines. No row
# reads the bench, so signoff sim exits 1 only when a run fails, and the
# report, which checks both runs and the copies, decides.
define enable_load_run
	@start=$$(date +%s); \
	signoff sim $(1) enable_load --corner $(ENABLELOAD_CORNERS) --schematic -j 2 \
	    --out build/enableload/$(2) > build/enableload/$(2).txt 2>&1; \
	status=$$?; cat build/enableload/$(2).txt; \
	echo "enable_load: exit $$status, $$(( $$(date +%s) - start )) s" | tee build/enableload/$(2).time
endef

enable-load: setup
	@rm -rf build/enableload; mkdir -p build/enableload/netlist
	@for cell in $(ENABLELOAD_CELLS); do cp netlist/$$cell.spice build/enableload/netlist/; done
	@awk '{ name = tolower($$1) } \
	    name ~ /^\+/ { if (!drop) print; next } \
	    { drop = name ~ /^x(en[12][pn]|pd.*|su)$$/ } !drop' \
	    netlist/misbal_bias.spice > build/enableload/netlist/misbal_bias.spice
	$(call enable_load_run,$(ENABLELOAD),full)
	$(call enable_load_run,$(ENABLELOAD_BARE),bare)
	python3 -m misbal.enable_load_report build/enableload \
	    --corners $(ENABLELOAD_CORNERS) --doc doc/enable_load.rst
