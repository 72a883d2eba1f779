# weft-carry

weft-carry is a SKY130 standard-cell library at 1.8 V for the carry path of an 8-bit ripple-carry adder. Its
pass-transistor (TG) and modified gate-diffusion-input (mGDI) cells are drawn as pitch-matched bit slices, 5.44 um
tall with 16 horizontal tracks of 0.34 um, that tile by abutment. Each cell comes as a hand-written CDL schematic, a
Magic layout generated from it and a LEF abstract; Liberty, Verilog and datasheets follow as the library grows.

We generate every layout with our own C++17 generator, the command `build/bin/weft`. It reads the CDL with its
`*.PININFO` pin directions and writes a placement model within a search bound on the width, as SMT-LIB2 for z3 and
LP for OR-Tools. scripts/place.sh solves it with CP-SAT through a thin Python runner and widens the bound one site
at a time until a placement fits. A checker that shares no code with the model proves the placement, and the
generator writes the .mag file. Magic writes the LEF. z3 solves the same model again as a cross-check for cells
below a stated model size, and holds every placed cell's answer to its own model.

## Cells built so far

| cell | function | sites | layout | LEF | Verilog | datasheet |
|---|---|---|---|---|---|---|
| wc_xnor2_tg | Y = !(A ^ B) | 10 | mag/wc_xnor2_tg.mag | lef/wc_xnor2_tg.lef | verilog/wc_xnor2_tg.v | datasheets/wc_xnor2_tg.md |
| wc_cmux_tg | Y = P ? CI : A, legal when PB = !P | 6 | mag/wc_cmux_tg.mag | lef/wc_cmux_tg.lef | verilog/wc_cmux_tg.v | datasheets/wc_cmux_tg.md |
| wc_xor2_tg | Y = A ^ B | 10 | mag/wc_xor2_tg.mag | lef/wc_xor2_tg.lef | verilog/wc_xor2_tg.v | datasheets/wc_xor2_tg.md |
| wc_inv_2 | Y = !A | 3 | mag/wc_inv_2.mag | lef/wc_inv_2.lef | verilog/wc_inv_2.v | datasheets/wc_inv_2.md |
| wc_tap | n-well and substrate ties | 1 | mag/wc_tap.mag | lef/wc_tap.lef | verilog/wc_tap.v | |

These are the five central cells of a slice. The four with logic are characterised at the specification's corners
tt and ss into lib/wc_tt.lib and lib/wc_ss.lib (doc/characterisation.rst). The Liberty and the Verilog delays of
wc_xnor2_tg, wc_xor2_tg and wc_cmux_tg hold for an ideal source on each input. A real driver of a data input also
charges the load on Y through the transmission gate, which Liberty cannot express. So static timing of such a path
is optimistic, and more so for a weak driver or a heavy load (design review S1). The four cells' Verilog models
carry specify delays that `build/bin/weft specify` takes from lib/wc_tt.lib and adds to the hand-written
functional models cells/NAME.v. g and p of each input of the placed cells, by the logical-effort module, are in
datasheets/CELL.effort, and each datasheet sets them beside the fitted ones.

## Slices and the block

The leaf cells abut into bit slices, and the slices stack into wc_carry8, the carry path of an 8-bit
ripple-carry adder (doc/slices.rst). Each slice is described in slices/NAME.slice, and `build/bin/weft slice`
and `build/bin/weft block` write its layout and, by separate code, its CDL.

| cell | what it is | size (um) | layout | LEF | CDL | Verilog |
|---|---|---|---|---|---|---|
| wc_slice_true | even bit, true carry in, restoring | 15.18 x 5.44 | mag/wc_slice_true.mag | lef/wc_slice_true.lef | cdl/wc_slice_true.cdl | verilog/wc_slice_true.v |
| wc_slice_complement | odd bit, complement carry in, restoring | 16.56 x 5.44 | mag/wc_slice_complement.mag | lef/wc_slice_complement.lef | cdl/wc_slice_complement.cdl | verilog/wc_slice_complement.v |
| wc_slice_driver | non-inverting carry-out driver | 3.22 x 5.44 | mag/wc_slice_driver.mag | lef/wc_slice_driver.lef | cdl/wc_slice_driver.cdl | verilog/wc_slice_driver.v |
| wc_slice_pair | bits 0 and 1 abutted, for the pair bench | 16.56 x 10.88 | mag/wc_slice_pair.mag | lef/wc_slice_pair.lef | cdl/wc_slice_pair.cdl | verilog/wc_slice_pair.v |
| wc_carry8 | eight slices and the driver slice | 16.56 x 48.96 | mag/wc_carry8.mag | lef/wc_carry8.lef | cdl/wc_carry8.cdl | verilog/wc_carry8.v |

The pair bench, bench/pair.sp, runs every vector of wc_slice_pair at each corner in sign-off.

The site is SITE wc_bit (0.46 by 5.44 um) in lef/wc_site.lef. The committed .mag and LEF files are written by the
generator and Magic (`make views`), and sign-off holds them equal to a fresh build. Everything the brief asks for that
is not built yet stands in signoff/pending.

## Set-up

A fresh Debian 13 machine needs the Debian packages of the table below, which `apt-get install z3 g++ cmake
make patch rsync python3-venv` brings, and the machine's tools of its last rows. Two commands then do the work:

```
make          # every cell and view, then a whole sign-off run
make test     # unit tests (ctest, plain and sanitized, and pytest) and the template audit
```

The first `make` or `make test` builds the virtual environment build/venv with Debian's own `/usr/bin/python3 -m
venv` and installs the PyPI packages of requirements.txt into it, at their pinned versions. Every Python step of the
Makefile runs in that environment, whichever python3 comes first on PATH, so no package goes into a system Python.
scripts/place.sh takes the same interpreter when it runs alone. `make PYTHON=/path/to/python` runs those steps with
another interpreter that has the packages instead.

`make cells` builds the layouts, the placement proofs and the LEF files without signing off. `make sizing` runs the
device deck le/devices.spice and sizes the carry path with `build/bin/weft le`, and `make views` copies the
layouts, the LEF files, le/devices.txt and le/carry_path.txt into the repository. `make bench` runs the chain
bench, ngspice decks of the carry chain for k = 1 to 4 at the corners tt and ss, whose process, supply and
temperature `build/bin/weft chain-deck` reads from the locked signoff/carry.limits.toml. `make test` compares the
bench with the sizing. `build/bin/weft effort le/carry.params CELL.cdl` prints g and p of each input of a cell,
and `make sizing` writes them for each placed cell to build/le/CELL.effort, which `make views` copies to
datasheets/.
`make characterise` extracts the four cells with `signoff extract` and simulates each arc, the input capacitances
and the leakage of every input state with ngspice at tt and ss (src/char, `build/bin/weft char-deck` and
`build/bin/weft liberty`). It writes build/lib/wc_tt.lib and build/lib/wc_ss.lib, the Verilog models with delays,
the fits of d = tau (g h + p) and the datasheets, and `make views` copies them to lib/, verilog/ and datasheets/.
`make drawings` redraws doc/case_cmux.png, the picture in doc/design.rst, with Magic and KLayout, and `make
pictures` redraws doc/wc_slice_true.png and doc/wc_carry8.png, the pictures in doc/slices.rst, and the drawing of
each datasheet. `make blocks` builds the slices, wc_slice_pair and wc_carry8 with their CDL and LEF, and `make views` copies them too.

The project needs the machine's `signoff` command, which judges what we build: DRC, abutment, LVS, extraction, LEF,
originality, the logic, Liberty and arcs of the characterised cells against ngspice, and the specification's rows. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

## Packages

| from | package | version |
|---|---|---|
| Debian | z3 | 4.13.3-1 |
| Debian | g++ | 12.2.0 |
| Debian | cmake | 3.31.6-2 |
| Debian | make, patch, rsync | 4.4.1-2, 2.8-2, 3.5.0 |
| Debian | python3-venv (Python 3.13) | 3.13.5-1 |
| PyPI, into build/venv from requirements.txt | ortools | 9.15.6755 |
| PyPI, into build/venv from requirements.txt | pytest | 9.2.0 |
| machine | Magic, netgen, KLayout, ngspice, signoff | Magic 8.3.629, netgen 1.5.321, ngspice 45 |
| machine | sky130A under PDK_ROOT | |

.ci/run installs the Debian packages and builds the virtual environment, builds from source, runs the chain bench
and `make test`, builds the cells, the carry path's sizing, the slices and the blocks, characterises the four cells with logic, runs
`signoff run signoff/carry.toml` whole, prints
signoff/pending and the time of each stage, and fails when sign-off fails.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | hand-written CDL, one cell a file, and the functional Verilog models that `weft specify` adds delays to |
| char/ | what the characteriser simulates of each cell and of the kit's counterparts, and its grid |
| lib/ | the Liberty of each corner, generated by `make characterise` |
| slices/ | slice descriptions, one slice a file |
| cdl/ | the CDL of the slices and blocks, generated from slices/ |
| bench/ | ngspice benches that sign-off runs on extracted netlists |
| src/geom | rectangles, the kit's Magic layers, the rule table, the .mag writer and the cell template |
| src/cdl | the CDL reader |
| src/place | the placer model, its SMT-LIB2 and LP writers, the solution reader, the layout writer and the tap |
| src/check | the placement checker |
| src/slice | the slice and block layout writers, their checks, and the CDL writer apart from them |
| src/le | the logical-effort module: g and p from CDL widths, path sizing, the tapered buffer and the carry chain's k |
| src/bench | the chain bench's deck writer and log reader, and the reader of the specification's corners |
| src/char | the characteriser: cell descriptions, ngspice decks, their log reader, the Liberty writer and reader, the fit, the specify writer and the datasheet writer |
| le/ | the carry path's inputs (carry.params), the device deck and its figures (devices.spice, devices.txt) and the generated sizing (carry_path.txt) |
| datasheets/ | each characterised cell's datasheet (CELL.md) and drawing (CELL.png), both generated, g and p of each placed cell by the logical-effort module (CELL.effort, generated), and hand calculations of wc_inv_2 and wc_cmux_tg (CELL.hand) |
| runner/ | wc_solve.py, the solver runner |
| scripts/ | place.sh, the widening loop that places a cell, mag2lef.tcl and mag2gds.tcl for Magic with the steps they share in magic_cell.tcl, and draw_cell.py, KLayout's drawing of a cell |
| verilog/ | Verilog models: the characterised cells' with specify delays (generated), the others functional |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | the generator's design (design.rst), the slices and the block (slices.rst), the carry path's sizing (logical_effort.rst), the characterisation (characterisation.rst) and the table of design-review findings (design_review.rst) |
