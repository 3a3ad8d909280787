# ----------------------------------------------------------------------------
# Makefile  boslf build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
VENV       := .venv
CONFIG     := signoff/boslf.toml
BENCHES    := ac noise thd offset supply trim function startup stability ota buffer range sample dac bias psrr model logic flow
JOBS       ?= $(shell nproc)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CROSSINGS        := slow_hot fast_cold fast_hot_low slow_low_rc fast_high_rc slow_low_rc_high fast_high_rc_low
CROSSING_BENCHES := ac trim noise thd supply startup stability buffer range ota bias dac
CROSSING_JOBS    := 2

.PHONY: all venv synthesis model sim crossings spread trim-mismatch f3db-mismatch model-records datasheet layout layout-png logic flow test pytest signoff clean

all: venv

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

synthesis: venv
	python3 -m boslf.synthesis

model: build/boslf.osdi

build/boslf.osdi: model/boslf.va
	mkdir -p build
	openvaf $< -o $@

# Every bench at the typical corner, in one call over the machine's cores
sim: venv layout model
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# Corners crossed against the sign-off ones, outside CI (make -k -j3 crossings)
# Each run takes two cores, and mismatch is left to the targets below.
crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: venv
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim bench/crossings.toml $$bench --corner $* --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/$*.$$bench || failed=$$((failed + 1)); \
	done; \
	echo "crossing $*: $$failed bench runs missed a row or failed"; \
	test $$failed -eq 0

# Untrimmed cutoff and its drift over every process and R/C combination (make -j2 spread)
SPREAD := tt_typical tt_high tt_low ss_typical ss_high ss_low ff_typical ff_high ff_low

spread: $(addprefix spread-,$(SPREAD))

spread-%: venv
	signoff sim bench/spread.toml trim --corner $* --at temp=0,27,70 -j 3 --out build/spread/$*

# Trim steps over 30 fixed-seed mismatch samples at tt, outside CI
trim-mismatch: venv
	signoff sim $(CONFIG) trim --corner tt --samples 30 -j $(JOBS) --out build/trim_mismatch

# Trimmed cutoff over 30 fixed-seed mismatch samples at tt and four crossed corners
F3DB_CORNERS := tt slow_low_rc fast_high_rc slow_low_rc_high fast_high_rc_low_cold

f3db-mismatch: venv
	@failed=0; \
	for corner in $(F3DB_CORNERS); do \
	  signoff sim bench/mismatch.toml ac --corner $$corner --samples 30 -j $(JOBS) \
	    --out build/f3db_mismatch/$$corner || failed=$$((failed + 1)); \
	done; \
	echo "f3db-mismatch: $$failed corners missed a row or failed"; \
	test $$failed -eq 0

# THD against amplitude and the sampled spectrum on the model, outside CI
RECORDS := build/records

model-records: venv layout model
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 3 --out $(RECORDS)/model
	signoff sim $(CONFIG) thd --corner tt,slow,fast --at vcm=0.28,0.33,0.38 -j $(JOBS) --out $(RECORDS)/thd
	python3 -m boslf.model_records $(RECORDS) doc

# Curves of the datasheet at the sign-off corners, drawn into doc/
DATASHEET_BENCHES := ac noise startup trim psrr

datasheet: venv layout model-records
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner tt,slow,fast --samples 0 -j 3 --out build/datasheet
	python3 -m boslf.datasheet build/datasheet

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# klayout.db lives in the EDA Python, not in the project's venv. The macro
# reads the four leaves' GDS, and Magic writes its LEF.
LEAVES := boslf_core boslf_trim_dac boslf_bias boslf_buffer

layout:
	for leaf in $(LEAVES); do $(PYTHON_EXE) layout/$$leaf.py || exit 1; done
	$(PYTHON_EXE) layout/boslf.py

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py boslf_core
	$(PYTHON_EXE) layout/layout_png.py boslf

# ----------------------------------------------------------------------------
# Trim register
# ----------------------------------------------------------------------------

# Icarus benches of the RTL
logic: venv
	signoff sim $(CONFIG) logic

# Stock OpenROAD flow on sky130hd, timed at the slow and fast corners
flow: venv
	signoff sim $(CONFIG) flow

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: venv
	python3 -m pytest -q tests

# Two streams side by side: the whole filter on most of the cores, and the
# drawn leaves, the macro and the differential mode one after another on the
# rest. Each log is printed whole once both have ended.
FILTER_JOBS := 6
BLOCK_JOBS  := 2
BLOCKS      := boslf_core boslf_bias boslf_trim_dac boslf_buffer boslf_macro boslf_fd
LOGS        := build/logs

signoff: venv layout model
	@mkdir -p $(LOGS)
	@{ signoff run $(CONFIG) -j $(FILTER_JOBS) > $(LOGS)/boslf.log 2>&1; echo $$? > $(LOGS)/boslf.status; } & \
	failed=0; \
	for config in $(BLOCKS); do \
	  signoff run signoff/$$config.toml -j $(BLOCK_JOBS) > $(LOGS)/$$config.log 2>&1 || failed=1; \
	done; \
	wait; \
	for config in $(BLOCKS) boslf; do cat $(LOGS)/$$config.log; echo; done; \
	echo "pending rows:"; cat signoff/pending; \
	test "$$(cat $(LOGS)/boslf.status)" = 0 && test $$failed = 0

test: pytest signoff

clean:
	rm -rf build
