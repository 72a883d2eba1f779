Slices and the block
====================

This note explains how the leaf cells become bit slices and how eight slices and a driver slice stack by
abutment into wc_carry8, the carry path of an 8-bit ripple-carry adder. Every cell in a slice is the same
signed-off leaf cell that a row uses, and no layout is drawn by hand.

The slices
----------

The logical-effort module picks k = 1 (doc/logical_effort.rst), so every bit restores its carry and the
senses alternate. le/carry_path.txt lists bit 0 true, bit 1 complement and so on, each restoring, and a
driver of two stages. That needs two bit slices and the driver slice.

.. list-table::
   :header-rows: 1

   * - Slice
     - Bits
     - Function
     - Cells, left to right
     - Sites
   * - wc_slice_true
     - 0, 2, 4, 6
     - CO = !(P ? CI : A), S = P ^ CI
     - wc_cmux_tg, wc_inv_2 (restoring), wc_tap, wc_inv_2 (P from PB), wc_xnor2_tg, wc_xor2_tg
     - 33
   * - wc_slice_complement
     - 1, 3, 5, 7
     - CO = !(P ? CI : A_N), S = PB ^ CI, with CI and A_N complemented
     - wc_cmux_tg, wc_inv_2 (restoring), wc_tap, wc_inv_2 (P from PB), wc_inv_2 (A_N from A), wc_xnor2_tg,
       wc_xor2_tg
     - 36
   * - wc_slice_driver
     - above bit 7
     - CO = CI through two wc_inv_2
     - wc_tap, wc_inv_2, wc_inv_2
     - 7

In both bit slices P = A ^ B comes from the XNOR's PB through an inverter, and the sum cell takes the carry
on its data input A and the select on B. The complement slice makes A_N for the cmux with its own inverter,
so its carry-select picks the complement of what the true slice picks. The tap stands third from the left in each
bit slice, so no diffusion lies more than 12 um from it.

A slice is described in slices/NAME.slice. Each ``cell`` line places the next leaf cell against the one
before. Each ``net`` line names the leaf pins on a net, each as ``INSTANCE.PIN@COLUMN/TRACK``, where the
column counts half sites from the slice's left edge and the track is one of the 16. At each of these points
the slice writer (``weft slice``, src/slice) drops a via stack onto the pin: an mcon where the pin has li1
alone, then a via1 on a met1 pad. A net of several columns takes met2 from each via up or down to its row,
a met3 track given on the ``net`` line, and met3 along the row joins the columns. A port net keeps a met2
pin on its port column, which must be a site centre (x = 0.23 + 0.46j um). The leaf cells use met1 on the
even tracks and nothing above it, so met2 and met3 are free over them, and the slice's met1 is only the pads
under its vias.

The carry
---------

The carry crosses every slice edge on met2 at the carry column, half site 4 (x = 0.92 um), over the cmux's
carry-in wire. Even bits stand R0 and odd bits MX, so a complement slice is drawn with CI at its top edge and
CO at its bottom. In wc_slice_true the carry-in drops from the bottom edge straight onto the cmux's CI wire
on track 2, the met1 jog of the plan, and the carry-out comes from the restoring inverter on met3 row 13 and
rises to the top edge. wc_slice_complement takes the carry-in from its top edge along met3 row 13 and
reaches the cmux through its CI column, and the carry-out leaves on row 1 and falls to the bottom edge. So
the carry joins the cmux on met3 rows as well as on met1, and the two segments at the carry column never
share a span. Apart from the rails, the n-well and the taps, the carry is the only shape that reaches a
horizontal edge.

The sum cell takes the carry on its data input A, so each carry node also carries its bit's S load through a
transmission gate, and the carry slows as that load grows.

The block
---------

``weft block`` stacks the slices that le/carry_path.txt asks for, bit i on bit i - 1 with odd bits MX, and
puts the driver slice R0 above bit 7, where it shares bit 7's ground rail. Each pair of bits shares a power
rail and one n-well, and each slice holds its own tap. The block's ports are met2 pins that the block draws
again at the top level over the slices' own.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Place
   * - A[7:0], B[7:0]
     - input
     - met2
     - inside slice i, on site centres
   * - S[7:0]
     - output
     - met2
     - inside slice i
   * - CI
     - input
     - met2
     - bottom edge of bit 0, carry column
   * - CO
     - output
     - met2
     - top edge of the driver slice, carry column
   * - VGND, VPWR
     - supply
     - met1
     - rails, five pieces of each

The rails of different slices meet only where two slices share one, so wc_carry8 has five pieces of VGND and
five of VPWR, and the pair has two of VGND. Their [[cell]] entries in signoff/carry.toml list them as
joined, which signoff takes as joined by the level above. No strap of our own joins them yet, and that stands
on signoff/pending.

Generator checks
----------------

The slice writer and the block generator refuse, each with the file and a message:

- a description that is missing, garbled, or names an unknown key, instance, pin or column;
- a leaf signal pin on no net or on two nets, and an access where the pin has neither li1 nor met1;
- a slice without wc_tap;
- a diffusion more than 15 um from a tap of its own n-well (p-diffusion to n-tap, n-diffusion to p-tap),
  in each slice and again over the stacked block;
- met2 of a non-carry net within 0.14 um of a slice's top or bottom edge, or met3 within 0.15 um, so A, B
  and S stay inside their slice and two mirrored slices keep met3's spacing;
- two shapes of met1, met2 or met3 closer than their spacing, ours or the leaf cells' met1;
- a carry path whose inversions from CI to CO differ from the slice's stated restoring, a bit whose carry
  sense differs from what the bit below hands it, and a CO that leaves complemented, every inversion from CI
  to CO counted, the driver's included;
- a carry column that differs between two slices.

tests/unit/test_slice.cpp holds each check with a case just past its limit and one just inside it, the
farthest diffusion with unequal distances in both orders, and wc_slice_true's CDL against
tests/cases/slice/wc_slice_true.cdl, written from the description's net lines.

The netlists
------------

The CDL of each slice and of the blocks comes from the descriptions through src/slice/netlist.cpp, which
shares no code with the layout writer beyond the description reader. A slice's CDL instantiates its leaf
cells with VNB on VGND and VPB on VPWR, and the block's CDL instantiates the slices, its carry nodes named
carry1 to carry8. signoff's lvs holds each layout to its CDL. The files are in cdl/, copied there by ``make
views``, and sign-off holds them equal to a fresh build.

Results
-------

The figures come from ``signoff run signoff/carry.toml`` in .ci/run on the commit that adds this note. Area
is signoff's CELL.area_um2, which takes the n-well's overhang as well, and wiring is its extracted wiring
capacitance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
     - Wiring (fF)
   * - wc_slice_true
     - 15.18 x 5.44
     - 92.115
     - 28
     - 27.58
   * - wc_slice_complement
     - 16.56 x 5.44
     - 100.28
     - 32
     - 29.28
   * - wc_slice_driver
     - 3.22 x 5.44
     - 21.312
     - 8
     - 4.80
   * - wc_slice_pair
     - 16.56 x 10.88
     - 192.44
     - 60
     - 53.13
   * - wc_carry8
     - 16.56 x 48.96
     - 837.51
     - 248
     - 215.4

drc, lvs, pex and lef pass for all five. wc_carry8 takes five times the specification's 166 um2 for eight
sky130_fd_sc_hd__fa_1, so the block_area row stays on signoff/pending.

The pair bench (bench/pair.sp) drives wc_slice_pair, bits 0 and 1 abutted, through all 32 vectors of A[1:0],
B[1:0] and CI, and samples S[1:0] and CO 0.2 ns before each next vector. An output counts as wrong unless it
lies within 10 % of the supply from the rail that A + B + CI asks for. It applies 32 vectors with no wrong
output at tt and at ss.

Two planted faults guard the slices. cmux_inputs_swapped swaps the CI and A_N inputs of the cmux in
wc_slice_complement's description, so layout and CDL still agree and the pair bench finds 16 wrong outputs
at tt. carry_cut stops each slice's carry-in 0.2 um short of its edge, so each slice still matches its CDL
while wc_carry8 splits at every carry node, and lvs fails.

.. figure:: wc_slice_true.png

   wc_slice_true, with its met2 and met3 wiring over the leaf cells.

.. figure:: wc_carry8.png

   wc_carry8: eight slices, odd ones MX, and the driver slice at the top left.

``make pictures`` draws both from Magic's GDS with KLayout's ``-zz`` run of scripts/draw_cell.py, in the
kit's layer colours.
