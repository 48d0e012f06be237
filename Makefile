DESIGN ?= designs/dtc8.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/dtc8.toml

# Another description builds into a folder of its own, so the default build stays as it is.
ifeq ($(DESIGN),designs/dtc8.toml)
OUT ?= build
else
OUT ?= build/design/$(basename $(notdir $(DESIGN)))
endif

.PHONY: all setup build sim sizing study check test check-well-lvs signoff clean

all: build

# CELL NAMES
# The build's cell registry names the cells (EXTRACTED_CELLS, SWITCH_CELL, UNIT_CELL, WELL_CELL); make
# writes it first and reads it back.
ifneq ($(MAKECMDGOALS),clean)
include $(OUT)/cells.mk
endif
$(OUT)/cells.mk: $(DESIGN) $(VENV)/installed $(wildcard yancap/*.py yancap/cells/*.py)
	$(PYTHON) -m yancap cells $(DESIGN) --out $(OUT)

# SET-UP
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

# BUILD
# Magic's extraction is saved in pex/magic, and pex/extracted holds its copy with the resistor bodies, which
# sign-off and the benches simulate. The wells include is spread over its body pieces. extracted= is emptied
# here so that signoff runs Magic instead of reading the copy.
build: setup
	$(PYTHON) -m yancap build $(DESIGN) --out $(OUT)
	signoff extract $(SIGNOFF) $(EXTRACTED_CELLS) -D build=$(OUT) -D extracted= \
	    --to $(OUT)/pex/magic --out $(OUT)/pex/magic/logs
	$(PYTHON) -m yancap bodies $(EXTRACTED_CELLS) --out $(OUT)
	$(PYTHON) -m yancap spread $(EXTRACTED_CELLS) --out $(OUT)

# SIMULATION
sim: build
	$(PYTHON) -m yancap.analysis.switch_sim --netlist $(OUT)/netlist/$(SWITCH_CELL).spice \
	    --wells $(OUT)/pex/$(SWITCH_CELL).wells.spice --run $(OUT)/sim/switch
	$(PYTHON) -m yancap.analysis.cell_sim device --design $(DESIGN) --run $(OUT)/sim/switch_device
	$(PYTHON) -m yancap.analysis.cell_sim cv --netlist $(OUT)/netlist/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).wells.spice --run $(OUT)/sim/cell_cv
	$(PYTHON) -m yancap.analysis.cell_sim settle --netlist $(OUT)/netlist/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).wells.spice --run $(OUT)/sim/cell_settle
	$(PYTHON) -m yancap.analysis.budget --design $(DESIGN) --device $(OUT)/sim/switch_device/report.txt \
	    --cv $(OUT)/sim/cell_cv/report.txt --settle $(OUT)/sim/cell_settle/report.txt \
	    --drawn $(OUT)/netlist/$(UNIT_CELL).drawn.json
	$(PYTHON) -m yancap.analysis.twotone --state ON --netlist $(OUT)/netlist/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).wells.spice --run $(OUT)/sim/twotone_on
	$(PYTHON) -m yancap.analysis.twotone --state OFF --netlist $(OUT)/netlist/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).wells.spice --run $(OUT)/sim/twotone_off
	$(PYTHON) -m yancap.analysis.cv_poly --netlist $(OUT)/netlist/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).wells.spice --run $(OUT)/sim/cv_poly --twotone-off $(OUT)/sim/twotone_off/report.txt \
	    --twotone-on $(OUT)/sim/twotone_on/report.txt
	$(PYTHON) -m yancap.analysis.cell_sim cv --netlist $(OUT)/pex/extracted/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).rc_wells.spice --run $(OUT)/sim/cell_cv_rc
	$(PYTHON) -m yancap.analysis.twotone --state ON --netlist $(OUT)/pex/extracted/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).rc_wells.spice --run $(OUT)/sim/twotone_on_rc
	$(PYTHON) -m yancap.analysis.twotone --state OFF --netlist $(OUT)/pex/extracted/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).rc_wells.spice --run $(OUT)/sim/twotone_off_rc
	$(PYTHON) -m yancap.analysis.cell_sim settle --netlist $(OUT)/pex/extracted/$(UNIT_CELL).spice \
	    --wells $(OUT)/pex/$(UNIT_CELL).rc_wells.spice --run $(OUT)/sim/cell_settle_rc
	$(PYTHON) -m yancap.analysis.budget --design $(DESIGN) --device $(OUT)/sim/switch_device/report.txt \
	    --cv $(OUT)/sim/cell_cv_rc/report.txt --settle $(OUT)/sim/cell_settle_rc/report.txt \
	    --drawn $(OUT)/netlist/$(UNIT_CELL).drawn.json \
	    --extracted $(OUT)/pex/extracted/$(UNIT_CELL).spice

# SWITCH WIDTH SWEEP OF THE UNIT CELL, every width built into $(OUT)/sizing
sizing: setup
	$(PYTHON) -m yancap.analysis.sizing sweep --design $(DESIGN) --out $(OUT)/sizing --plot doc/sizing_im3.svg

# BIAS STUDY OF THE UNIT CELL, one description of designs/study a run
study: setup
	for design in designs/study/*.toml; do bash benches/study.sh $$design || exit 1; done

# CHECKS
test: build
	$(PYTHON) -m pytest -q

check-well-lvs: build
	PYTHON=$(PYTHON) bash scripts/well_lvs.sh $(OUT)

# SIGNOFF OPEN exits 0, so make goes on; the verdict is the last line that make check prints.
signoff: build
	signoff run -D build=$(OUT) $(SIGNOFF)

check: build test check-well-lvs
	@echo "Pending rows of $(SIGNOFF):"
	@cat signoff/pending
	signoff run -D build=$(OUT) $(SIGNOFF)

clean:
	rm -rf build
