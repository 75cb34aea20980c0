SHELL := /bin/bash
export TIMEFORMAT := step time %R s
PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
BLOCK := telescopic_ota
SIZES := design/$(BLOCK)/sizes.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all signoff check netlist layout test first-cut clean

all: signoff

$(VENV)/ready: pyproject.toml
	@echo "== virtual environment"
	time { $(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'; }
	touch $@

netlist: $(VENV)/ready
	$(PY) -m polesize netlist $(SIZES) --spice netlist/$(BLOCK).spice --tcl layout/$(BLOCK)_sizes.tcl

layout: build/gds/$(BLOCK).gds

build/gds/$(BLOCK).gds: layout/$(BLOCK).tcl layout/$(BLOCK)_sizes.tcl
	@mkdir -p build/gds build/lef build/layout
	$(MAGIC) layout/$(BLOCK).tcl > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	@test -s build/gds/$(BLOCK).gds && test -s build/lef/$(BLOCK).lef || { echo "magic wrote no GDS or LEF"; exit 1; }

signoff: netlist layout
	signoff run signoff/$(BLOCK).toml

test: $(VENV)/ready
	$(PY) -m pytest -q

# the committed views must equal the ones written from the sizes, so this target writes none
check: $(VENV)/ready
	@echo "== unit tests"
	time $(PY) -m pytest -q
	@echo "== layout"
	time $(MAKE) --no-print-directory layout
	@echo "== signoff run"
	time signoff run signoff/$(BLOCK).toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

first-cut: $(VENV)/ready
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/op_points.spice --include netlist/$(BLOCK).spice --corner $$1 --temp $$2 || exit 1; done
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/cmfb_switch.spice --corner $$1 --temp $$2 || exit 1; done

clean:
	rm -rf build
