# efpa build and checks

SIGNOFF_CONFIG := signoff/efpa.toml

# Project's own Python, built once from requirements.txt
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all venv pa test signoff plots clean
all: logic

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "building $(VENV) from requirements.txt"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

include mk/logic.mk
include mk/layout.mk
include mk/studies.mk
include mk/flow.mk

# Run the whole amplifier at the typical corner
pa: logic venv extracted
	signoff sim $(SIGNOFF_CONFIG) pa --corner tt

# Run the project's own tests
test: logic venv
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: logic venv extracted
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build spec

# Draw the README's plots from the last signoff run (needs matplotlib)
plots: venv
	$(PYTHON) doc/make_plots.py
