The cell generator
==================

This note explains how we turn a hand-written CDL into a layout that signs off. It covers the cell template,
the wiring inside a cell, the placer model, the widening loop, the runner, the checker and the layout
writer, as built for the five central cells (wc_xnor2_tg, wc_cmux_tg, wc_xor2_tg, wc_inv_2 and wc_tap) and
for the placer test cells in tests/cases/place.

Cell template
-------------

Every cell is 5.44 um tall with 16 horizontal tracks of 0.34 um, and a whole number of 0.46 um sites wide
(SITE wc_bit). Coordinates are integers in Magic's 5 nm unit. VGND and VPWR are met1 rails 0.48 um wide on
the two edges, each with an li1 rail and an mcon at every site centre, so abutted cells share one via grid.
The n-well runs from 2.25 um to 0.19 um past the top edge and 0.19 um past both sides.

Each half holds two device tiers. A device is drawn against its tier's edge next to the channel between the
halves, so a narrower device leaves its slack at the outer side.

Implants meet along every rail. A row cell's nsdm runs from its ground edge and its psdm to its power edge,
across its whole width, so two rows that share a rail meet in one strip of one implant. wc_tap's ties need
the opposite implants, so the tap draws the row cells' implant from each edge up to its tie. Magic derives
nsdm and psdm from the diffusions, and the writer adds these rectangles as the MASKHINTS_NSDM and
MASKHINTS_PSDM properties, which Magic puts into the GDS.

.. list-table::
   :header-rows: 1

   * - Cell
     - nsdm (um)
     - psdm (um)
   * - row cell
     - 0 to 1.975
     - 2.44 to 5.44
   * - wc_tap
     - 0 to 0.575 (edge strip), 3.345 to 4.815 (n-tie)
     - 0.575 to 2.045 (p-tie), 4.815 to 5.44 (edge strip)

Each tie's implant reaches 0.125 um past its tap diffusion, and each edge strip meets it with no gap and no
overlap. Both strips are wider than the 0.38 um of nsdm.2 and psdm.2. Without them, a row cell whose end
stands at a tap touched a cell of the row across the rail at one corner only, with the tap's bare strip in
the other quarters, and the kit's KLayout deck reported nsdm.1 and nsdm.2 at the ground rail and psdm.1 and
psdm.2 at the power rail. The kit reaches the same end with a 0.38 um strip of one implant centred on each
rail in every cell, taps included. That works because its cells run past their edges, and ours stop at them,
so copying the strip alone would only move the fault. tests/unit/test_tap.cpp holds the tap's strips to
this table's arrangement.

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
their common contact column, and it must carry one net. They must also be of one width, because the step
in the diffusion between a narrow and a wide device would stand beside the narrow gate's end cap, nearer
than poly.4 allows. So a narrow device stands apart from wider neighbours. Islands of diffusion need two
empty columns between them (difftap.3). The template's distances are held against the kit's rules by ``weft audit``, which
``make test`` runs; each distance there names its rule, and the audit also shows that each grid step we
keep is the least that meets it.

A device in an outer tier reaches the channel through a device with the same gate net in the inner tier of
its column. Every gate net gets one poly contact in the channel row, with a poly bar that joins its gate
columns. A net whose contact columns sit in more than one place gets a met1 track. Only the even tracks 2 to
14 carry signals, so the vias of two tracks never meet.

Each CDL names the direction of every port on a ``*.PININFO`` line, as the kit's CDL does (I input, O
output, B bidirectional). We mark the supplies B, where the kit marks them I, because their LEF pins are
INOUT. The layout writer labels each pin with its direction, and the model and the checker take the input
pins from it.

Wiring inside a cell
--------------------

A contact column's li1 runs along its site edge through five segments: the li1 bands of tiers 0 and 1, the
channel track's via, and the bands of tiers 2 and 3. A column covers one run of segments, from its lowest to
its highest, and one site edge holds at most one net in each segment. The run holds the segments of the
column's tiers, the segments that reach its net's met1 track (every column of a net with a track carries a
via on it), and the channel segment where its net's own poly contact stands on it. So a column may pass
through the channel, and through a tier where its net has no terminal, wherever no other net stands at that
edge. A column that reaches the channel counts as a channel crossing for the pad spacing (li.3).

Before this rule a column left its half only where the same net stood opposite, so the channel track was the
only track that an nfet contact and a pfet contact could share. A transmission gate whose n and p contacts
do not line up put every such net on that track beside its gate pads, and a bare TG found no placement.

Every input pin keeps its access. No other net's met1 comes within two half sites of an input's poly
contact pad, so that a slice wire or a router can land a via on it. On the grid this is the least distance
at which a via landing on the pad keeps m1.2 from another wire's end, and ``weft audit`` holds it so. A
diffusion input has no such rule; its pin is its li1 and its own met1 track.

A gate net that also has contact columns may take a dogleg. Its pad stays on the channel track, and a short
met1 wire there runs from the pad to one of the net's own columns, the joint. The joint's li1 covers the
channel segment as well as the segments of the net's own track, which is then neither the channel track nor
none, so li1 carries the net from one track to the other and no vertical met1 is drawn. The dogleg keeps m1.2
from every other net's met1 on the channel track and the pin access of every input pad, and it spans two half
sites at least (m1.6). We built it because the XNOR and the XOR have no placement without one (Results,
below). Their select's complement BB drives gates, so it has a pad, and its diffusion sits in the inverter
under B, so it reaches its pad only on the channel track. The data input A also drives the inverter that makes
AB, and its diffusion sits in the transmission gate whose nfet stands under B and whose pfet under BB. Both
wires would then run on the channel track across the border between the columns of B and BB, whatever the
column order. With a dogleg, A leaves the channel track at its first column and crosses on a track of its own.

We also tried, on the working tree of this change, a general second track for every net whose diffusion stands
under two gate nets, with each piece of the net on either track. It gave the XNOR and the XOR the same 10
sites and took more than twice the solver time, so we keep the dogleg of a pad alone.

The drawing shows case_cmux, Y = P ? CI : A, at 6 sites. Its nfets stand in tier 1 and its pfets in tier 2. CI
changes sides between the rows, so its column at the third site edge stands in tier 2 and passes down through
the channel and tiers 1 and 0 to its via on track 2. A's column at the fifth edge passes up from tier 1 to
track 8 in the same way. The pads of P and PB sit at the first and fourth site edges, and no met1 runs on the
channel track, so both stay open from above. ``make drawings`` writes it from the placement that the widening
loop gives (Magic's GDS, then KLayout's ``-zz`` run of scripts/draw_cell.py with the kit's layer colours).

.. image:: case_cmux.png
   :alt: case_cmux at 6 sites

Placer model
------------

``weft model`` writes one integer linear model from the CDL within a search bound on the width, as SMT-LIB2
for z3 and in OR-Tools' LP form. Its decision variables are each device's tier, column and flip, the segments
of each contact column, the position of each gate net's poly contact, and each signal net's track. Its
constraints keep one device a slot, one net a shared contact column, the diffusion break, the outer-tier
alignment, one run of segments a column and one net a segment, the supply columns clear down to their rails,
li1 spacing between a poly contact and other nets' columns in the channel (li.3), poly spacing between gate
nets (poly.2), met1 spacing between wires on one track (m1.2), a wire over two positions at least (m1.6), the
doglegs with their joints and spacing, and the pin access of input pads. Each constraint carries a name that
starts with its family, such as ``padspace_`` or ``lione_``, and each family is one function of the model's
builder in src/place/model.cpp. The builder calls them in a fixed order, because the order of variables and
rows fixes the written model and so the work each solver does.

Net names go into variable names. Neither the LP reader nor SMT-LIB's plain symbols take ``#``, which Magic's
extraction writes into net names, so the model writes it as ``_hash`` and refuses a cell in which two nets
would meet in one name. The checker undoes the same encoding with its own code and refuses such a cell too.

The objective ranks width first, then diffusion islands, then wire length (met1 spans and doglegs, poly bars
and li1 segments), and ends in a tie-break that orders the placements of the devices in CDL order, then the
contact positions, the tracks and the joints of doglegs. Both solvers minimise these levels one after the
other: z3 takes them as lexicographic objectives, and the LP carries the first as its objective and each later
one as a row named ``level_K`` whose bound never binds, which the runner minimises in turn while it holds the
levels before at their optimum. No weights are needed, so the objective does not grow with the cell, and both
solvers report the same vector of level values. Because li1 segments count as wire, each column of the answer
covers just the run that the rule above draws.

The width bound is a search bound, not a rule. ``weft bound`` computes the least width that the device
columns and gate pads allow. A column holds at most two devices of a kind, both with one gate net, and the
pads need three half sites between them inside the cell, so the bound is the larger of the column count plus
two and the width that holds the pads, and at least 3 sites.

Runner and checker
------------------

runner/wc_solve.py feeds one model to one solver with seed 1, one thread and a count limit (z3's rlimit of
50,000,000, or 2,000,000 CP-SAT conflicts for each level). It writes a solution file only for a proven optimum
and exits 0. A model with no solution exits 2. When the model has a ``width`` variable the runner then reports
"no placement within N sites", with N the upper bound of ``width``, and otherwise that the model is
infeasible. Unknown, a limit reached or an answer it cannot read exits 3, and a solver it cannot run exits 4.
The solution file's header names the work the solver used.

scripts/place.sh places one cell. It starts at ``weft bound``, writes the model at that bound and runs the
runner with CP-SAT. On exit 2 it widens the bound by one site and tries again, up to a stated number of
steps (8 unless given). Each attempt prints the runner's report line. When the steps run out, the cell is
refused with a message that names the last bound, the steps and the lower bound, and no solution is left.
Any other exit of the runner stops the loop with that code. ``make`` builds a placed cell's layout from this
loop's answer, and ``build/place/CELL.z3.sol`` runs z3 on the SMT-LIB model that the loop left at the
placing bound as a cross-check. z3 cross-checks every cell whose model at its placing bound has fewer than
500 constraints, and must return the same levels and the same placement. That holds wc_inv_2 alone. z3
took 120 s on case_nand2 and gave no answer in 15 minutes on case_tg, in one-off runs on commit 355daba of
this change, whose models had no pin-access rows yet, and none in 25 minutes on wc_cmux_tg at its placing
bound in a one-off run on the working tree of this change, so the cells above the size are a listed miss on
signoff/pending (brief:place:z3_time). tests/place/test_solvers.py holds each placer test case above the
size at its lower bound, where its model is smallest, and each placed TG cell above it at its placing bound.
For every placed cell the same test gives z3 the answer of CP-SAT with every variable fixed, and z3 must
find it a model of the SMT-LIB file with the same level values. That shows that both writers state the same
constraints and objective at that answer. z3 does not search for the optimum there.

``make cells`` prints the runner's work on each placed cell, the conflicts it used against its limit, when
the checker proves the cell. tests/place/test_solvers.py reads the same line and fails a cell that uses more
than a tenth of the limit, so a cell that nears its limit is seen before the runner stops on it.

The checker (``weft check``, src/check) shares no code with the model. It reads the CDL and the solution,
rebuilds the diffusion, li1, poly and met1 shapes from the template, and proves that each device stands once
in a slot of its kind, that shared diffusion joins one net, that the shapes meet difftap.3, li.3, poly.2,
poly.4, licon.14, m1.2 and m1.6, that every via lands on its own net, that each net is one piece with no short,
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

A ``dogleg_`` claim joins its net's pad to the named column edge on the channel track. The checker adds the
channel segment to that column, draws the dogleg's met1 and its two vias among the other shapes, and leaves
the pad off the net's own track. It refuses two doglegs of one net, a dogleg of a net with no pad, one at an
edge where the net has no column, and one whose net has no track of its own or has the channel track. A
solution written before doglegs has no such claims, and the checker and the layout writer read it as before.

Results
-------

The figures below come from ``make test``, ``make cells`` and ``signoff run signoff/carry.toml`` in .ci/run
on the commit that adds this note. Each model is the one at the cell's placing bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Sites
     - Area (um2)
     - Model
     - z3 work
     - CP-SAT work
   * - wc_xnor2_tg
     - 8
     - 10
     - 25.024
     - 998 variables, 7,550 constraints
     - above the size, not run
     - 10,705 conflicts over 21 levels
   * - wc_cmux_tg
     - 4
     - 6
     - 15.0144
     - 352 variables, 1,902 constraints
     - above the size, not run
     - 569 conflicts over 14 levels
   * - wc_xor2_tg
     - 8
     - 10
     - 25.024
     - 998 variables, 7,550 constraints
     - above the size, not run
     - 9,306 conflicts over 21 levels
   * - wc_inv_2
     - 4
     - 3
     - 7.5072
     - 99 variables, 344 constraints
     - rlimit-count 292,856
     - 2 conflicts over 10 levels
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

wc_cmux_tg places as case_cmux does, at 6 sites with its nfets in tier 1 and its pfets in tier 2, and none
fits at 4 or 5. A one-off run of its model at 6 sites with tiers 0 and 3 closed, on the working tree of this
change, also found a placement, so the second tiers do not narrow it.

The XNOR and the XOR are two inverters and two transmission gates each. B selects, A and AB = !A are the data,
and the inverter under B makes the select's complement BB. In a column, both inner tiers carry one gate net,
and the two devices of a transmission gate have opposite gates, so the gates of B and BB alternate in
different orders in the nfet and the pfet rows. Their columns then stand apart, with diffusion breaks between
them. Both cells place at 10 sites, and none fits at 5 to 9. The XNOR puts MN1 in tier 0 under MN2, both gated
by B, and takes a dogleg for A (pad at half site 2, joint at column edge 4) and one for BB (pad at half site
16, joint at column edge 6). In one-off runs of the model of commit fe2e46b, which has no doglegs, neither
cell placed within 20 sites. On one tier a half both take 12 sites and find no placement within 11
(tests/place/test_tiers.py), so the second tiers save 2 sites each.

The table below sets each central cell beside the kit cell of the same function, from our LEF and the
signoff lvs figure CELL.area_um2, and from the kit's LEF and CDL (sky130_fd_sc_hd, transistors counted
with their m). Our rows are 5.44 um tall, twice the kit's 2.72 um. The kit's mux2_1 makes its own select's
complement and buffers its output, where wc_cmux_tg takes both selects and drives through its gates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Area (um2)
     - Devices
     - Kit cell
     - Width (um)
     - Area (um2)
     - Devices
     - Area ratio
   * - wc_xnor2_tg
     - 4.60
     - 25.024
     - 8
     - xnor2_1
     - 3.22
     - 8.7584
     - 10
     - 2.86
   * - wc_cmux_tg
     - 2.76
     - 15.0144
     - 4
     - mux2_1
     - 4.14
     - 11.2608
     - 12
     - 1.33
   * - wc_xor2_tg
     - 4.60
     - 25.024
     - 8
     - xor2_1
     - 3.22
     - 8.7584
     - 10
     - 2.86
   * - wc_inv_2
     - 1.38
     - 7.5072
     - 4
     - inv_2
     - 1.38
     - 3.7536
     - 4
     - 2.00

The five leaf cells abutted (wc_tap, wc_xnor2_tg, wc_inv_2, wc_cmux_tg, wc_xor2_tg) take 1 + 10 + 3 + 6 +
10 = 30 sites, 75.07 um2. That is wider than the 17 to 19 sites that design review R7 estimated for one nfet
row and one pfet row, and than the 20 sites that W5 restated with XNOR and XOR cells of 5 sites each. The
slices add a restoring inverter, and the complement slice another for A_N, so they take 33 and 36 sites,
and wc_carry8 stays well above the specification's 166 um2 for eight sky130_fd_sc_hd__fa_1
(doc/slices.rst, Results). The block_area row stays on signoff/pending.

The placer test cells in tests/cases/place check the parts that wc_inv_2 leaves unused. In ``make test``
the widening loop places each one with CP-SAT, the checker proves it, and tests/place/test_cases.py prints
its width. The widths below come from that run on the commit that adds this note. A site is 2.5024 um2 here,
twice the kit's, because our rows are 5.44 um tall, so the last column compares areas with the kit cell of
the same function where there is one.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - Lower bound (sites)
     - Sites
     - Area against the kit
   * - case_nand2, two-input NAND
     - 4
     - 4
     - 5
     - 3.3 times nand2_1
   * - case_nand3, three-input NAND
     - 6
     - 5
     - 6
     - 3.0 times nand3_1
   * - case_nand3_narrow, the NAND3 with its middle nfet at 0.42 um
     - 6
     - 5
     - 9
     -
   * - case_nand3_narrow_pfet, the NAND3 with its middle pfet at 0.64 um
     - 6
     - 5
     - 7
     -
   * - case_inv_nand2, Y = !A beside Z = !(A & B), two outputs sharing A
     - 6
     - 4
     - 6
     -
   * - case_buffer_extracted_names, a buffer whose inner net is named ``a_38_n19#``
     - 4
     - 4
     - 6
     - 4.0 times buf_1
   * - case_tg, a bare TG with P and PB as ports
     - 2
     - 4
     - 5
     -
   * - case_cmux, Y = P ? CI : A
     - 4
     - 4
     - 6
     -
   * - case_tg_inverter, a TG with the inverter that makes its PB
     - 4
     - 4
     - 6
     -
   * - case_mux2i, inverting static mux with its select inverter
     - 10
     - 8
     - 10
     - 2.5 times mux2i_1
   * - case_mux2, static mux with its select and output inverters
     - 12
     - 8
     - 13
     - 2.9 times mux2_1

The rows of case_nand3_narrow, case_nand3_narrow_pfet and case_inv_nand2 come from the same test on the
commit that adds them. The two narrow cases are the only ones with a device below its tier's full width.
With MN1 narrow, the stack of three nfets cannot share diffusion, and MN1 stands as its own island with a
diffusion break on each side, so the cell takes 9 sites. With MP1 narrow, MP1 stands alone at one end of
the pfet row, MP0 and MP2 share their diffusion, and the cell takes 7. The checker's test holds both narrow
netlists against the full-width NAND3's placement and refuses each for poly.4 beside both neighbours.
case_inv_nand2 has two outputs that share input A, and its placement must keep each output in one piece.

The bare TG finds no placement at 4 sites, so it takes one widening step (tests/place/test_widening.py),
and it comes out at 5 with neither pad under another net's met1. case_mux2 found no placement within 16
sites before the template had doglegs. Its inner net YB drives the output inverter's gates, so it has a pad,
and no column of YB can stand beside that pad, because every device with a YB terminal has an input gate in
the inner tier next to it. YB therefore met its pad only on the channel track, and that wire spanned YB's
drains, which stand beside gates of A0, A1 and S, whose pads must keep two half sites off it. With a dogleg
YB leaves the channel track at its column on edge 9, and the cell places at 13 sites, after the loop has
shown 8 to 12 empty. Its final step takes most of the case's time in ``make test``. The whole loop took 756 s
in a one-off run on the working tree of this change.

Two cases hold the limit of the tracks. case_four_tgs has four transmission gates on one select pair, and all
of its eight data and output nets but one must cross between the columns under P and those under PB on met1.
tests/place/test_tracks.py finds no placement for it within 14 sites, and the runner leaves no solution, while
the same model without the spacing of two nets on one track places, and so does case_three_tgs, the same
cell with three gates. A solution that puts a net on track 16 or on an odd track is refused by the checker.

The layouts of case_tg, case_cmux, case_tg_inverter, case_mux2i, case_nand2 and the buffer also went through
signoff's drc, lvs, pex, lef and original checks beside wc_tap and wc_inv_2 in a one-off configuration
outside this repository, on commit 50e6aa0, and passed. CI does not repeat that run. Its abutment check
failed where two rows meet, which led to the tap's edge strips (Cell template, above).

We ran four one-off probes on copies outside this repository, of commit fde9207 before the repair and of
commit 6319ceb after it. The first two are ``signoff run COPY --only CHECKS`` on a copy of
signoff/carry.toml that adds test cases as row cells, each with a ``[[cell]]`` entry naming its CDL in
tests/cases/place. The widening loop, ``weft layout`` and scripts/mag2lef.tcl built their views. The other
two place three rows that share both rails and turn the middle row (MX) through every site offset of a
pattern with taps in runs of one to three sites between the cells. They check each array with the kit's
deck: ``klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=array.gds -rd
feol=true -rd beol=true``.

.. list-table::
   :header-rows: 1

   * - Probe
     - Before (fde9207)
     - After (6319ceb)
   * - case_cmux beside wc_inv_2 and wc_tap, ``--only abutment,drc``
     - drc passes, abutment fails on 2 nsdm.1 and 2 nsdm.2, first where two case_cmux meet a wc_tap at a
       ground rail
     - ``SIGNOFF PARTIAL carry (not signed off): 2 passed``, drc 3 of 3 and abutment 1 of 1
   * - the seven placeable test cases beside wc_inv_2 and wc_tap, ``--only abutment,drc,lvs,lef``
     - drc, lvs and lef pass, abutment fails on 2 nsdm.1, 2 nsdm.2, 4 psdm.1 and 4 psdm.2
     - ``SIGNOFF PARTIAL carry (not signed off): 4 passed``
   * - three-row arrays of wc_inv_2, case_cmux and wc_tap, 39 offsets of a 39-site pattern, kit's deck
     - 480 errors, 120 each of nsdm.1, nsdm.2, psdm.1 and psdm.2
     - no errors
   * - three-row arrays of wc_inv_2 and wc_tap alone, 15 offsets of a 15-site pattern, kit's deck
     - 120 errors, 30 each of nsdm.1, nsdm.2, psdm.1 and psdm.2
     - no errors

The last row shows that our own pair had the fault too. signoff's abutment check of wc_inv_2 and wc_tap,
which CI runs, passed on commit fde9207 all the same, so its array does not hold that arrangement. The
guard in CI came with wc_cmux_tg, whose abutment beside wc_tap failed in the first probe. It is now a
library cell, and the row brief:abutment:implant_corners is off signoff/pending.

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
   * - the rule of one net a li1 segment dropped from the model
     - tests/faults/drop_segment_exclusivity.patch
     - the checker on case_tg (a short between A and Y), in tests/faults/test_faults.py
   * - the pin-access rule dropped from the model
     - tests/faults/drop_pin_access.patch
     - the checker on case_mux2i (SB's dogleg over the pads of A0, A1 and S, at 9 sites against 10), in
       tests/faults/test_faults.py

The two wiring faults are not among signoff's fault runs on the library, and only the placer test cases carry
them.
