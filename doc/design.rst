The cell generator
==================

This note explains how we turn a hand-written CDL into a layout that signs off. It covers the cell template,
the placer model, the runner, the checker and the layout writer, as built for wc_inv_2 and wc_tap.

Cell template
-------------

Every cell is 5.44 um tall with 16 horizontal tracks of 0.34 um, and a whole number of 0.46 um sites wide
(SITE wc_bit). Coordinates are integers in Magic's 5 nm unit. VGND and VPWR are met1 rails 0.48 um wide on
the two edges, each with an li1 rail and an mcon at every site centre, so abutted cells share one via grid.
The n-well runs from 2.25 um to 0.19 um past the top edge and 0.19 um past both sides.

Each half holds two device tiers. A device is drawn against its tier's edge next to the channel between the
halves, so a narrower device leaves its slack at the outer side.

.. list-table::
   :header-rows: 1

   * - Band
     - Diffusion (um)
     - Holds
   * - tier 0
     - 0.28 to 0.93
     - nfets up to W = 0.65 um
   * - tier 1
     - 1.20 to 1.85
     - nfets up to W = 0.65 um
   * - channel
     - 1.85 to 2.565
     - one row of poly contacts on track 6, the well edge
   * - tier 2
     - 2.565 to 3.565
     - pfets up to W = 1.00 um
   * - tier 3
     - 3.835 to 4.835
     - pfets up to W = 1.00 um

Horizontally we work on a grid of half sites. A device in column j has its gate at the centre of site j and
its two contact columns on the site edges j and j + 1. Two devices in neighbouring columns of one tier share
their common contact column, and it must carry one net. Islands of diffusion need two empty columns between
them (difftap.3). The template's distances are held against the kit's rules by ``weft audit``, which
``make test`` runs; each distance there names its rule, and the audit also shows that each grid step we
keep is the least that meets it.

A device in an outer tier reaches the channel through a device with the same gate net in the inner tier of
its column. Every gate net gets one poly contact in the channel row, with a poly bar that joins its gate
columns. A net whose contact columns sit in more than one place gets a met1 track. Only the even tracks 2 to
14 carry signals, so the vias of two tracks never meet.

Placer model
------------

``weft model`` writes one integer linear model from the CDL, as SMT-LIB2 for z3 and in OR-Tools' LP form. Its
decision variables are each device's tier, column and flip, the position of each gate net's poly contact,
and each signal net's track. Its constraints keep one device a slot, one net a shared contact column, the
diffusion break, the outer-tier alignment, one net a contact column between its ends, the supply columns
clear down to their rails, li1 spacing between a poly contact and other nets' columns that cross the
channel (li.3), poly spacing between gate nets (poly.2), and met1 spacing between wires on one track
(m1.2). Each constraint carries a name that starts with its family, such as ``padspace_`` or ``break_``, and
each family is one function of the model's builder in src/place/model.cpp. The builder calls them in a fixed
order, because the order of variables and rows fixes the written model and so the work each solver does.

Net names go into variable names. Neither the LP reader nor SMT-LIB's plain symbols take ``#``, which Magic's
extraction writes into net names, so the model writes it as ``_hash`` and refuses a cell in which two nets
would meet in one name. The checker undoes the same encoding with its own code and refuses such a cell too.

The objective ranks width first, then diffusion islands, then wire length (met1 spans and poly bars), and
ends in a tie-break that orders the placements of the devices in CDL order, then the contact positions and
the tracks. Both solvers minimise these levels one after the other: z3 takes them as lexicographic
objectives, and the LP carries the first as its objective and each later one as a row named ``level_K``
whose bound never binds, which the runner minimises in turn while it holds the levels before at their
optimum. No weights are needed, so the objective does not grow with the cell, and both solvers report the
same vector of level values.

The model has two known limits. The checker does not yet take the li1 pass-through that the model allows,
so it refuses the transmission gate with the inverter that makes its PB, which the loop places at 7 sites
(tests/cases/place/case_tg_inverter.cdl, a strict xfail in tests/place/test_cases.py). z3 is slow on cells with several gate nets: the two-input NAND of
tests/cases/place took about 3.5 minutes where CP-SAT took 2 seconds. Both limits are on signoff/pending.

Runner and checker
------------------

runner/wc_solve.py feeds one model to one solver with seed 1, one thread and a count limit (z3's rlimit of
50,000,000, or 2,000,000 CP-SAT conflicts for each level). It writes a solution file only for a proven optimum and exits 0.
A model with no solution exits 2. When the model has a ``width`` variable the runner then reports "no placement
within N sites", with N the upper bound of ``width``, and otherwise that the model is infeasible. Unknown, a
limit reached or an answer it cannot read exits 3, and a solver it cannot run exits 4. The solution file's
header names the work the solver used.

scripts/place.sh places one cell. It starts at ``weft bound``, writes the model at that bound and runs the
runner with CP-SAT. On exit 2 it widens the bound by one site and tries again, up to a stated number of
steps (8 unless given). Each attempt prints the runner's report line. When the steps run out, the cell is
refused with a message that names the last bound, the steps and the lower bound, and no solution is left.
Any other exit of the runner stops the loop with that code. ``make`` builds a placed cell's layout from this
loop's answer, and ``build/place/CELL.z3.sol`` runs z3 on the SMT-LIB model that the loop left at the
placing bound as a cross-check.

The checker (``weft check``, src/check) shares no code with the model. It reads the CDL and the solution,
rebuilds the diffusion, li1, poly and met1 shapes from the template, and proves that each device stands once
in a slot of its kind, that shared diffusion joins one net, that the shapes meet difftap.3, li.3, poly.2,
poly.4, licon.14 and m1.2, that every via lands on its own net, that each net is one piece with no short,
and that the claimed width is the least the shapes need. A number above 2^20 in the solution is refused, so
a wrapped or overlong value never reaches the geometry. ``make cells`` writes the layout first and then
runs the checker, whose refusal fails the target.

The checker draws each contact column by its own reading of the segment rule. A column covers the segments
of its tiers, those of its net's met1 track and the channel under its net's own pad, filled to one run, so it
may pass through the channel or a tier where its net has no terminal. The model's ``li_`` claim for each
column must name the same segments, and a claim for a net at an edge where it has no column is refused. For
each input pad, the checker places a via landing on the channel track and refuses any other net's met1 that
touches it or comes closer than m1.2. Pin directions come from the CDL's ``*.PININFO`` line, and a port
whose pad has no direction is refused.

Results
-------

The figures below come from ``make cells`` and ``signoff run signoff/carry.toml`` in .ci/run on the commit
that adds this note.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
     - Model
     - z3 work
     - CP-SAT work
   * - wc_inv_2
     - 4
     - 3
     - 7.5072
     - 189 variables, 699 constraints
     - rlimit-count 277,646
     - 5 conflicts over 10 levels
   * - wc_tap
     - 0
     - 1
     - 2.5024
     - drawn from the template
     -
     -

wc_inv_2 stacks its two nfet fingers in tiers 0 and 1 and its two pfet fingers in tiers 2 and 3, one column
wide, and puts the contact of A one half site left of the gate, clear of the Y column that crosses the
channel. On one tier a half it would take 4 sites (tests/place/test_tiers.py). Both solvers return this
placement, and no other placement reaches the same optimum (tests/place/test_solvers.py).

The placer test cells in tests/cases/place check the parts that wc_inv_2 leaves unused: a two-input and a
three-input NAND, with series stacks, three gate nets and met1 tracks, are placed by CP-SAT and proved by the
checker in ``make test``. So is a buffer whose inner net carries a name as Magic's extraction writes it
(``a_38_n19#``), which takes a pad and the channel track. Their layouts also passed signoff's drc, lvs, lef and abutment checks beside
wc_tap in a one-off configuration outside this repository, on the commit that adds these cases; CI does not
repeat that run.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - li.3 constraints between a poly contact and a crossing column dropped from the model
     - tests/faults/drop_pad_spacing.patch
     - its own test (the relaxed optimum is strictly lower and the checker refuses it), the checker in
       ``make cells``, and drc
   * - poly contact under the input pad of wc_inv_2 removed
     - tests/faults/no_input_contact.patch
     - lvs
