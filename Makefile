# weft-carry: cells, views, tests and sign-off

# Python packages live in a virtual environment under build/, made from the pinned list
# with Debian's own interpreter; a PYTHON given on the command line replaces it
BASE_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/ready)
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOLVE := $(PYTHON) runner/wc_solve.py

PLACED := wc_inv_2 wc_cmux_tg wc_xnor2_tg wc_xor2_tg
DRAWN := wc_tap
CELLS := $(PLACED) $(DRAWN)

WEFT := build/bin/weft
SOURCES := $(wildcard src/*/*.cpp src/*/*/*.cpp)

.PHONY: all venv cells layouts lef blocks sizing bench test views drawings pictures characterise signoff clean
.DELETE_ON_ERROR:
# Keep the models and answers that pattern rules make on the way
.SECONDARY:

all: cells sizing blocks characterise signoff

# Virtual environment, made afresh whenever the pinned list changes
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

venv: $(VENV)/ready

# Generator, one object a source, built with plain relative paths so a copied
# tree rebuilds itself and a patched copy rebuilds only what the patch touched
OBJECTS := $(patsubst src/%.cpp,build/obj/%.o,$(SOURCES))

build/obj/%.o: src/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) -std=c++17 -O2 -Wall -Wextra -Isrc -MMD -MP -c -o $@ $<

$(WEFT): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) -o $@ $(OBJECTS)

-include $(OBJECTS:.o=.d)

# Placement by CP-SAT in the widening loop, which leaves the models of the placing bound
build/place/%.sol: cells/%.cdl $(WEFT) runner/wc_solve.py scripts/place.sh $(PYTHON_READY)
	@mkdir -p build/place
	WEFT=$(WEFT) PYTHON=$(PYTHON) scripts/place.sh $< build/place

# Cross-check: z3 on the SMT-LIB model that the loop left at the placing bound
build/place/%.z3.sol: build/place/%.sol runner/wc_solve.py $(PYTHON_READY)
	$(SOLVE) --solver z3 --model build/place/$*.smt2 --out $@

# Layouts: placed cells from the loop's answer, the tap from the template
$(addprefix build/mag/,$(addsuffix .mag,$(PLACED))): build/mag/%.mag: cells/%.cdl build/place/%.sol $(WEFT)
	@mkdir -p build/mag
	$(WEFT) layout $< build/place/$*.sol $@

build/mag/wc_tap.mag: cells/wc_tap.cdl $(WEFT)
	@mkdir -p build/mag
	$(WEFT) tap $< $@

layouts: $(addprefix build/mag/,$(addsuffix .mag,$(CELLS)))

# The checker runs after the layout is written, and its verdict fails the target
build/place/%.proved: cells/%.cdl build/place/%.sol build/mag/%.mag $(WEFT)
	@sed -n 's/^# wc_solve solution: /$*: /p' build/place/$*.sol
	$(WEFT) check $< build/place/$*.sol
	@touch $@

build/lef/%.lef: build/mag/%.mag scripts/mag2lef.tcl scripts/magic_cell.tcl
	@mkdir -p build/lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/mag2lef.tcl $* build/mag $@ </dev/null >build/lef/$*.out 2>&1 \
	  || { cat build/lef/$*.out; exit 1; }

lef: $(addprefix build/lef/,$(addsuffix .lef,$(CELLS)))

cells: layouts lef $(addprefix build/place/,$(addsuffix .proved,$(PLACED)))

# Slices over the leaf cells and the blocks that stack them, each with its CDL
# written from the slice descriptions by code apart from the layout writer.
# The blocks take the committed carry path, as the sizing takes the committed
# device figures.
SLICES := wc_slice_true wc_slice_complement wc_slice_driver
BIT_SLICES := $(filter-out wc_slice_driver,$(SLICES))
BLOCKS := wc_slice_pair wc_carry8
LEAF_VIEWS := $(addprefix build/mag/,$(addsuffix .mag,$(CELLS))) $(addprefix build/lef/,$(addsuffix .lef,$(CELLS))) \
              $(addprefix cells/,$(addsuffix .cdl,$(CELLS)))
CARRY_PATH := le/carry_path.txt

build/mag/wc_slice_%.mag: slices/wc_slice_%.slice $(LEAF_VIEWS) $(WEFT)
	$(WEFT) slice $< cells build/mag build/lef $@

build/cdl/wc_slice_%.cdl: slices/wc_slice_%.slice $(LEAF_VIEWS) $(WEFT)
	@mkdir -p build/cdl
	$(WEFT) slice $< cells build/mag build/lef $@

# Two abutted slices for the pair bench, and the block with its driver slice
PAIR_ARGUMENTS := wc_slice_pair $(CARRY_PATH) 2 cells build/mag build/lef
CARRY8_ARGUMENTS := wc_carry8 $(CARRY_PATH) 8 cells build/mag build/lef
build/mag/wc_slice_pair.mag build/cdl/wc_slice_pair.cdl: $(addprefix slices/,$(addsuffix .slice,$(BIT_SLICES))) \
                                                          $(CARRY_PATH) $(LEAF_VIEWS) $(WEFT)
	@mkdir -p $(@D)
	$(WEFT) block $(PAIR_ARGUMENTS) $@ $(addprefix slices/,$(addsuffix .slice,$(BIT_SLICES)))

build/mag/wc_carry8.mag build/cdl/wc_carry8.cdl: $(addprefix slices/,$(addsuffix .slice,$(SLICES))) \
                                                  $(CARRY_PATH) $(LEAF_VIEWS) $(WEFT)
	@mkdir -p $(@D)
	$(WEFT) block $(CARRY8_ARGUMENTS) $@ $(addprefix slices/,$(addsuffix .slice,$(SLICES)))

STACKED := $(SLICES) $(BLOCKS)
blocks: $(addprefix build/mag/,$(addsuffix .mag,$(STACKED))) $(addprefix build/cdl/,$(addsuffix .cdl,$(STACKED))) \
        $(addprefix build/lef/,$(addsuffix .lef,$(STACKED)))

# Carry path sizing by the logical-effort module, from the committed device figures
build/le/carry_path.txt: le/carry.params le/devices.txt cells/wc_inv_2.cdl $(WEFT)
	@mkdir -p build/le
	$(WEFT) le le/carry.params $@

# Device figures from the kit's models, one ngspice run in its own folder
NGSPICE ?= ngspice
build/le/devices.txt: le/devices.spice
	@mkdir -p build/le/devices-run
	cd build/le/devices-run && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b $(CURDIR)/le/devices.spice >devices.out 2>&1 \
	  || { cat devices.out; exit 1; }
	grep -E '^(#|[a-z0-9_]+ = )' build/le/devices-run/devices.out >$@

sizing: build/le/carry_path.txt build/le/devices.txt $(addprefix build/le/,$(addsuffix .effort,$(PLACED)))

# g and p of each input of a placed cell by the logical-effort module, which its datasheet takes
build/le/%.effort: cells/%.cdl le/carry.params le/devices.txt cells/wc_inv_2.cdl $(WEFT)
	@mkdir -p build/le
	$(WEFT) effort le/carry.params $< >$@

# Chain bench: the carry chain for k = 1 to 4 on schematic netlists from le/carry.params,
# one ngspice run a deck in its own folder, at the specification's corners of these names,
# whose process, supply and temperature weft reads from the locked limits file
LIMITS := signoff/carry.limits.toml
CHAIN_K := 1 2 3 4
CHAIN_CORNERS := tt ss
CHAIN_RUNS = $(foreach k,$(CHAIN_K),build/bench/chain/$(1)/k$(k)/chain.out)

build/bench/chain/%/chain.out: le/carry.params le/devices.txt cells/wc_inv_2.cdl $(LIMITS) $(WEFT)
	@mkdir -p $(@D)
	$(WEFT) chain-deck le/carry.params $(patsubst k%,%,$(notdir $*)) $(LIMITS) $(patsubst %/,%,$(dir $*)) \
	  $(@D)/chain.sp
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) $(NGSPICE) -b chain.sp >chain.run 2>&1 || { cat chain.run; exit 1; }
	mv $(@D)/chain.run $@

$(foreach corner,$(CHAIN_CORNERS),$(eval build/bench/chain/$(corner).txt: $(call CHAIN_RUNS,$(corner))))

build/bench/chain/%.txt: $(WEFT)
	$(WEFT) chain-read $@ $(filter %.out,$^)

bench: $(foreach corner,$(CHAIN_CORNERS),build/bench/chain/$(corner).txt)

# Characterisation (src/char) of the extracted cells, on the netlists that signoff extract
# writes. One ngspice run a cell, job and corner, each in its own folder: a job is one arc
# over the whole grid of char/grid.txt, the input capacitances, or the leakage of every state.
SIGNOFF ?= signoff
CHARACTERISED := wc_inv_2 wc_xnor2_tg wc_xor2_tg wc_cmux_tg
CHAR_CORNERS := tt ss
CHAR_GRID := char/grid.txt
char_jobs = $(shell awk '/^arc /{print "arc" n++} END{print "capacitance"; print "leakage"}' char/$(1).char)
char_runs = $(foreach cell,$(CHARACTERISED),$(foreach job,$(call char_jobs,$(cell)),build/char/$(1)/$(cell)/$(job)/run.out))

build/extracted/%.spice: build/mag/%.mag cells/%.cdl
	$(SIGNOFF) extract signoff/carry.toml $*

define char_run
build/char/$(1)/$(2)/$(3)/run.out: char/$(2).char $(CHAR_GRID) build/extracted/$(2).spice $(LIMITS) $(WEFT)
	@mkdir -p $$(@D)
	PDK_ROOT=$(PDK_ROOT) $(WEFT) char-deck char/$(2).char $(CHAR_GRID) $(LIMITS) $(1) $(3) \
	  $(CURDIR)/build/extracted/$(2).spice $$(@D)/run.sp
	cd $$(@D) && $(NGSPICE) -b run.sp >run.log 2>&1 || { cat run.log; exit 1; }
	mv $$(@D)/run.log $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHARACTERISED),$(foreach job,$(call char_jobs,$(cell)),\
  $(eval $(call char_run,$(corner),$(cell),$(job))))))

# One Liberty a corner from every run of that corner
define char_library
build/lib/wc_$(1).lib: $(call char_runs,$(1)) $(addprefix build/lef/,$(addsuffix .lef,$(CHARACTERISED))) \
                       $(addprefix char/,$(addsuffix .char,$(CHARACTERISED))) $(CHAR_GRID) $(LIMITS) $(WEFT)
	@mkdir -p build/lib
	$(WEFT) liberty $(LIMITS) $(1) $(CHAR_GRID) build/extracted build/char/$(1) build/lef $$@ \
	  $(addprefix char/,$(addsuffix .char,$(CHARACTERISED)))
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call char_library,$(corner))))

# The kit's counterparts of the characterised cells, for their datasheets: capacitance and leakage alone
COUNTERPARTS := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__mux2_1
define kit_run
build/char/$(1)/$(2)/$(3)/run.out: char/kit/$(2).char $(CHAR_GRID) build/extracted/$(2).spice $(LIMITS) $(WEFT)
	@mkdir -p $$(@D)
	PDK_ROOT=$(PDK_ROOT) $(WEFT) char-deck char/kit/$(2).char $(CHAR_GRID) $(LIMITS) $(1) $(3) \
	  $(CURDIR)/build/extracted/$(2).spice $$(@D)/run.sp
	cd $$(@D) && $(NGSPICE) -b run.sp >run.log 2>&1 || { cat run.log; exit 1; }
	mv $$(@D)/run.log $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(COUNTERPARTS),$(foreach job,capacitance leakage,\
  $(eval $(call kit_run,$(corner),$(cell),$(job))))))

# The kit's cells are extracted from its own layouts
build/extracted/sky130_fd_sc_hd__%.spice:
	$(SIGNOFF) extract signoff/carry.toml sky130_fd_sc_hd__$*

KIT_RUNS := $(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(COUNTERPARTS),\
              $(foreach job,capacitance leakage,build/char/$(corner)/$(cell)/$(job)/run.out)))

# Verilog models with specify delays, fits of d = tau (g h + p) and datasheets, each from the
# committed Liberty, so that they follow lib/ as the blocks follow the committed carry path
COUNTERPART_OF := wc_inv_2:sky130_fd_sc_hd__inv_2 wc_xnor2_tg:sky130_fd_sc_hd__xnor2_1 \
                  wc_xor2_tg:sky130_fd_sc_hd__xor2_1 wc_cmux_tg:sky130_fd_sc_hd__mux2_1
counterpart_of = $(patsubst $(1):%,%,$(filter $(1):%,$(COUNTERPART_OF)))
TAU_PS = $(shell awk '$$1 == "tau" {print $$3}' le/devices.txt)

build/verilog/%.v: cells/%.v lib/wc_tt.lib $(CHAR_GRID) $(WEFT)
	@mkdir -p build/verilog
	$(WEFT) specify lib/wc_tt.lib $(CHAR_GRID) $< $@

# Prerequisites from here on may name the stem's parts, as the fit's corner
.SECONDEXPANSION:
build/char/%.fit: lib/wc_$$(word 2,$$(subst ., ,$$*)).lib $(CHAR_GRID) le/devices.txt $(WEFT)
	@mkdir -p build/char
	$(WEFT) fit $< $(CHAR_GRID) $(TAU_PS) $(word 1,$(subst ., ,$*)) $@

build/datasheets/%.md: cells/%.cdl char/%.char lef/%.lef datasheets/%.effort le/devices.txt $(CHAR_GRID) \
                       $(foreach corner,$(CHAR_CORNERS),lib/wc_$(corner).lib build/char/$(corner)/%/leakage/run.out) \
                       $$(foreach corner,$(CHAR_CORNERS),$$(foreach job,capacitance leakage,\
                         build/char/$$(corner)/$$(call counterpart_of,$$*)/$$(job)/run.out)) $(WEFT)
	@mkdir -p build/datasheets
	PDK_ROOT=$(PDK_ROOT) $(WEFT) datasheet $* $(call counterpart_of,$*) $@

# Drawing of each characterised cell for its datasheet, from the GDS that signoff extract writes
datasheets/%.png: build/extracted/%.spice scripts/draw_cell.py
	$(KLAYOUT) -zz -r scripts/draw_cell.py -rd gds=build/extracted/$*.gds -rd png=$@ -rd lyp=$(LAYER_COLOURS) -rd scale=60

characterise: $(foreach corner,$(CHAR_CORNERS),build/lib/wc_$(corner).lib) $(KIT_RUNS) \
              $(addprefix build/verilog/,$(addsuffix .v,$(CHARACTERISED))) \
              $(foreach corner,$(CHAR_CORNERS),$(addprefix build/char/,$(addsuffix .$(corner).fit,$(CHARACTERISED)))) \
              $(addprefix build/datasheets/,$(addsuffix .md,$(CHARACTERISED)))

# The sizing reads the committed device figures, so it is made again after they are copied
views: cells sizing blocks
	cp $(addprefix build/mag/,$(addsuffix .mag,$(CELLS) $(STACKED))) mag/
	cp $(addprefix build/lef/,$(addsuffix .lef,$(CELLS) $(STACKED))) lef/
	cp $(addprefix build/cdl/,$(addsuffix .cdl,$(STACKED))) cdl/
	cp build/le/devices.txt le/
	$(MAKE) build/le/carry_path.txt $(addprefix build/le/,$(addsuffix .effort,$(PLACED)))
	cp build/le/carry_path.txt le/
	cp $(addprefix build/le/,$(addsuffix .effort,$(PLACED))) datasheets/
	$(MAKE) characterise
	cp $(foreach corner,$(CHAR_CORNERS),build/lib/wc_$(corner).lib) lib/
	$(MAKE) $(addprefix build/verilog/,$(addsuffix .v,$(CHARACTERISED))) \
	  $(addprefix build/datasheets/,$(addsuffix .md,$(CHARACTERISED)))
	cp $(addprefix build/verilog/,$(addsuffix .v,$(CHARACTERISED))) verilog/
	cp $(addprefix build/datasheets/,$(addsuffix .md,$(CHARACTERISED))) datasheets/

# Drawing of the cmux case in doc/design.rst, made by this rule and committed
KLAYOUT ?= klayout
LAYER_COLOURS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

doc/case_cmux.png: tests/cases/place/case_cmux.cdl $(WEFT) runner/wc_solve.py scripts/place.sh scripts/mag2gds.tcl \
                   scripts/magic_cell.tcl scripts/draw_cell.py $(PYTHON_READY)
	@mkdir -p build/doc
	WEFT=$(WEFT) PYTHON=$(PYTHON) scripts/place.sh $< build/doc
	$(WEFT) layout $< build/doc/case_cmux.sol build/doc/case_cmux.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/mag2gds.tcl case_cmux build/doc build/doc/case_cmux.gds \
	  </dev/null >build/doc/case_cmux.out 2>&1 || { cat build/doc/case_cmux.out; exit 1; }
	$(KLAYOUT) -zz -r scripts/draw_cell.py -rd gds=build/doc/case_cmux.gds -rd png=$@ -rd lyp=$(LAYER_COLOURS)

drawings: doc/case_cmux.png

# Drawings of the true slice and of wc_carry8 in doc/design.rst, made by this rule and committed
PICTURES := wc_slice_true wc_carry8
doc/wc_%.png: build/mag/wc_%.mag blocks scripts/mag2gds.tcl scripts/magic_cell.tcl scripts/draw_cell.py
	@mkdir -p build/doc
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/mag2gds.tcl wc_$* build/mag build/doc/wc_$*.gds \
	  </dev/null >build/doc/wc_$*.out 2>&1 || { cat build/doc/wc_$*.out; exit 1; }
	$(KLAYOUT) -zz -r scripts/draw_cell.py -rd gds=build/doc/wc_$*.gds -rd png=$@ -rd lyp=$(LAYER_COLOURS) \
	  -rd wiring=1 -rd scale=$(if $(filter wc_carry8,wc_$*),24,60)

pictures: $(addprefix doc/,$(addsuffix .png,$(PICTURES))) $(addprefix datasheets/,$(addsuffix .png,$(CHARACTERISED)))

# Tests: ctest in a plain and a sanitized build, then pytest for the runner, the solvers and the faults
build/cmake/CMakeCache.txt: CMakeLists.txt
	@if [ -f $@ ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $@; then rm -rf build/cmake; fi
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null

build/sanitize/CMakeCache.txt: CMakeLists.txt
	@if [ -f $@ ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $@; then rm -rf build/sanitize; fi
	cmake -S . -B build/sanitize -DCMAKE_BUILD_TYPE=Release -DWEFT_SANITIZE=ON >/dev/null

# The chain bench's test reads the bench's figures and the fresh sizing
test: build/cmake/CMakeCache.txt build/sanitize/CMakeCache.txt $(WEFT) bench build/le/carry_path.txt $(PYTHON_READY)
	cmake --build build/cmake -j2
	cd build/cmake && PDK_ROOT=$(PDK_ROOT) ctest --output-on-failure
	cmake --build build/sanitize -j2
	cd build/sanitize && PDK_ROOT=$(PDK_ROOT) ctest --output-on-failure
	$(WEFT) audit
	$(PYTHON) -m pytest -q tests

signoff: cells sizing blocks characterise
	signoff run signoff/carry.toml

clean:
	rm -rf build
