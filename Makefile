SHELL := /bin/bash
export TIMEFORMAT := step time %R s
PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
BLOCK := telescopic_ota
SIZES := design/$(BLOCK)/sizes.toml
SPEC := specs/first_stage.toml
KLAYOUT_PY = $${PYTHON_EXE:?PYTHON_EXE must name a python with the klayout module}
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all signoff check spec netlist layout rings test first-cut tables plots rebuilt step mc clean

all: signoff

$(VENV)/ready: pyproject.toml
	@echo "== virtual environment"
	time { $(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,plot]'; }
	touch $@

spec: $(VENV)/ready
	$(PY) -m polesize spec $(SPEC)

netlist: $(VENV)/ready
	$(PY) -m polesize netlist $(SIZES) --spice netlist/$(BLOCK).spice --tcl layout/$(BLOCK)_sizes.tcl

# every corner and temperature of the specification, spread over the cores
tables: $(VENV)/ready
	$(PY) -m polesize gmid $(SPEC) --sizes $(SIZES)

plots: $(VENV)/ready build/gds/$(BLOCK).gds
	$(PY) -m polesize plot data/gmid/tt_27.npz --out doc/figures
	$(PY) -m polesize model-plots $(SPEC) --out doc/figures
	$(KLAYOUT_PY) layout/floorplan.py build/gds/$(BLOCK).gds --out doc/figures

# views written again from the sources, which signoff compares with the committed ones
rebuilt: $(VENV)/ready build/gds/$(BLOCK).gds
	$(PY) -m polesize netlist $(SIZES) --spice build/rebuilt/netlist/$(BLOCK).spice --tcl build/rebuilt/layout/$(BLOCK)_sizes.tcl
	$(PY) -m polesize gmid $(SPEC) --sizes $(SIZES) --corner tt --temp 27 --out build/rebuilt/gmid
	$(PY) -m polesize plot data/gmid/tt_27.npz --out build/rebuilt/figures
	$(PY) -m polesize model-plots $(SPEC) --out build/rebuilt/figures
	$(KLAYOUT_PY) layout/floorplan.py build/gds/$(BLOCK).gds --out build/rebuilt/figures

layout: build/gds/$(BLOCK).gds

build/gds/$(BLOCK).gds: layout/$(BLOCK).tcl layout/$(BLOCK)_sizes.tcl
	@mkdir -p build/gds build/lef build/layout
	$(MAGIC) layout/$(BLOCK).tcl > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	@test -s build/gds/$(BLOCK).gds && test -s build/lef/$(BLOCK).lef || { echo "magic wrote no GDS or LEF"; exit 1; }

# every device group inside a closed, contacted ring of its own type, read from the GDS by KLayout
rings: build/gds/$(BLOCK).gds
	$(KLAYOUT_PY) layout/check_guard_ring.py build/gds/$(BLOCK).gds

# closed-loop step of doc/layout.md on signoff's RC netlist, at one corner and temperature
CORNER ?= tt
TEMP ?= 27
step: $(VENV)/ready build/gds/$(BLOCK).gds
	signoff extract signoff/$(BLOCK).toml
	time taskset -c 0 $(PY) -m polesize deck doc/layout/step.spice --include build/extracted/$(BLOCK).spice --corner $(CORNER) --temp $(TEMP)

# mismatch beyond the 40 samples of the specification, spread over every core; not part of make check
SAMPLES ?= 200
# a row that misses leaves signoff's status, after the table and chart are written
mc: $(VENV)/ready build/gds/$(BLOCK).gds
	time signoff sim signoff/$(BLOCK).toml mdac_mc --corner tt --samples $(SAMPLES); status=$$?; \
	$(PY) -m polesize mc-report build/signoff/$(BLOCK).sim.mdac_mc/spec/mdac_mc --out build/mc && exit $$status

signoff: spec netlist layout
	signoff run signoff/$(BLOCK).toml

test: $(VENV)/ready
	$(PY) -m pytest -q

# the committed views must equal the ones written from the sources, so this target writes none of them
check: $(VENV)/ready
	@echo "== unit tests"
	time $(PY) -m pytest -q
	@echo "== views written again from the sources"
	time $(MAKE) --no-print-directory rebuilt
	@echo "== layout"
	time $(MAKE) --no-print-directory layout
	@echo "== guard rings"
	time $(MAKE) --no-print-directory rings
	@echo "== signoff run"
	time signoff run signoff/$(BLOCK).toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

first-cut: $(VENV)/ready
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/op_points.spice --include netlist/$(BLOCK).spice --corner $$1 --temp $$2 || exit 1; done
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/cmfb_switch.spice --corner $$1 --temp $$2 || exit 1; done

clean:
	rm -rf build
