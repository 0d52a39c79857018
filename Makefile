# efpa build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/efpa.toml

.PHONY: all pa test signoff plots clean
all: logic

include mk/logic.mk
include mk/layout.mk
include mk/studies.mk

# Run the whole amplifier at the typical corner
pa: logic
	signoff sim $(SIGNOFF_CONFIG) pa --corner tt

# Run the project's own tests
test: logic
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: logic
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build spec

# Draw the README's plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) doc/make_plots.py
