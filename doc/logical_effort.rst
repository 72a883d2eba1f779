Sizing the carry path
=====================

This note explains how we size the carry path of wc_carry8 by the method of the lecture "Path delay
optimization", and what the sizing gives today. The logical-effort module in src/le computes g and p of every
cell input from its CDL widths, sizes paths backward from their load, chooses the tapered buffer's stage
count, and picks k, the number of transmission-gate (TG) stages between restoring inverters, from an Elmore
model of the chain. ``weft effort le/carry.params CELL.cdl`` prints g and p of a cell. ``weft le
le/carry.params OUT`` writes the carry path's sizing, which ``make views`` commits as le/carry_path.txt for
the slice descriptions to read. Sign-off holds both le/carry_path.txt and le/devices.txt equal to a fresh
build.

Device figures
--------------

The lecture turns widths into resistances and capacitances with two device figures, and takes a pfet twice
as resistive as an nfet of the same width. We take both from the kit's tt models instead. le/devices.spice
runs one ngspice deck on a 1 um wide nfet_01v8 and pfet_01v8 (L = 0.15 um, 0.28 um of diffusion on each
side, as our template draws it) at 25 C and 1.8 V. ``make build/le/devices.txt`` runs it in its own folder,
and every figure below comes from the le/devices.txt that it wrote.

.. list-table::
   :header-rows: 1

   * - Figure
     - nfet
     - pfet
     - How
   * - Effective resistance (kohm um)
     - 2.790
     - 7.377
     - mean of V/I at Vds = 1.8 V and 0.9 V with the gate on
   * - Gate capacitance (fF/um)
     - 1.257
     - 1.096
     - gate charge over a full swing, divided by 1.8 V
   * - Drain capacitance (fF/um)
     - 0.726
     - 0.509
     - drain charge over a full swing with the device off

The width ratio for equal resistance, which the lecture calls the mobility ratio and takes as 2, is the
ratio of these resistances, 2.644. The reference inverter has an nfet of 1 um and a pfet of 2.644 um. Its
p_inv is 0.499, and the delay unit tau, ln 2 times R C of that inverter driving a copy of itself, is 8.04 ps.

The same deck checks tau against a second simulation. A fanout-of-four stage driven by a 1 ps edge takes
1.10 times tau (4 + p_inv). In a chain of fanout-of-four stages, where each input edge is as slow as the
stage before makes it, the stage takes 1.78 times the hand figure. The step-input resistance leaves out the
input slew, so absolute delays from these figures are low by that much in a real chain. Every resistance of
the chain scales alike, so the choice of k does not rest on it. The fit of d = gh + p from characterisation
replaces these figures once it exists.

g and p of a cell
-----------------

We follow the lecture's rules ("Logic gate propagation delay model", "Deciding on resistances/scaling",
"Parasitic capacitances"). For each output edge, the module walks every conducting path from the output to
the rail that the edge pulls to, or to an input pin, and sums the resistances of its devices. Devices of one
kind and one gate between the same two nets are fingers and add their widths. An nfet and a pfet between the
same two signal nets form a TG and count in parallel. Parallel devices on different gates count one at a
time. For an input, only the paths that it switches count, and the worst of them is the one with the
greatest delay at a fanout of four. Then g = R C_in / (R C)_inv and p = R C_out / (R C)_inv, where C_out is everything on the
output node. A cell whose pull-up and pull-down differ gets g and p for each edge, and the path sizing takes
their mean.

A TG data input is quoted for the composite stage "wc_inv_2 driving through the TG", as the lecture treats a
non-inverting gate ("Model for a non-inverting gate"). The input capacitance is that of wc_inv_2, the path
resistance adds the inverter's, and p adds the inverter charging its own drain and the data node. A TG's
select inputs see the data input's driver at the far end of the path. An input that reaches the output only
through a stage inside the cell, as in the lecture's AND gate, gets the inner stage's delay into its fixed
load added to p.

The unit tests hold the module to the lecture's figures with its devices (pfet twice the nfet's resistance,
p_inv = 1).

.. list-table::
   :header-rows: 1

   * - Lecture section
     - Case
     - Figures the test holds
   * - Solution 1 complex gate 1
     - tests/cases/le/complex_gate_1_solution_1.cdl
     - g of c1, c2, p1, p2 = 8/3, 5/3, 8/3, 7/3; p = 4
   * - Solution 2 complex gate 1
     - tests/cases/le/complex_gate_1_solution_2.cdl
     - g = 10/3, 6/3, 10/3, 5/3; p = 5
   * - Model for a non-inverting gate
     - tests/cases/le/and4.cdl
     - g = 1/2 and p = 9 for every input
   * - The tapered buffer
     - three stages, H = 64
     - h = 4, D = 15
   * - Clock tree task from latest exam
     - three NAND2 stages branching to four
     - f_opt = 32/3, D = 38, C_in 2C and 4C
   * - Improve delay by adding one inverter stage
     - the same with an inverter first
     - f_opt = 5.9, D = 30.6, C_in 5.9C, 6.5C and 7.2C

The lecture's schematic of complex gate 1 is a figure that its text copy leaves out, so the test cases use a
network, Y = !(p2 | c2 & (c1 | p1)), that gives every g and p each solution states.

wc_inv_2 by hand
----------------

datasheets/wc_inv_2.hand carries the hand calculation that the cell's datasheet will set beside the fitted
figures, and the unit test ``inverter_by_hand`` holds the module to it within 0.1 %. The pull-up of two
1.0 um pfets has 3.689 kohm and the pull-down of two 0.65 um nfets 2.146 kohm. C_in is 3.827 fF and C_out
1.962 fF.

.. list-table::
   :header-rows: 1

   * - Output edge
     - g
     - p
   * - rise
     - 1.217
     - 0.624
   * - fall
     - 0.708
     - 0.363
   * - mean
     - 0.963
     - 0.494

The pfet is narrower than the width ratio asks, so the rising edge is the slow one.

Path sizing and the tapered buffer
----------------------------------

``size_path`` takes the stages' g, p and branching efforts with the path's input and load capacitance. It
forms F = GHB, f_opt = F^(1/N) and D = N f_opt + P, finds the sizes backward from the load, and checks that
the first stage's effort comes out at f_opt ("Approach for delay optimization"). It refuses an empty path, a
g or a capacitance that is not positive, a p below 0, a b below 1 and H below 1.

``optimum_taper`` solves ln h = (p_inv + h) / h by bisection ("The tapered buffer"). It gives e for
p_inv = 0, 3.59 for p_inv = 1 and 3.18 for our p_inv. ``taper`` tries every stage count from 1 to 16, of the
parity asked for, for H from 1 to 10^6, and takes the least delay. Delays within a part in 10^9 count as a
tie, and a tie goes to fewer stages, which take less area.

The carry chain
---------------

A group of the chain is a restoring inverter driving the carry through k carry-select TGs to the next
inverter's input. Each carry node holds the TG output sides of the cmux before it (both of its TGs), the TG
input side of the cmux after it, and the sum cell's load. The last node of a group holds the next inverter's
input instead of the sum cell. The inverter drives with the mean of its two edges' resistances, and a TG
conducts through both of its devices in parallel. The Elmore delay of the ladder, times ln 2, is the group's
50 % delay. The first group starts at an outside wc_inv_2 on CI. The last group ends at bit 7's restoring
inverter where that slice restores, and at the carry-out driver's first stage otherwise. Bit 7's inverter
then drives only the driver's first stage, a wc_inv_2, and the module adds its Elmore delay to the chain.

le/carry.params states the inputs. Each TG of the cmux has one finger of each wc_inv_2 device (nfet
0.65 um, pfet 1.0 um). We take the sum cell to hang one TG data input and a wc_inv_2 input on each carry
node. The drawn wc_xor2_tg puts less on either input, 2.895 fF on its data input A and 3.827 fF on its select
B, and the slice wiring will pick the pin that takes the carry. The carry-out load is 20 fF, the next block's
carry-in with its wire.

The hand calculation for one group of k = 2 runs as follows. One TG side is 0.65 x 0.7255 + 1.0 x 0.5094
= 0.981 fF, and the sum cell adds 0.981 + 3.827 = 4.808 fF. The nodes hold 1.962 + 0.981 + 4.808 = 7.751 fF
at the inverter's output, 3 x 0.981 + 4.808 = 7.751 fF between the two TGs, and 2 x 0.981 + 3.827 = 5.789 fF
at the next inverter. The inverter drives with (3.689 + 2.146) / 2 = 2.917 kohm and each TG conducts with
1 / (0.65 / 2.790 + 1.0 / 7.377) = 2.714 kohm. The Elmore sum is 2.917 x 21.29 + 2.714 x 13.54 + 2.714 x 5.789
= 114.57 ps, so the group takes 79.4 ps, 39.7 ps a bit. Bit 7's inverter charges its own output and the
driver's input, 2.917 x (1.962 + 3.827) = 16.89 ps, which adds 11.7 ps to the chain. The unit test
``chain_group_against_doc`` holds the module to both figures within 0.1 %.

Every restoring inverter flips the carry's sense, and CO must leave true. The driver does not invert, as the
plan asks, so that putting wc_buf_4 in its place later keeps CO's sense. Its stage count is even and at least
two. Its input and load do not change with k, so every k gets the same two stages, 43.3 ps in all. The slices
must then restore an even count. A restoring inverter stands after every k-th bit short of the last, and one
more after bit 7 where that count is odd. ``weft le`` tries every k from 8 down to 1 and picks the least
total, a tie going to the larger k, which needs fewer inverters. le/carry_path.txt lists every candidate, and
the table gives five of them.

.. list-table::
   :header-rows: 1

   * - k
     - Restoring inverters
     - Chain (ps)
     - Total (ps)
   * - 8
     - 0
     - 632.4
     - 675.8
   * - 4
     - 2
     - 422.6
     - 465.9
   * - 3
     - 2
     - 349.7
     - 393.0
   * - 2
     - 4
     - 329.4
     - 372.7
   * - 1
     - 8
     - 317.9
     - 361.2

The module picks k = 1. Every slice holds a restoring inverter after its cmux, and the slices alternate
between true and complement carry, starting true at bit 0, so bit 7's inverter hands the driver a true carry.
The driver stands in its own driver slice above bit 7. The module sizes it as two inverter stages in series,
the second with 2.29 times the input of the first, a wc_inv_2, and the plan draws two wc_inv_2 in place of
wc_buf_4 until that cell exists. The eight restoring inverters and the driver's two stages make ten inversions
from CI to CO, so CO leaves true.

The margin over k = 2 is 3 %, well inside the error of this model, and it rests on the sum cell's load. In a
one-off run of ``weft le`` with the sum cell's inverter left out (sum_inverter_inputs 0), on the module as
this note describes it, k = 3 won with 280.7 ps, against 282.0 ps for k = 2 and 299.3 ps for k = 1. The
chain bench below agrees with the pick for the load that le/carry.params states. The XOR's design fixes that
load, and the fit from characterisation replaces the hand figures.

The chain bench
---------------

The chain bench simulates the chain that the module models, so that its delays are checked against a second
simulation and not only against the hand calculation above. ``weft chain-deck le/carry.params K
signoff/carry.limits.toml CORNER OUT`` (src/bench) writes one ngspice deck of the 8-bit chain for one k at one
corner, from the same inputs as ``weft le``. It reads the corner's process, supply and temperature from that
corner's table in the specification's locked limits file, so a change to the specification's corners reaches the
bench. The reader refuses any line of that file that it cannot read, a corner without one of its four keys or with
a key it does not take, and a supply or temperature outside the 1.8 V devices' range. Each bit holds its carry
select as two TGs of the pass widths, the one passing the carry on and the one from A off (P = 1 in every bit, A
held at 0 V), and the sum cell's load on its carry-in. We draw that load as an XOR with P = 1, one TG from the
carry that is off and the carry's complement inverter driving the sum through a TG that is on. Every inverter of
the deck has the devices of cells/wc_inv_2.cdl, and the driver stages are scaled to the sizes that the module
gives for that k. Every device has 0.28 um of diffusion on each side, as le/devices.spice does. A wc_inv_2 drives
CI from a 50 ps ramp, and CO carries the 20 fF load.

The deck measures the 50 % delay from CI to CO for CI rising and for CI falling, and their mean. It also
requires CO to settle within each 5 ns half period, and it prints "name = number" lines (k1_rise_ps and so
on), as signoff reads a bench. ``make bench`` runs the decks for k = 1 to 4 at the specification's corners
named tt and ss, each in its own folder under build/bench/chain with one ngspice thread, and ``weft chain-read``
collects each corner's figures and the k of least mean into build/bench/chain/tt.txt and ss.txt. A tie goes
to the larger k, as in the module.

The table holds the module's totals from le/carry_path.txt and the bench's delays from one run of ``make
bench`` with ngspice 45, on the module with the non-inverting driver that this note describes. The ratio is
the bench's mean at tt over the module's total. The module has no figures at ss, because its device figures
are those of tt.

.. list-table::
   :header-rows: 1

   * - k
     - Module total (ps)
     - Rise at tt (ps)
     - Fall at tt (ps)
     - Mean at tt (ps)
     - Ratio at tt
     - Mean at ss (ps)
   * - 1
     - 361.19
     - 698.03
     - 704.31
     - 701.17
     - 1.94
     - 1447.24
   * - 2
     - 372.68
     - 736.13
     - 738.59
     - 737.36
     - 1.98
     - 1594.65
   * - 3
     - 393.01
     - 831.39
     - 771.27
     - 801.33
     - 2.04
     - 1779.52
   * - 4
     - 465.91
     - 953.04
     - 930.32
     - 941.68
     - 2.02
     - 2153.57

The bench ranks k = 1 to 4 as the module does at both corners, and its best k is the module's pick, k = 1,
which leads k = 2 by 5 % at tt and 10 % at ss. The module's delays are about half the simulated ones. We
measure from CI, the output of the driving wc_inv_2, while the module's first group also counts that
inverter pulling CI, so the comparison if anything understates the gap. The ratio at k = 1 is near the
1.78 by which a fanout-of-four chain exceeds its hand figure in le/devices.txt, which points at the input
slew that the step-input resistances leave out.

tests/bench/test_chain.py holds the module's pick to the bench's best k at tt and at ss. It also asks that
the module's total for k = 1 lie within 25 % of the bench's mean at tt. That case fails today and stays in as
a strict expected failure, listed on signoff/pending, until the module's R and C come from simulation.

Open items
----------

The pending list carries what this sizing still lacks. R and C come from the hand calculation, not yet from
the fit, so the module's delays are about half the chain bench's. The sum cell's load in le/carry.params is
still the assumed one until the slice wiring names the XOR's carry pin, and the chain bench runs on schematic
netlists until the extracted cells and slices exist.
