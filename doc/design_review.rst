Design-review findings
======================

This table carries the findings of the design review held on the first plan, the cases of a second
reading of the plan and the specification, the findings of the second review on wiring inside a cell,
slice area and leakage, and a finding of a probe after the wiring repair. Each row gives the failing case in short, how much it costs, the
fix we adopted, and the test or run that covers it. A row that no test covers yet names the part that will.

First review (R1 to R8)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - mGDI outputs stop short of the rails (an nfet passes a 1 to about 1.20 V at tt and 1.02 V at ss), so
       20 to 80 % slews do not exist and the Liberty arcs fail.
     - blocks the two mGDI cells
     - Their own Liberty library per corner with thresholds inside the swing, a capped load index, the swing
       stated in the datasheet, ``levels`` and a swing bench.
     - Not covered yet. The mGDI cells, their characterisation and the swing bench will cover it; the rows
       are on signoff/pending.
   * - R2
     - One ngspice process a grid point spends 8 s loading models, about 5.4 CPU hours for the block.
     - breaks CI
     - One ngspice process a cell, arc and corner looping with alterparam, a 2 x 2 grid for the block, and
       timed CI stages.
     - .ci/run prints the time of each stage and each issue records a 2-core total. The characteriser
       (src/char) runs one ngspice process a cell, job and corner. It loads the models once, resets only for a
       new side state and alters the ramp and the load for each of the 49 grid points. `make -j2 characterise`
       took 114 s on 2 cores from an empty build/char, with the kit's counterparts, the fits and the
       datasheets (a run on the work tree of issue 10). .ci/run prints it as the characterise stage, which took
       138 s of a 2777 s run on 2 cores (a clean clone of d367683). The block's 2 x 2 grid is not built
       (brief:module:char_block on signoff/pending).
   * - R3
     - Mirror placements of wc_inv_2 tie, so two solvers or machines can draw different layouts, and the
       planted spacing fault can slip through a tie.
     - breaks CI, lets a fault through
     - A tie-break in CDL order ends the objective, OR-Tools runs one worker with a count limit, and the
       dropped constraint must lower the optimum strictly.
     - tests/place/test_solvers.py (z3 and OR-Tools give one placement, and excluding it makes the optimum
       worse); tests/faults/test_faults.py (the relaxed optimum is strictly lower).
   * - R4
     - A TG block charges carry nodes from its input sources, which a supply sense never sees, so the energy
       ratio favours us.
     - wrong result
     - Identical input drivers on their own supply, the driver-only run subtracted, a second sense in the
       ground return, one step against C V^2.
     - Not covered yet. The energy bench will cover it.
   * - R5
     - The driver slice above bit 7 stands R0, so its well has no tap, and an inverting driver leaves CO
       complemented.
     - blocks wc_carry8
     - A driver slice with its own wc_tap and a non-inverting driver, and generator checks on inversions
       and tap distance.
     - The logical-effort module gives a non-inverting driver of an even stage count, at least two, and an
       even count of restoring inverters, with one after the last bit where needed, so CO leaves true for
       every k it tries (tests/unit/test_le.cpp, slice_roles and carry_path_of_the_block).
       slices/wc_slice_driver.slice holds its own wc_tap and two wc_inv_2. The block generator counts every
       inversion from CI to CO through the slices' wiring and refuses a CO that leaves complemented, and it
       refuses a diffusion more than 15 um from a tap of its n-well (tests/unit/test_slice.cpp,
       inversions_are_counted and diffusions_reach_a_tap, each at its limit). signoff's lvs of wc_carry8
       and wc_slice_driver passes in .ci/run.
   * - R6
     - The locked row carry_delay_against_kit reads a bench named delay that the plan did not have.
     - blocks SIGNOFF PASS
     - A delay bench on the extracted block and the kit block at the same load and edge.
     - Not covered yet. The delay bench will cover it.
   * - R7
     - One nfet row and one pfet row need 17 to 19 sites a slice, about twice the kit's area.
     - costs much time
     - Two device tiers in each half, with the placer choosing the tier.
     - The cell template has four tiers, and the placer chooses each device's tier. tests/place/test_tiers.py
       shows that wc_inv_2 takes 3 sites on two tiers a half against 4 on one, and wc_xnor2_tg and wc_xor2_tg
       10 against 12. wc_cmux_tg takes 6 sites either way. The second tiers do not reach the estimate. A
       slice of the five central cells takes 1 + 10 + 3 + 6 + 10 = 30 sites, more than the 17 to 19 of one
       tier a half across 16 tracks, because a column carries one gate net and the two gates of a
       transmission gate differ, so the XNOR and the XOR keep diffusion breaks (doc/design.rst, Results).
       block_area stays on signoff/pending.
   * - R8
     - Each planted fault that names the 512-vector row runs it again, up to 6 runs of 6 to 29 minutes.
     - breaks CI on 2 cores
     - Faults name short checks: the cut carry names lvs, the swapped cmux inputs a two-slice bench.
     - The fault cmux_inputs_swapped names spec:pair_vectors_wrong, which the pair bench (bench/pair.sp,
       32 vectors of wc_slice_pair, about 10 s a corner) judges, and carry_cut names lvs:wc_carry8. No
       fault names a row of the 512-vector bench, which is not built yet.

Second reading (S1 to S4)
-------------------------

These cases came from reading the plan and the specification, with nothing simulated. We enter each that
holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A driver charges the load on the far side of a bare TG, but Liberty gives it only the pin
       capacitance of CI, so about 0.69 x 3 kohm x 50 fF = 100 ps go missing per stage in a routed block.
     - wrong timing
     - Row versions of the TG and mGDI cells with a buffer between each pin and any source or drain, which
       are the ones characterised for row use; the bare cells stay in the slices.
     - Not built yet (brief:view:row_tg_cells on signoff/pending). The bare TG cells' Liberty holds for an ideal
       source on each input, as the README and doc/characterisation.rst state.
   * - S2
     - With the natural vector loop every internal carry equals CI, so a slice whose cmux data pin is wired to
       the carry instead of A passes 512 vectors.
     - lets a fault through
     - Generate bits chosen so each cmux with P = 0 sees all four pairs of incoming carry and A, and a bench
       that counts those pairs and fails when one is missing.
     - Not built yet. The vectors bench will carry it; the case is on signoff/pending.
   * - S3
     - Separate leaf cells cannot meet the 166 um2 block area. Each active leaf keeps its own diffusion ends, so
       a slice of five cells takes at least 20 sites and the block at least 450 um2 (finding W5).
     - blocks a release
     - A slice stays its leaf cells abutted in the order of its description, so every central cell in the block
       is the signed-off row cell. We report the measured area and keep block_area on signoff/pending. Once
       wc_carry8 passes everything, a merged slice places the same devices as one cell, as a variant of the
       block with its own LVS against the same block CDL.
     - wc_inv_2 takes 3 sites on this template (make cells), which bears out the least width of an active
       leaf. With the XNOR and the XOR at 10 sites each a slice of the five central cells takes 30 sites, so
       eight slices take at least 600 um2 before the driver slice. block_area stays on signoff/pending until
       wc_carry8 exists and its area is measured.
   * - S4
     - Row gaps leave n-wells floating, because the library has no filler cell and LEF checks do not see
       wells.
     - wrong silicon
     - Filler cells from one site up that carry the rails and the n-well, every gap filled after placement,
       and Magic DRC and netgen LVS on the routed layout.
     - Not built yet. The filler cells and the routed block will carry it; the case is on signoff/pending.

Second review (W1 to W5)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Leakage for every input state of wc_carry8 is 2^17 operating points a corner, 1.75 to 36 hours.
     - breaks CI
     - Every state only for leaf cells (at most 16), and wc_carry8 over the all-zero and the 17 one-hot states.
     - The characteriser refuses every-state leakage above 4 inputs that switch on their own, and takes a
       short list of ``state`` lines instead (tests/unit/test_char.cpp, leakage_state_limit: 4 inputs give 16
       states, 5 are refused, two stated states stand in, and the carry select's pair counts once). The
       block's list of states is not built yet (brief:module:char_block).
   * - W2
     - The widening width bound must prove each too-narrow bound infeasible. z3 took 186 s on a two-input NAND
       and gave no answer in 16 to 22 minutes on larger cells, where CP-SAT took 1 to 2 s.
     - breaks CI, blocks the XNOR and XOR
     - Layouts from CP-SAT, z3 as a cross-check below a stated model size, and a bound that starts at a
       computed lower bound.
     - Layouts come from CP-SAT through scripts/place.sh, which starts at ``weft bound`` and widens one site
       a step (tests/place/test_widening.py: the bare TG places after one step, a cell out of steps is
       refused). The XNOR and the XOR place at 10 sites after five steps each, in 10,705 and 9,306 conflicts.
       z3 cross-checks models below 500 constraints, which is wc_inv_2 alone (tests/place/test_solvers.py).
       The three TG cells and the placer test cases are above that size and stand on signoff/pending as
       brief:place:z3_time. For every placed cell z3 holds CP-SAT's answer to the SMT-LIB model with the
       same level values, which checks the two writers but not the optimum.
   * - W3
     - With met1 doglegs the narrowest bare TG hides its P pad under A's met1, so no wire can reach P or PB.
     - blocks the slices and the routed block
     - A pin-access rule in the model, the checker and the layout writer: no other net's met1 within two half
       sites of an input pad. Doglegs only under it.
     - The model and the checker each hold the rule (tests/unit/test_model.cpp, and tests/unit/test_check.cpp
       with a wire one half site inside the distance refused and one at it passing). The bare TG comes out
       at 5 sites with both pads clear (tests/place/test_cases.py). The only doglegs we build run from a
       gate net's own pad on the channel track, and the model and the checker hold them to the same rule
       (tests/unit/test_check.cpp, dogleg_keeps_pin_access). The model without the rule is a planted fault
       in which the inverting mux runs a dogleg over three input pads, and the checker refuses it
       (tests/faults/drop_pin_access.patch). The layout writer draws only the tracks and doglegs of the
       answer.
   * - W4
     - A TG cell leaks from one data input through the off gate into the other driver, which a supply sense
       does not see.
     - wrong result
     - Leakage counted over every source, stated so in the datasheet, and compared with the kit at block level
       with the energy bench's drivers.
     - The Liberty's leakage_power of each state counts every source, the input sources too, and signoff's
       arcs check compares three states of each cell with ngspice's sum over all sources. Each datasheet
       gives every state over every source and from the supplies alone, with the kit counterpart's means
       beside them. wc_cmux_tg at tt leaks 504.6 pW over every source and 2.4 pW from the supplies when CI
       and A differ (datasheets/wc_cmux_tg.md). The block-level comparison waits for the energy bench.
   * - W5
     - The cmux at 5 sites or fewer cannot be routed, and with eight-device XNOR and XOR cells a slice takes at
       least 20 sites and the block at least 450 um2.
     - wrong estimate, costs time
     - Pass-through li1 for the cmux, doglegs only where a case shows a gain, and the estimate restated.
     - With pass-through li1 the cmux case places at 6 sites and none fits at 4 or 5
       (tests/place/test_cases.py), and wc_cmux_tg the same. The XNOR and the XOR need a dogleg of a pad and
       take 10 sites each, not 5, so a slice takes 30 sites and not 20 (doc/design.rst, Results). block_area
       is on signoff/pending.

Probe finding after the wiring repair (T1)
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - wc_tap left both edge strips without implant, while a row cell's nsdm runs to its ground edge and its
       psdm to its power edge. Where a tap in one row stands at the end of a cell in the row across a shared
       rail, two cells' implants meet at one corner: nsdm.1 and nsdm.2 in signoff's abutment with case_cmux,
       and psdm.1 and psdm.2 as well in arrays of every row offset under the kit's KLayout deck.
     - blocks every TG cell's abutment
     - The tap draws the row cells' implant from each edge to its tie, nsdm from the ground edge to its
       p-tie's psdm and psdm from its n-tie's nsdm to the power edge.
     - tests/unit/test_tap.cpp holds the strips at the edges, each at least nsdm.2 or psdm.2 wide and
       meeting its tie's implant with no gap and no overlap. One-off runs on commit 6319ceb passed signoff's
       abutment and drc with the placer test cases as row cells, and the every-offset arrays gave no errors
       (doc/design.rst, Results). wc_cmux_tg is now a library cell, so signoff's abutment in CI meets the
       arrangement in which the first probe found the fault, case_cmux beside wc_tap.
