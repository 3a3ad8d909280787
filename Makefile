# ----------------------------------------------------------------------------
# Makefile  boslf build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
CONFIG   := signoff/boslf.toml
BENCHES  := ac noise thd offset supply trim function startup stability ota buffer

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv synthesis sim test pytest signoff clean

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

# Typical corner, one bench at a time, then the table that signoff leaves
sim: venv
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@cat build/signoff/boslf.sim.*/spec/table.md

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)
	@echo "pending rows:"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
