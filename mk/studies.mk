# Switch studies, run outside CI

STUDY_WORKERS ?= 4

.PHONY: attempt-1 attempt-2 attempt-3 operating-point attempt-plots

# Rerun one zero-voltage-switching attempt (doc/attempts)
attempt-1 attempt-2 attempt-3: venv
	$(PYTHON) -m efpa.attempts $(@:attempt-%=%) --workers $(STUDY_WORKERS)

# Search the switch, load and tank for the least total power at 13 dBm and ss_hot
operating-point: venv
	$(PYTHON) -m efpa.attempts 0 --count 600 --workers $(STUDY_WORKERS)

# Draw the attempts' trade-off plot (needs matplotlib)
attempt-plots: venv
	$(PYTHON) doc/make_plots.py attempts

.PHONY: crossings

# Run each block's shortest bench at the crossings of the specification's ranges
crossings: logic extracted venv
	signoff run signoff/crossings/efpa_crossings.toml; status=$$?; \
	EFPA_CROSSINGS=signoff/crossings/efpa_crossings.toml $(PYTHON) -m pytest -q -s tests/test_detector.py || status=1; \
	exit $$status

.PHONY: model-records

# Record the model over VDD_PA and the trim code at each corner, and draw it
model-records: logic extracted venv
	signoff run signoff/records/efpa_model_sweep.toml
	$(PYTHON) doc/make_plots.py model-sweep

.PHONY: load-mismatch

# Record the whole core into a 2:1 VSWR load at tt and ff_hot
load-mismatch: logic extracted venv
	signoff run signoff/records/efpa_load_mismatch.toml
