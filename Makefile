DESIGN := designs/dtc8.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/dtc8.toml

.PHONY: all setup build sim sizing study check test check-well-lvs signoff clean

all: build

# SET-UP
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

# BUILD
build: setup
	$(PYTHON) -m yancap build $(DESIGN) --out build

# SIMULATION
sim: build
	$(PYTHON) -m yancap.analysis.switch_sim --netlist build/netlist/dtc_switch.spice \
	    --wells build/pex/dtc_switch.wells.spice --run build/sim/switch
	$(PYTHON) -m yancap.analysis.cell_sim device --design $(DESIGN) --run build/sim/switch_device
	$(PYTHON) -m yancap.analysis.cell_sim cv --netlist build/netlist/dtc_cell_32.spice \
	    --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_cv
	$(PYTHON) -m yancap.analysis.cell_sim settle --netlist build/netlist/dtc_cell_32.spice \
	    --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_settle
	$(PYTHON) -m yancap.analysis.budget --device build/sim/switch_device/report.txt \
	    --cv build/sim/cell_cv/report.txt --settle build/sim/cell_settle/report.txt
	$(PYTHON) -m yancap.analysis.twotone --state ON --netlist build/netlist/dtc_cell_32.spice \
	    --wells build/pex/dtc_cell_32.wells.spice --run build/sim/twotone_on
	$(PYTHON) -m yancap.analysis.twotone --state OFF --netlist build/netlist/dtc_cell_32.spice \
	    --wells build/pex/dtc_cell_32.wells.spice --run build/sim/twotone_off
	$(PYTHON) -m yancap.analysis.cv_poly --run build/sim/cv_poly --twotone-off build/sim/twotone_off/report.txt \
	    --twotone-on build/sim/twotone_on/report.txt

# SWITCH WIDTH SWEEP OF THE UNIT CELL, every width built into build/sizing
sizing: setup
	$(PYTHON) -m yancap.analysis.sizing sweep --design $(DESIGN) --out build/sizing --plot doc/sizing_im3.svg

# BIAS STUDY OF THE UNIT CELL, one description of designs/study a run
study: setup
	for design in designs/study/*.toml; do bash benches/study.sh $$design || exit 1; done

# CHECKS
test: build
	$(PYTHON) -m pytest -q

check-well-lvs: build
	bash scripts/well_lvs.sh

signoff: build
	signoff run $(SIGNOFF)

check: build test check-well-lvs signoff
	@echo "Pending rows of $(SIGNOFF):"
	@cat signoff/pending

clean:
	rm -rf build
