# weft-carry: every cell and view, then sign-off.
#   make          cells, LEF and a whole sign-off run
#   make test     unit tests (ctest and pytest) and the fast checks
#   make cells    layouts, placement proofs and LEF of every cell
#   make views    copy the built layouts and LEF over the committed ones

PYTHON ?= python3
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOLVE := $(PYTHON) runner/wc_solve.py

PLACED := wc_inv_2
DRAWN := wc_tap
CELLS := $(PLACED) $(DRAWN)

WC := build/bin/wc
SOURCES := $(wildcard src/*/*.cpp src/*/*/*.cpp)
HEADERS := $(wildcard src/*/*.hpp src/*/*/*.hpp)

.PHONY: all cells layouts lef test views signoff clean
.DELETE_ON_ERROR:
# Keep the models and answers that pattern rules make on the way
.SECONDARY:

all: cells signoff

# Generator, built with plain relative paths so a copied tree rebuilds itself
$(WC): $(SOURCES) $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) -std=c++17 -O2 -Wall -Wextra -Isrc -o $@ $(SOURCES)

# Placer models in both formats
build/place/%.smt2 build/place/%.lp: cells/%.cdl $(WC)
	@mkdir -p build/place
	$(WC) model $< build/place/$*.smt2 build/place/$*.lp

build/place/%.z3.sol: build/place/%.smt2 runner/wc_solve.py
	$(SOLVE) --solver z3 --model $< --out $@

build/place/%.ortools.sol: build/place/%.lp runner/wc_solve.py
	$(SOLVE) --solver ortools --model $< --out $@

# Layouts: placed cells from z3's answer, the tap from the template
$(addprefix build/mag/,$(addsuffix .mag,$(PLACED))): build/mag/%.mag: cells/%.cdl build/place/%.z3.sol $(WC)
	@mkdir -p build/mag
	$(WC) layout $< build/place/$*.z3.sol $@

build/mag/wc_tap.mag: cells/wc_tap.cdl $(WC)
	@mkdir -p build/mag
	$(WC) tap $< $@

layouts: $(addprefix build/mag/,$(addsuffix .mag,$(CELLS)))

# The checker runs after the layout is written, and its verdict fails the target
build/place/%.proved: cells/%.cdl build/place/%.z3.sol build/mag/%.mag $(WC)
	@sed -n 's/^# wc_solve solution: /$*: /p' build/place/$*.z3.sol
	$(WC) check $< build/place/$*.z3.sol
	@touch $@

build/lef/%.lef: build/mag/%.mag scripts/mag2lef.tcl
	@mkdir -p build/lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/mag2lef.tcl $* build/mag $@ </dev/null >build/lef/$*.out 2>&1 \
	  || { cat build/lef/$*.out; exit 1; }

lef: $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))

cells: layouts lef $(addprefix build/place/,$(addsuffix .proved,$(PLACED)))

views: cells
	cp $(addprefix build/mag/,$(addsuffix .mag,$(CELLS))) mag/
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) lef/

# Tests: ctest for the C++ modules, pytest for the runner, the solvers and the faults
build/cmake/CMakeCache.txt: CMakeLists.txt
	@if [ -f $@ ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $@; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null

test: build/cmake/CMakeCache.txt $(WC)
	cmake --build build/cmake -j2
	cd build/cmake && ctest --output-on-failure
	$(WC) audit
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/carry.toml

clean:
	rm -rf build
