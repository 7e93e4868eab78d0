# finch-pulse: cell views under build/, committed copies via `make views`

SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

PYTHON_EXE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
PY_READY := $(VENV)/ready
# one job a core; CI figures are taken on two (taskset -c 0,1)
JOBS ?= $(shell nproc)

DRAWN := fp_cpsff_1
KIT_JSON := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

CMAKE_DIR := build/cmake
CELLGEN := $(CMAKE_DIR)/src/apps/cellgen
FPCHAR := $(CMAKE_DIR)/src/char/fpchar
FPLIB := $(CMAKE_DIR)/src/liberty/fplib
FPVERILOG := $(CMAKE_DIR)/src/liberty/fpverilog

# the Liberty corners, by folder
CORNERS := tt_1p20V_27C ss_1p08V_125C

GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/finch_pulse_$(corner).lib)
VERILOG := $(DRAWN:%=build/verilog/%.v)
CHARACTERISED := build/char/characterised

.PHONY: FORCE all cells generator tools tests-built fresh fresh-lib sweep metal2 views char liberty verilog lib-only check unit pytest \
        cell-tests signoff pending rules clean

all: cells liberty verilog

cells: $(GDS) $(LEF)

generator: $(CELLGEN)

tools: $(FPCHAR) $(FPLIB) $(FPVERILOG)

# cmake decides whether a tool is rebuilt; a tool that was not rebuilt keeps its time, so nothing after it reruns
$(CELLGEN) $(FPCHAR) $(FPLIB) $(FPVERILOG): FORCE
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target $(notdir $@)

FORCE:

# every target in one build, so that both jobs have work from the start
tests-built:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS)

build/gds/%.gds build/lef/%.lef: cells/%.spice $(CELLGEN)
	mkdir -p build/gds build/lef
	$(CELLGEN) $* --schematic cells/$*.spice --gds build/gds/$*.gds --lef build/lef/$*.lef

# a build from scratch, for copies of the project whose build folder names another source tree
fresh:
	rm -rf $(CMAKE_DIR)
	$(MAKE) --no-print-directory cells

# the netlist that signoff extracts is the one characterised
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/finch_pulse.toml $* --out build/signoff/extract_$* > /dev/null

char: $(CHARACTERISED)

$(CHARACTERISED): $(EXTRACTED) $(FPCHAR) char/library.toml
	rm -f $@
	for cell in $(DRAWN); do
	  $(FPCHAR) $$cell --netlist build/extracted/$$cell.spice --description char/library.toml --corners tt,ss \
	    -j $(JOBS) --out build/char
	done
	# fplib refuses these logs; the count shows it in the stage report
	warned=$$({ grep -hiE 'warning *:.*(source|pwl|step)|timestep too small|tmax is now set' build/char/*/*/*.log || true; } | wc -l)
	echo "ngspice warnings about a source or a time step in the logs: $$warned"
	touch $@

liberty: $(LIBS)

build/lib/%.lib: $(CHARACTERISED) $(FPLIB)
	corner=$$(basename $$(dirname $@))
	$(FPLIB) --corner $$corner --logs build/char/$$corner --lef build/lef --out $@ $(DRAWN)

# the Liberty written again from the logs in build/char, with no simulation
lib-only: tools
	for corner in $(CORNERS); do
	  $(FPLIB) --corner $$corner --logs build/char/$$corner --lef build/lef \
	    --out build/lib/$$corner/finch_pulse_$$corner.lib $(DRAWN)
	done

# the same from an empty generator build folder, for the planted Liberty fault
fresh-lib:
	rm -rf $(CMAKE_DIR)
	$(MAKE) --no-print-directory lib-only

verilog: $(VERILOG)

build/verilog/%.v: build/lib/tt_1p20V_27C/finch_pulse_tt_1p20V_27C.lib $(FPVERILOG)
	$(FPVERILOG) --lib $< --out $@ $*

# every XC4P length of the pulse chain from 0.35 to 1.00 um, each searched, placed and routed
XC4P_LENGTHS := 350 400 450 500 550 600 650 700 750 800 850 900 950 1000

sweep: generator
	mkdir -p build/sweep
	for length in $(XC4P_LENGTHS); do
	  sed -E "s/^(XC4P .* l=)[0-9.]+n/\1$${length}.00n/" cells/fp_cpsff_1.spice > build/sweep/xc4p_$${length}n.spice
	  grep -q "^XC4P .* l=$${length}.00n" build/sweep/xc4p_$${length}n.spice
	done
	printf '%s\n' $(XC4P_LENGTHS) | xargs -P $(JOBS) -I{} sh -c \
	  '$(CELLGEN) fp_cpsff_1 --schematic build/sweep/xc4p_{}n.spice --gds build/sweep/xc4p_{}n.gds > build/sweep/xc4p_{}n.txt 2>&1; echo $$? > build/sweep/xc4p_{}n.status'
	failed=0
	for length in $(XC4P_LENGTHS); do
	  echo "XC4P $${length} nm: $$(tail -n 1 build/sweep/xc4p_$${length}n.txt)"
	  [ "$$(cat build/sweep/xc4p_$${length}n.status)" = 0 ] || failed=$$((failed + 1))
	done
	echo "sizes not routed: $$failed"
	[ $$failed = 0 ]

# Metal2 of every drawn cell, measured on its GDS
metal2: $(PY_READY) cells
	$(PY) tools/metal2_length.py $(GDS)

views: all
	mkdir -p lef verilog
	cp $(LEF) lef/
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp build/lib/$$corner/*.lib lib/$$corner/; done
	cp $(VERILOG) verilog/

rules:
	python3 src/rules/gen_rules.py $(KIT_JSON) src/rules/sg13g2_rules.h

# the host's pip fills the venv, which saves installing pip into it, and leaves compiling to the first import
$(PY_READY):
	python3 -m venv --without-pip $(VENV)
	python3 -m pip --python $(PY) install -q --no-compile --disable-pip-version-check pytest pytest-xdist gdstk klayout
	touch $@

unit: tests-built
	ctest --test-dir $(CMAKE_DIR) --output-on-failure -j $(JOBS)

pytest: $(PY_READY) generator tools
	rm -f build/ngspice_pytest.txt
	FP_BUILD_DIR=$(CMAKE_DIR) FP_NGSPICE_TALLY=$(CURDIR)/build/ngspice_pytest.txt $(PY) -m pytest -q -n $(JOBS) --dist loadgroup tests \
	  --ignore=tests/test_char.py --ignore=tests/test_race.py
	echo "ngspice runs in pytest: $$(cat build/ngspice_pytest.txt 2>/dev/null | wc -l)"

# tests on the extracted cell and its Liberty, once both are written
cell-tests: $(PY_READY) liberty
	rm -f build/ngspice_cell_tests.txt
	FP_BUILD_DIR=$(CMAKE_DIR) FP_NGSPICE_TALLY=$(CURDIR)/build/ngspice_cell_tests.txt $(PY) -m pytest -q \
	  -n $(JOBS) --dist loadgroup tests/test_char.py tests/test_race.py
	echo "ngspice runs in the cell tests: $$(cat build/ngspice_cell_tests.txt 2>/dev/null | wc -l)"

# the Q transitions of every _1 cell against the kit's sg13g2_dfrbp_1 (doc/characterisation.md, Output drive)
.PHONY: drive
drive: liberty
	python3 tools/drive.py $(LIBS)

signoff: all
	signoff run signoff/finch_pulse.toml
	echo "ngspice bench runs in signoff: $$(find build/signoff/finch_pulse/spec -mindepth 2 -maxdepth 2 -type d | wc -l)"

pending:
	@echo "signoff/pending:"
	cat signoff/pending

check:
	@stage() { local name=$$1; shift; local start=$$(date +%s); "$$@"; echo "stage $$name: $$(( $$(date +%s) - start )) s"; }
	stage unit $(MAKE) --no-print-directory unit
	stage pytest $(MAKE) --no-print-directory pytest
	stage views $(MAKE) --no-print-directory cells metal2
	stage characterisation $(MAKE) --no-print-directory char
	stage liberty $(MAKE) --no-print-directory liberty verilog
	stage drive $(MAKE) --no-print-directory drive
	stage cell-tests $(MAKE) --no-print-directory cell-tests
	stage signoff $(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
