SHELL := /bin/bash
export TIMEFORMAT := step time %R s
PYTHON ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
BLOCK := telescopic_ota
SIZES := design/$(BLOCK)/sizes.toml
SPEC := specs/first_stage.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PY = "$$PYTHON_EXE"

# one line that names the variable, instead of Magic's Tcl traceback or Python's import traceback
need_pdk = @test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 1; }; \
	test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A folder" >&2; exit 1; }; \
	test -f "$(MAGICRC)" || { echo "PDK_ROOT=$(PDK_ROOT) holds no Magic setup $(MAGICRC)" >&2; exit 1; }
need_klayout = @test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set; it must name a python that imports klayout" >&2; exit 1; }; \
	"$$PYTHON_EXE" -c 'import klayout.db' >/dev/null 2>&1 || { echo "PYTHON_EXE=$$PYTHON_EXE cannot import the klayout module" >&2; exit 1; }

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
	$(need_klayout)
	$(PY) -m polesize plot data/gmid/tt_27.npz --out doc/figures
	$(PY) -m polesize model-plots $(SPEC) --out doc/figures
	$(KLAYOUT_PY) layout/floorplan.py build/gds/$(BLOCK).gds --out doc/figures

# views written again from the sources, which signoff compares with the committed ones
rebuilt: $(VENV)/ready build/gds/$(BLOCK).gds
	$(need_klayout)
	$(PY) -m polesize netlist $(SIZES) --spice build/rebuilt/netlist/$(BLOCK).spice --tcl build/rebuilt/layout/$(BLOCK)_sizes.tcl
	$(PY) -m polesize gmid $(SPEC) --sizes $(SIZES) --corner tt --temp 27 --out build/rebuilt/gmid
	$(PY) -m polesize plot data/gmid/tt_27.npz --out build/rebuilt/figures
	$(PY) -m polesize model-plots $(SPEC) --out build/rebuilt/figures
	$(KLAYOUT_PY) layout/floorplan.py build/gds/$(BLOCK).gds --out build/rebuilt/figures

layout: build/gds/$(BLOCK).gds

build/gds/$(BLOCK).gds: layout/$(BLOCK).tcl layout/$(BLOCK)_sizes.tcl
	$(need_pdk)
	@mkdir -p build/gds build/lef build/layout
	$(MAGIC) layout/$(BLOCK).tcl > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	@test -s build/gds/$(BLOCK).gds && test -s build/lef/$(BLOCK).lef || { echo "magic wrote no GDS or LEF"; exit 1; }

# every device group inside a closed, contacted ring of its own type, read from the GDS by KLayout
rings: build/gds/$(BLOCK).gds
	$(need_klayout)
	$(KLAYOUT_PY) layout/check_guard_ring.py build/gds/$(BLOCK).gds

# closed-loop step of doc/layout.md on signoff's RC netlist, at one corner and temperature, on one core
CORNER ?= tt
TEMP ?= 27
CORE ?= 0
step: $(VENV)/ready build/gds/$(BLOCK).gds
	signoff extract signoff/$(BLOCK).toml
	taskset -c $(CORE) $(PY) -m polesize step doc/layout/step.spice --include build/extracted/$(BLOCK).spice --corner $(CORNER) --temp $(TEMP)

# mismatch beyond the 40 samples of the specification, spread over every core; not part of make check
SAMPLES ?= 200
# a row that misses leaves signoff's status, after the table and chart are written
mc: $(VENV)/ready build/gds/$(BLOCK).gds
	time signoff sim signoff/$(BLOCK).toml mdac_mc --corner tt --samples $(SAMPLES); status=$$?; \
	$(PY) -m polesize mc-report build/signoff/$(BLOCK).sim.mdac_mc/spec/mdac_mc --out build/mc && exit $$status

# the README's main command; a failing item listed in signoff/pending leaves SIGNOFF OPEN and exit status 0
signoff: $(VENV)/ready
	@echo "== stage specification"
	$(PY) -m polesize spec $(SPEC)
	@echo "== layout"
	time $(MAKE) --no-print-directory layout
	@echo "== views written again from the sources"
	time $(MAKE) --no-print-directory rebuilt
	@echo "== guard rings"
	time $(MAKE) --no-print-directory rings
	@echo "== signoff run"
	time signoff run signoff/$(BLOCK).toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: $(VENV)/ready
	$(PY) -m pytest -q

# the committed views must equal the ones written from the sources, so neither target writes them
check: $(VENV)/ready
	@echo "== unit tests"
	time $(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff

first-cut: $(VENV)/ready
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/op_points.spice --include netlist/$(BLOCK).spice --corner $$1 --temp $$2 || exit 1; done
	for point in "tt 27" "ss -40" "ff 125"; do set -- $$point; \
	  $(PY) -m polesize deck doc/first_cut/cmfb_switch.spice --corner $$1 --temp $$2 || exit 1; done

clean:
	rm -rf build
