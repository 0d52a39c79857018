# Drawn core rules

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
KLAYOUT_LYP := $(KLAYOUT_PATH)/tech/sg13g2.lyp
LAYOUT_CELLS := efpa_drv_out efpa_switch efpa_trim_bank
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-png

# Draw every cell of the core from its script
layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.py
	@mkdir -p $(@D)
	klayout -zz -r $< -rd out=$@

# Redraw the committed layout pictures
layout-png: $(LAYOUT_GDS)
	for cell in $(LAYOUT_CELLS); do \
	    klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png \
	        -rd lyp=$(KLAYOUT_LYP) -rd width=800 -rd height=600 || exit 1; \
	done

LAYOUT_EXTRACTED := $(LAYOUT_CELLS:%=build/extracted/%.merged.spice)

.PHONY: extracted

# Extract each cell with Magic, count its power path and gather its fingers into multiplied instances
# with the counted resistance in series at its pins
extracted: $(LAYOUT_EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds spice/%.sp efpa/power_path.py efpa/extracted.py | $(VENV)/installed
	signoff extract layout/extract.toml $*
	$(PYTHON) -m efpa.power_path build/layout/$*.gds --resistors build/extracted/$*.counted
	$(PYTHON) -m efpa.extracted build/extracted/$*.spice $@ --resistors build/extracted/$*.counted
