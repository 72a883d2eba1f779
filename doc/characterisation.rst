Characterisation
================

We characterise the four cells with logic, wc_inv_2, wc_xnor2_tg, wc_xor2_tg and wc_cmux_tg, at the
specification's corners tt (1.8 V, 25 C) and ss (1.6 V, 100 C). The characteriser is C++ in src/char. It
simulates the netlist that ``signoff extract`` writes from each layout (build/extracted/NAME.spice), with the
kit's combined device models, the same ones that signoff simulates. `make characterise` runs it, and
`make views` copies its Liberty, Verilog and datasheets into the repository.

Design
------

What we simulate of each cell is written in char/NAME.char: its output and function, the input pairs that
switch together, and its arcs. An arc is an input, the output, a sense and an optional ``when`` condition.
wc_xnor2_tg and wc_xor2_tg have two arcs an input, one for each level of the other input, and wc_cmux_tg has
one each for CI and A and two for P. PB is P's complement, so it ramps with P in every run and has no arc of
its own. The characteriser refuses a description whose function does not switch with the stated sense in
every side state that the condition allows.

char/grid.txt holds the 7 x 7 grid, input slews of 10 ps to 1.2 ns and loads of 0.5 fF to 150 fF. It also
names the fit's slew and loads, the held-out load and the point that the Verilog delays take.

One ngspice process handles one cell, job and corner, each in its own folder under build/char/CORNER/NAME/,
on one thread. A job is one arc, the input capacitances, or the leakage of every input state.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Job
     - What the deck does
   * - arcN
     - For each side state that the arc allows, and each input edge, it steps through the 49 grid points. A
       new side state is a change of parameters and takes a reset, while a grid point only alters the load
       capacitor and the input ramp, so the models load once and each of the 98 or 196 transients reuses
       them. The input is a straight ramp whose 20 to 80 % time is the slew. Each point measures the 50 %
       delay to the output's last crossing, the 20 to 80 % output slew, the charge from VPWR and VPB less
       their current at the start, and the output level at the end.
   * - capacitance
     - Each input that switches on its own ramps at the fit slew, with its complement riding along, in every
       side state and both edges, with the output on the grid's smallest load. The capacitance is the charge
       from the input's source over the swing, less its current at the start, and the Liberty takes the
       largest. No pin of these cells is bidirectional.
   * - leakage
     - One operating point over a copy of the cell for each legal input state, at a gmin of 1e-15 S. The
       power is summed over every source, the inputs too (design review W4), and the supplies' share is
       printed beside it.

The log reader (src/char/measure.cpp) refuses a whole log for an ngspice error or failed measure, a result
line that does not parse, a point given twice or missing, and an output that ends more than 10 % of the
supply from its rail. `weft liberty` then writes one library a corner. A delay or slew table of an arc is the
slowest side state at each point. The internal energy is the supplies' energy less the load's C V^2 in the
share of its charge that the supplies gave, so a transmission gate's data input, which charges the load
itself, is not charged for it. leakage_power is given for every state, and cell_leakage_power is their
mean. The writer refuses a NaN, a negative delay, slew, capacitance or leakage, and an index that does not
increase. Every-state leakage is refused above 4 inputs that switch on their own (design review W1), so a
wider cell must list its states.

From the committed Liberty, `weft specify` adds a specify block to each hand-written model cells/NAME.v,
with one path a timing group, conditional where the group has a ``when``, at the tt tables' point of
char/grid.txt. `weft fit` fits d = tau (g h + p) to each input along the fit loads at the fit slew, with h
the load over the input's capacitance, and predicts the held-out load. `weft datasheet` writes
datasheets/NAME.md with the fits, the leakage of every state and the kit counterpart's leakage and input
capacitance, which come from the same capacitance and leakage jobs run on the kit cell's extracted netlist
(char/kit/).

A planted fault, tests/faults/cmux_arc_dropped.patch, drops the arc from P that makes Y fall from
char/wc_cmux_tg.char. signoff's liberty check then finds two arcs of wc_cmux_tg missing at each corner (a
one-off run of `signoff run --only liberty` on a patched copy of the work tree of issue 10), and the fault's
entry in signoff/carry.toml holds that in every sign-off run.

The Liberty and the Verilog delays of wc_xnor2_tg, wc_xor2_tg and wc_cmux_tg hold for an ideal source on each
input. A real driver of a data input also charges the load on Y through the transmission gate, which Liberty
cannot express. So static timing of such a path is optimistic, and more so for a weak driver or a heavy load
(design review S1). PB has no arc, so the P arc of wc_cmux_tg holds only while PB switches with P.

Results
-------

These figures come from lib/wc_tt.lib and lib/wc_ss.lib and the fits that `make characterise` wrote on the
work tree of issue 10. Each cell's datasheet gives the rest.

.. list-table::
   :header-rows: 1

   * - Cell
     - Largest input capacitance, tt (fF)
     - Mean leakage over every source, tt / ss (pW)
     - Held-out error of the fit, tt / ss (%)
   * - wc_inv_2
     - 4.793
     - 504.6 / 2712
     - 4.160 / 1.326
   * - wc_xnor2_tg
     - 9.803
     - 1009 / 5427
     - 1.630 / 1.801
   * - wc_xor2_tg
     - 9.194
     - 1009 / 5427
     - 8.111 / 3.720
   * - wc_cmux_tg
     - 5.332
     - 253.5 / 1361
     - 5.169 / 4.536

The held-out error of the fit is taken on the slowest side state at each load, as the Liberty holds it. The
held-out bench below fits each side state and edge apart, so its worst figures differ.

Held-out load bench
-------------------

bench/heldout.sp checks that the linear delay model d = g h + p predicts a load it was not fitted to, for the
four central cells. It reads its grid from char/grid.txt. The input is a straight ramp at the fit slew (0.07 ns
from 20 % to 80 %, so 0.117 ns in all), starting from the DC state, and the load is a plain capacitor. A part is
one arc of char/NAME.char, in one side state that the arc's ``when`` allows, for one input edge; the four cells
have 30 parts between them. In wc_cmux_tg, PB ramps with P the other way and has no arc of its own. For each
part the deck simulates the 50 % to 50 % delay at the four fit loads (1.5, 4, 10 and 60 fF) and at the held-out
load (25 fF). It fits a straight line in the load by least squares to the four fit loads and predicts the
held-out delay. The error is \|predicted - simulated\| / simulated x 100. Each cell's figure,
``NAME_err_pct``, is its worst part, and every part's error is printed under its own name, such as
``wc_cmux_tg_ci_p1_a0_yrise_err_pct`` (CI to Y with P = 1 and A = 0, Y rising). The specification allows at
most 10 % at each corner. Any measure that finds nothing voids the run, and the deck then prints the
part's figure and its cell's as ``failed``. tests/bench/test_heldout.py runs the deck on stand-in cells
whose delays are known in closed form. It checks the fit, the worst part in either order, the parts against
the char files, and a missing measure.

The figures below come from ``taskset -c 2,3 signoff sim signoff/carry.toml heldout``, run on 2026-12-21 on
the extracted netlists of commit 5b280d9 plus the uncommitted work tree (among it this bench, char/ and the
characteriser in progress). The part named is the one that sets the figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt, 1.8 V, 25 C (%)
     - Part at tt
     - ss, 1.6 V, 100 C (%)
     - Part at ss
   * - wc_inv_2
     - 4.123
     - A to Y falling
     - 1.306
     - A to Y falling
   * - wc_xnor2_tg
     - 5.721
     - A to Y rising, B = 1
     - 4.432
     - A to Y rising, B = 1
   * - wc_xor2_tg
     - 5.708
     - A to Y rising, B = 0
     - 3.979
     - B to Y rising, A = 1
   * - wc_cmux_tg
     - 5.221
     - A to Y rising, P = 0 (either CI)
     - 4.573
     - A to Y rising, P = 0 (either CI)

All four cells meet 10 % at both corners. Apart from wc_xor2_tg at ss, each TG cell's worst part passes its
input through a transmission gate to a rising Y. Its delay rises 16 to 17 % more steeply per fF from 25 to
60 fF than from 10 to 25 fF at tt (8 to 9 % at ss), so the line drawn through the 60 fF point predicts too
much at 25 fF. In wc_inv_2 the line predicts too little. The delays run from 28 ps to 554 ps at tt and from
38 ps to 770 ps at ss.
Each run's stop time grows with the load, with room for three times the slowest arc, and a 1 ps step
moves no figure by more than 0.003 points against a 0.25 ps step. signoff sim took 56 s at tt and 52 s at ss,
each corner on its own.

Input capacitance of wc_inv_2 by hand
-------------------------------------

cells/wc_inv_2.cdl has two nfets of W = 0.65 um and two pfets of W = 1.00 um, all at L = 0.15 um, with every
gate on A. The extracted netlist build/extracted/wc_inv_2.spice has the same four devices.

Oxide capacitance. The kit's model of sky130_fd_pr__nfet_01v8 (the subcircuit of that name in the combined
continuous models_fet.spice, bin nshort_model.40 for W = 0.65 um and L = 0.15 um) gives toxe = 4.148 nm.
The kit's model of sky130_fd_pr__pfet_01v8 (bin pshort_model.32 for W = 1.0 um) gives toxe = 4.23 nm, and
both give epsrox = 3.9. The kit's libs.ref models, sky130_fd_pr__nfet_01v8__tt.pm3.spice and
sky130_fd_pr__pfet_01v8__tt.pm3.spice, give the same thicknesses.

- eps_ox = 3.9 x 8.8542e-12 F/m = 3.4531e-11 F/m
- Cox of the nfet = 3.4531e-11 / 4.148e-9 m = 8.3248e-3 F/m2 = 8.3248 fF/um2
- Cox of the pfet = 3.4531e-11 / 4.23e-9 m = 8.1634e-3 F/m2 = 8.1634 fF/um2
- nfet gate area = 2 x 0.65 um x 0.15 um = 0.195 um2, so 0.195 x 8.3248 = 1.6233 fF
- pfet gate area = 2 x 1.00 um x 0.15 um = 0.300 um2, so 0.300 x 8.1634 = 2.4490 fF
- oxide over the channels: 1.6233 + 2.4490 = 4.0724 fF

Overlap capacitance. The same bins give cgso = cgdo = 2.449068e-10 F/m for the nfet and 5.248925e-11 F/m for
the pfet, divided by sw_func_tox_lv_ratio, which is 1 at tt. 1 F/m is 1e9 fF/um.

- nfet: (0.24491 + 0.24491) fF/um x 2 x 0.65 um = 0.48981 x 1.3 = 0.6368 fF
- pfet: (0.05249 + 0.05249) fF/um x 2 x 1.00 um = 0.10498 x 2.0 = 0.2100 fF
- overlap: 0.6368 + 0.2100 = 0.8468 fF

Wiring on A. The extracted netlist has five capacitors on A:

- Cw0 A to VGND 0.04909 fF, Cw1 A to VNB 0.17834 fF, Cw2 A to VPB 0.08965 fF, Cw3 A to VPWR 0.05014 fF and
  Cw4 A to Y 0.06777 fF
- wiring: 0.04909 + 0.17834 + 0.08965 + 0.05014 + 0.06777 = 0.4350 fF

Sum: 4.0724 + 0.8468 + 0.4350 = 5.354 fF.

.. list-table::
   :header-rows: 1

   * - Source
     - C_in of A (fF)
     - Against the measure
   * - signoff's arcs measure, charge over swing in ngspice at tt (a probe run of its arcs check on a
       hand-written trial Liberty, 2026-12-21, on 5b280d9)
     - 4.784 to 4.788
     - 1
   * - the characteriser's capacitance job, lib/wc_tt.lib (the largest over both edges)
     - 4.793
     - 1.00
   * - this hand sum: oxide, overlap and wiring
     - 5.354
     - 1.12
   * - the logical-effort module, datasheets/wc_inv_2.hand (no overlap and no wiring)
     - 3.8272
     - 0.80

The hand sum is 12 % above the measure. It counts the full oxide capacitance over the drawn gate area for
the whole swing. In the model, each device's channel is there for only part of the swing, the nfet's
capacitance length is L - 2 dlc = 0.130 um (the pfet's 0.156 um), and BSIM4's capacitance model 2 puts the
channel charge a little below the oxide. Those effects lower the measure. The Miller effect works the other
way: Y swings against A, so the gate-drain overlaps and Cw4 see twice the swing, and counting them twice
would give 5.845 fF, 22 % above. The small terms left out are the fringe cf and the pfet's cgsl and cgdl,
about 0.09 fF together. The module's 3.8272 fF leaves out the 1.28 fF of overlap and wiring, and is 20 % below.

The hand sum is close enough to catch a factor of 2. A measure off by a factor of 2 would read 9.57 or
2.39 fF, 1.79 or 0.45 times the hand sum, where the two now differ by 1.12 times. That is inside the square
root of 2 (1.41) that lies halfway, on a ratio scale, between a value and its double. It is also inside the
factor of 1.35 that signoff's arcs check allows for a pin capacitance. The module's figure, at 0.80 times,
would catch a factor of 2 as well.

Delay of wc_inv_2 against an RC estimate
----------------------------------------

We check one Liberty entry of each edge against the step response of an RC stage. At the smallest input
slew, 10 ps, and the 60 fF load, lib/wc_tt.lib gives cell_fall 109.0 ps and cell_rise 182.8 ps for A to Y.
The device figures of le/devices.txt give r_n = 2.79016 and r_p = 7.37724 kOhm um, so the two nfets of
1.3 um pull down through 2.146 kOhm and the two pfets of 2.0 um pull up through 3.689 kOhm. The load on Y is
60 fF, the drains' 1.962 fF of datasheets/wc_inv_2.hand, and 0.603 fF of extracted wiring on Y, 62.57 fF in
all.

.. list-table::
   :header-rows: 1

   * - Edge of Y
     - ln 2 R C (ps)
     - Liberty (ps)
     - Liberty over estimate
   * - falling
     - 0.693 x 2.146 kOhm x 62.57 fF = 93.1
     - 109.0
     - 1.17
   * - rising
     - 0.693 x 3.689 kOhm x 62.57 fF = 160.0
     - 182.8
     - 1.14

Both lie within 17 % of the estimate, so a factor of 2 would show. The rising edge is the slower by 1.72 in the
estimate and 1.68 in the Liberty, so a swapped edge would show too.

Run time
--------

`make -j2 characterise` took 114 s on 2 cores (taskset 0,1) from an empty build/char, build/lib and
build/extracted, on the work tree of issue 10. That covers the extraction, the 21 runs of each corner (13 arcs, and the capacitance and
leakage of four cells), the kit's 16 runs, the fits, the Verilog and the datasheets. .ci/run prints it as the
characterise stage, which took 138 s on 2 cores in a whole run of .ci/run on a clean clone of d367683. In the
same run signoff's arcs check took 167 s and its logic check 436 s.
