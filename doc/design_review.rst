Design review table
===================

This table carries the findings of the design review of finch-pulse and of its change for the conditional discharge of fp_cpsff_1, the cases raised on a second reading of the specification, and the failing cases worked through the pulsed-cell rules that those cases added. Each entry gives its failing case, its severity, the fix that now applies, and the test or run that covers it. A cover that does not exist yet is named as such. signoff/pending lists the parts that are not built.

Findings of the design review
-----------------------------

The design review was made before any design work. Its figures come from small ngspice runs (a model of node X and its chain, the kit's sg13g2_dfrbp_1 and the kit's inverters) and from timings of signoff and OpenROAD-flow-scripts. Those decks are not kept, so the figures of these failing cases cannot be rerun from the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A pulsed cell with a five-inverter chain at ss 125 C kept 4% capture margin at a 2.507 ns clock slew, and tt and ff -40 C did not capture at all at 1.263 ns, so the delay tables could not be measured.
     - high
     - The clock axis of a pulsed cell ends at its CLK max_transition, stated in its Liberty. The pulse and X rows run at a sharp edge and at 0.3 ns.
     - The capture margin and X discharge rows of fp_cpsff_1 at 20 ps and 300 ps clock slew, run by signoff in CI. The clock axis of each cell is an entry of char/library.toml, which is refused for a pulsed cell whose axis ends before 0.3 ns (char.description_refuses), and test_clock_index_ends_at_the_max_transition_of_the_description in tests/test_char.py holds the CLK index and max_transition of the written Liberty to that entry.
   * - 2
     - Views written over the committed files leave a rebuilt check with the same path on both sides, which cannot run.
     - high
     - Views are built under build/ and copied into the committed folders by ``make views``. signoff compares the two.
     - The [[rebuilt]] entries for lef/, lib/ and verilog/, run by signoff in every CI run. The entry for the datasheets waits for them (plan:rebuilt:views on signoff/pending).
   * - 3
     - Energy and D to Q figures exist only after a signoff run, so datasheets built by ``make`` had none.
     - medium
     - Bench figures are recorded in doc/reports/benches.csv by ``make record`` and datasheets read only committed inputs.
     - No test yet: the record, its check and the datasheets are not built (plan:datasheets).
   * - 4
     - Nine cells at two corners with 7 by 7 tables and bisection searches needed about 14,000 ngspice runs, 51 to 68 minutes on two cores.
     - high
     - 5 by 5 delay tables, 3 by 3 and 2 by 2 constraints, secant searches of at most six trials, one process a worker, a 10 ps step, and a 20 minute budget measured on fp_cpsff_1 first.
     - The characterisation stage of CI prints the runs, processes, CPU-s and time of fpchar for each cell (535 trials and 96 s on two cores for fp_cpsff_1 in the last CI run before this table was brought up to date). The budget of nine cells cannot be measured until they are drawn, and finding 14 carries the CI budget as it now stands.
   * - 5
     - The signoff stage came to about 30 minutes on two cores against 25.
     - medium
     - Energy benches at tt only, 16-cycle patterns at a 20 ps step, and a 28 minute signoff budget.
     - The CI stage report of the signoff stage's time. The energy bench of fp_cpsff_1 is written, and those of the other cells are not.
   * - 6
     - With the margin taken to X at half the supply, one pulse-delay stage fewer still left 51% margin at ss 125 C, so the planted fault passed.
     - high
     - The margin is taken to the completed capture, at least 20% at the worst corner and slew. The completion first set here (X below 7.5% of VDD and Q past 50%) is replaced by that of finding 11.
     - The capture margin row cpsff_1_capture_margin of fp_cpsff_1 at every corner in CI, and the stage_removed fault entry, which must fail that row.
   * - 7
     - The hold of a pulsed cell is close to its pulse width, so CLK to Q less hold is negative, against a binding row of +10 ps.
     - high
     - The race margin is a stretch row. The block must meet hold after the flow's hold repair, with the hold buffers in front of pulsed endpoints counted.
     - benches/race_cpsff_1.sp prints both race figures of fp_cpsff_1 at every corner and temperature in CI, and both stretch rows are listed on signoff/pending with their figures. signoff's arcs check runs the cell at the setup and hold of one grid point of each table and 30% short of them. The block, its hold repair and its count of hold buffers are not built yet (plan:block).
   * - 8
     - The lowest X level was 0.188 to 0.227 of VDD at sf against 0.113 at tt and ss, so a design sized at tt and ss fails at sf.
     - medium
     - CI runs an sf corner (1.08 V, 125 C, no Liberty) with every specification row at -40 C and 125 C.
     - The X discharge and capture margin rows of fp_cpsff_1 at the sf corner in CI.
   * - 9
     - P1 four times wider left X at 10.4% to 10.9% of VDD, under the old 15% limit, so the fault was not caught.
     - medium
     - The X limit of the specification is 7.5% of VDD at an operating point, and a restore row (X above 90% within 2.0 ns) bounds P1 from below.
     - The X discharge and X restore rows of fp_cpsff_1 in CI, and the wide_p1 fault entry (XP1 four times wider), which must fail cpsff_1_x_discharge.

Findings on the conditional discharge
-------------------------------------

fp_cpsff_1 has XN5, an nMOS gated by SB in series between X and N1 (in the order X, XN5, W, XN1, Z), 0.74 um wide like N1. This is the conditional discharge of Comparative Analysis of Low Power Sequential Elements, section 3, so X is not discharged while D and Q both stay high. benches/energy_cpsff_1.sp compares the energy per cycle of the cell with that of sg13g2_dfrbp_1 (ratio_idle and ratio_25) and carries the project's own row cpsff_1_energy_high_over_low.

The design review worked cases through this change with ngspice runs of the extracted fp_cpsff_1 with the SB device added to its netlist. Those decks are not kept, so the figures below cannot be rerun from the repository. The runs found no failing case in the energy definition, a D glitch inside the pulse, SB switching inside the pulse, charge sharing at ff 125 C, the ss 150 C corner or the budget of the energy bench. The design review gives findings 10 to 13 no severity, and the severities below follow the scale of findings 1 to 9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - The keeper bench held D high on its restore instance from time zero. With the SB device, the power-up state that ngspice found stored S = 1 at -40 C at tt, ss, sf and ff, so SB was low and X never fell. restore_ns read -0.40 ns (tt), -0.65 ns (ss), -0.50 ns (sf) and -0.29 ns (ff), which failed the 2.0 ns row on a good cell.
     - high
     - The restore instance stores a 0 at a first clock edge and then captures a 1. No initial condition is set on an inner net.
     - The X restore row cpsff_1_x_restore of fp_cpsff_1 at tt, ss and sf in CI.
   * - 11
     - At ff 125 C with a 0.3 ns clock slew, SB fell at 184 ps and turned XN5 off, so X bottomed at 8.25% of VDD and never reached the 7.5% threshold, although Q crossed 50% at 200 ps of a 374 ps pulse. The margin read -435.6% on a cell that captured. At the CI corners X only just got under the threshold (5.2% at sf 125 C and 0.3 ns).
     - high
     - A rising capture is complete when Q has crossed 50% of VDD and SB is below 10% of VDD. A falling capture is complete when S and Q have crossed 50%, as before. The X level is held by the X discharge row alone, and the stage-removal fault is judged under this definition.
     - The capture margin row cpsff_1_capture_margin of fp_cpsff_1 at every corner in CI, and the stage_removed fault entry (XC3 and XC4 removed in schematic and recipe), which must fail that row.
   * - 12
     - The X operating point forced SB on the instance xhold. Under a layout fault signoff keeps only the nets labelled in the top cell, and the recipe labelled X, S, Z and CLKDB. With SB unlabelled the source connected to nothing, and X read 49% (tt) and 88% (ff) of VDD at -40 C with P1 at its normal width, so the widened-P1 fault was caught without P1 being tested.
     - medium
     - SB is labelled on Metal1 in the top cell beside X, S, Z and CLKDB. The keeper bench forces CLKDB and SB high on xhold and prints its output QH as qh_pct, and the project's own row cpsff_1_hold_forced holds qh_pct to at most 10% of VDD, which shows that the force took effect. With SB forced, P1 four times wider read 18.9% to 28.6% of VDD against the specification's 7.5%.
     - cpsff_1_hold_forced (keeper_cpsff_1.qh_pct), the X discharge row cpsff_1_x_discharge and the wide_p1 fault entry, which must fail cpsff_1_x_discharge. In tests/test_benches.py, test_x_stays_high_with_the_conditional_device_held_off holds SB low on xhold and must read X near VDD, and test_qh_shows_a_force_that_missed_its_net moves the SB force to a net the cell does not have and must read QH high.
   * - 13
     - The chain was sized with 1.25 to 1.54 fF of wiring on each chain net. With that wiring and the wiring of CLK scaled to 40%, the pulse at tt -40 C with 0.3 ns fell to 316 ps against a 321 ps capture (-1.75%), at ff -40 C to 210 ps against 218 ps (-3.6%), and at sf -40 C the margin was 0.01%. Sizing the chain again then changes the lines that the stage-removal patch edits. At ss 125 C that fault is caught only if the removed pair carries more than about 42% of the pulse, so a seventh inverter would let it escape where a longer XC4P would not.
     - high
     - The chain is sized again on the compacted cell in the same step as the compaction, and both fault patches are made again for the new netlist. If the stage-removal fault then escapes, the miss is listed on signoff/pending with its figures, and the design is not weakened to catch it.
     - The capture margin rows cpsff_1_capture_margin and cpsff_1_capture_margin_fall at tt, ss and sf in CI, on the cell drawn by the order search with XC4P sized again (0.40 to 0.45 um), and the faults check with both patches made again for that netlist. The ff -40 C row is not run, because the corners configuration (``make corners``) is not written yet.

Findings on the plan for the remaining central cells
----------------------------------------------------

The plan for fp_cdmff_1, fp_detff_1, fp_detffg_1 and the block was read against what fp_cpsff_1 measured. Finding 14 concerns the budget of CI as a whole. Findings 15 to 18 concern the dual-edge cells and are entered here with the cells that they concern. The design review gives these findings no severity, and the severity below follows the scale of findings 1 to 9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The budget table of the plan added up to exactly 60 minutes with nothing spare. Unit tests and pytest took 301 s on two cores against 3 minutes, and the tests on each extracted cell had no row. From the figures of fp_cpsff_1, each further cell costs about 300 s on two cores (characterisation 92 s, arcs 60 s, benches 60 s, logic and drawn checks 60 s, and its own tests), so nine cells and the block came to about 60 minutes.
     - high
     - Each cell is held to about 4.5 minutes of CI on two cores, its race bench to 60 CPU-s a signoff run, and each kind of figure is compared with a second simulation once in the library, not once a cell. Each piece of work states a CI ceiling on two cores that follows from this (24 minutes after fp_cdmff_1, 41 after the block). Unit tests and pytest are held to 4 minutes together. The generator's column order search no longer places an order twice, its placer and router checks test only shapes within reach, the build compiles Boost.Polygon in one file at -O2 and the test drivers without optimisation, ctest starts the longest generator runs first, and pytest runs on JOBS workers.
     - The stage times that ``make check`` prints. In the CI run of commit 9f8fbf8 on two cores (``taskset -c 2,3``, with other jobs on the other cores) the unit stage took 111 s and pytest 82 s, 193 s together against 301 s before and 240 s allowed, with every ctest and pytest case of before still in place. Characterisation took 123 s (534 ngspice runs), the tests on the extracted cell 208 s (29 runs), signoff 653 s (25 bench runs, the faults check 178 s of it), and the whole run 1,191 s. In the CI run of commit aef9bc1 (``taskset -c 0,1``), which adds the antenna, drive and bench tests and runs the tests on the extracted cell on two workers, unit took 104 s and pytest 68 s (172 s together, with 157 ctest and 205 pytest cases), characterisation 91 s (531 runs), the tests on the extracted cell 116 s (54 runs), signoff 475 s, and the whole run 867 s. The race bench now starts every latch from a set state and ends each run once every receiver has decided. It made 17 transient runs and took about 40 CPU-s a signoff run on the layout it was written for, and makes 23 runs and takes 63 CPU-s on the layout with less Metal2, against its 60 (plan:bench:race_cost on signoff/pending).

Cases from a second reading of the specification
-------------------------------------------------

Four cases were raised on a second reading of the specification and of the pulsed-cell rules as they then stood. Each was run with ngspice on the schematic of fp_cpsff_1 before it was sized, in the runs described in the next section. Those decks are not kept, so the figures of these cases cannot be rerun from the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Hold taken only as a 10% growth of CLK to Q accepts data that overwrites Q after the pulse has closed. At ss 125 C the delay rule gave about 115 ps while Q kept the stored 0 only from about 145 ps. With D equal to Q at the edge there is no delay to measure.
     - high
     - A hold trial also fails when Q does not keep the value D had at the edge until X has restored, and the trials include D equal to Q at the edge. The worst criterion is written.
     - Each hold trial judges both criteria and the worse is written (doc/characterisation.md, Setup and hold). The unit test char.hold_worse_criterion takes the worse criterion in both orders, and test_constraint_matches_a_direct_sweep in tests/test_char.py compares one hold value with a sweep of its own.
   * - 2
     - Nothing bounds the clock period of a pulsed cell, and X may take 2.0 ns to restore. The case held in kind: with P1 at the restore limit, a 0 after a 1 was 12% late at a 0.8 ns period and lost at 0.5 ns at ss 125 C, although 1 GHz was still on time.
     - medium
     - The least clock period with alternating data is searched at each Liberty corner, a trial failing on a wrong value or a CLK to Q 10% over its long-period value, and written as min_period on CLK. block/sta.tcl reports the min period section and fails when it is empty.
     - min_period is written on CLK for fp_cpsff_1 at tt and ss, and test_min_period_lies_between_a_passing_and_a_failing_clock in tests/test_char.py runs a deck of its own 3% above and below it. The block's report of the min period section waits for the block (plan:case:min_period).
   * - 3
     - Completed capture was defined only for storing a 1, since X stays high when a 0 is stored, so a slow falling capture was never held to the margin.
     - medium
     - The pulse bench takes a falling capture as complete when S and Q have both crossed 50% of VDD, prints both margins, and margin_pct is the lesser, negative when either capture is missed.
     - The locked capture margin row of fp_cpsff_1, which reads margin_pct, and the project's own row cpsff_1_capture_margin_fall on margin_fall_pct, at every corner in CI.
   * - 4
     - A clock source with a 300 ps rise time is only 180 ps from 20% to 80%, while a Liberty max_transition of 0.3 ns allows a 500 ps ramp.
     - medium
     - clk_slew is the 20% to 80% time and benches ramp their clock over clk_slew/0.6. The CLK max_transition of every pulsed cell is exactly 0.3 ns.
     - Each bench defines its clock ramp as clk_slew/0.6 in the deck. The project's own row cpsff_1_clock_edge measured that ramp and could not fail, so it is removed. The risk it was meant to cover, a characterisation deck that ramps over the index value instead of the slew over 0.6, is held by the unit test char.ramps_follow_slew_rule, which evaluates the sources of every deck kind and fails when the width deck's ramp loses its 0.6 divisor, and by test_deck_ramps_have_the_slew_asked_for in tests/test_char.py, which measures the ramps in ngspice. The max_transition of fp_cpsff_1 is 0.3 ns at the end of its clock index. The same rule for the pulsed cells still to be drawn waits for them (plan:case:max_transition).

Cases worked through the pulsed-cell rules
------------------------------------------

The four fixes above add four rules for pulsed cells. A is a hold criterion on the stored value. B is a least clock period written as min_period. C is a capture margin that covers storing a 0. D is a clock slew taken from 20% to 80% with a CLK max_transition of exactly 0.3 ns. Failing cases were worked through each rule with ngspice runs on the kit's models, one thread a run, while the pulse bench and the schematic of fp_cpsff_1 were being written. The runs used cells/fp_cpsff_1.spice and benches/pulse_cpsff_1.sp as they stood then. That cell was not sized yet and its capture margin was negative at every point run, so the figures below show mechanisms and not final values. Each variant changed one thing: P1 1.8 um long (X restores 2.03 ns after the pulse at ss 125 C, at the restore row's limit), N1 or N2 150 nm wide and 3 um long, or the chain one inverter pair shorter, as in the planted fault. OpenSTA 3.1.0 and Yosys were run on a small Liberty file written for these runs. The decks, the variants and that Liberty file are not kept, so no figure of this section can be rerun from the repository.

.. list-table::
   :header-rows: 1
   :widths: 6 36 7 27 24

   * - change
     - failing case
     - severity
     - fix
     - covered by
   * - A
     - The D equal to Q trials add 108 hold trials for each pulsed cell and corner (rise and fall, 3 by 3 points, six trials each). The window to X restore also adds up to about 0.2 CPU-s to every hold trial, because a run at ss 125 C cost about 0.1 CPU-s a simulated ns. For six pulsed cells at tt and ss this comes to about 970 CPU-s, 40% more than the 2,400 CPU-s of the characterisation stage, and the stage budgets of CI already add up to 60 minutes.
     - high
     - Judge both criteria in the same trial. End each trial when X has restored, not after a fixed 2 ns. Start each D equal to Q search from the D unequal to Q value so that it takes two trials where it is not the worst. Count these trials in the budget that is measured on fp_cpsff_1.
     - The characteriser judges both criteria in one hold trial and writes the worse (doc/characterisation.md, Setup and hold). Each edge is judged a settling time after its pulse and data ramp, and the trial fails unless S and SB lie half the supply apart and X is back above 90% of VDD there (char.hold_judged_after_settling). The unit test char.hold_worse_criterion takes the worse criterion in both orders, tests/test_char.py compares one hold value with a direct sweep of the D offset, and the rows cpsff_1_hold_slow_d and cpsff_1_hold_kept try every hold entry at tt and ss, watched 3 ns past its pulse and data ramp. The hold searches of fp_cpsff_1 cost 66.0 CPU-s at both corners (doc/characterisation.md, Cost).
   * - A
     - Six ss hold entries let the cell store the wrong value, because the trial judged Q before the latch had settled.
     - high
     - Judge each edge after settling, with the latch apart and X restored.
     - Rows cpsff_1_hold_slow_d and cpsff_1_hold_kept.
   * - A
     - After a 0 is stored, nodes Z and TAIL stay low. When D rises later in the cycle, N1 shares X with them. With D rising 0.4 to 1.8 ns after the edge at sf 125 C, while CLK was still high, X fell to 36 to 37% of VDD and S rose to 0.31 V (29% of VDD). With D rising 150 ps after the edge at ss 125 C, S rose to 0.416 V (38.5% of VDD). For a stored 0 the hold window ends when the pulse closes, because X never fell, so no trial and no row sees this. Q held in every run (tt at -40 and 27 C, ss at 125 C, sf at -40 and 125 C, ff at -40 C).
     - medium
     - Watch Q in every hold trial until the next storing edge. Let the pulse bench raise D in the high and in the low clock phase after a 0 is stored, and print the peak of S and whether Q held.
     - The pulse bench raises D in the high clock phase after a stored 0 and prints the peak of S (s_bump_pct). Raising it in the low phase and judging whether Q held are not built (plan:review:s_disturb).
   * - B
     - The pass rule of the search is not stated. With P1 1.8 um long at ss 125 C, the 0 that follows a 1 was stored correctly down to a 0.6 ns period, but its CLK to Q was 356 ps against 200 ps at an 8 ns period (224 ps at 0.8 ns). At 0.5 ns the 0 was lost. A stored-or-not rule would write min_period near 0.55 ns, where the Liberty delay is 78% optimistic.
     - medium
     - A trial fails on a wrong value, or on a CLK to Q at either edge more than 10% over its value at a long period, the same 10% as setup and hold.
     - The least period search of the characteriser uses this rule at every storing edge of four (doc/characterisation.md, Pulse width and least clock period). The unit test char.period_worst_edge takes the worst edge first and last, tests/test_char.py runs a second deck of its own 3% above and 3% below the tt min_period (it passes above and fails below), and signoff's arcs check runs the pulse widths.
   * - B
     - OpenSTA 3.1.0 prints an empty min period section when no Liberty pin has min_period. With -violators it also prints nothing when the period is met. A report reader that fails only on VIOLATED rows therefore passes a block whose Liberty has lost min_period.
     - medium
     - block/sta.tcl runs ``report_check_types -min_period`` without -violators. The reader fails when the section has no row while a pulsed cell is in the netlist.
     - Not built: the block and block/sta.tcl do not exist yet (plan:case:min_period).
   * - B and D
     - fp_detffg_1 clocks its flip-flop with a ckff pulse made at each clock edge, yet the characterisation rules counted it among the dual-edge cells, whose clock axis runs to 1.263 ns. Neither the 0.3 ns max_transition nor min_period applied to it, and its gating row names no clock slew. Finding 1 of the design review shows pulse generators failing on slow edges.
     - medium
     - Name the pulsed cells, with fp_detffg_1 among them for max_transition and min_period. The gating bench counts errors at a sharp edge and at 0.3 ns in one figure.
     - Whether a cell is pulsed is the pulsed key of its entry in char/library.toml, and a pulsed entry whose clock axis ends before 0.3 ns is refused (char.description_refuses). fp_detffg_1 and its gating bench are not drawn yet (plan:review:detffg_pulsed).
   * - C
     - A missed capture does not print a negative margin. The falling capture needs Q high from the rising one, and the rising one needs Q low from the first edge, so one miss leaves a later crossing that cannot be measured. With N1 weakened, s_fall and q_fall failed and margin_pct printed "failed". With N2 weakened, q_rise failed and margin_pct printed -100 from a run with failed measures in use, which signoff voids. With the chain one pair shorter, tt, ss, sf and ff at -40 C and 0.3 ns printed "failed" (five failed measures each), while ss 125 C printed -154% and -893%. The planted fault's run therefore holds void points, and a crash is no catch.
     - high
     - Force each crossing in either state (drive the substitute node to the far rail first, then across the threshold). End the run after the last forced time, which is now equal to tstop. Let margin_pct depend only on measures that always exist.
     - The bench now forces every watched crossing half a period after the edge. test_pulse_bench_fails_a_missed_capture and test_pulse_bench_reads_sb_resting_above_the_threshold_as_late in tests/test_benches.py run the bench on a behavioural stand-in with missed and late captures. The planted fault is the stage_removed fault entry, which must fail cpsff_1_capture_margin.
   * - C
     - The bench now probes S as well as X, CLKDB and Z. signoff reads inner nets under a layout fault only where they are labelled in the top cell, and the stage-removal fault changes the layout. If these nets are not labelled, the fault's run ends in an ngspice error instead of a low margin.
     - medium
     - The fp_cpsff_1 recipe labels X, S, SB, Z and CLKDB on Metal1 in the top cell (SB since finding 12).
     - The recipe's probe labels, drawn on every build, and the unit tests cells.labels_probes and cells.refuses_missing_probe. The stage_removed and wide_p1 fault entries both change the layout, so the faults check probes these nets under a layout fault.
   * - C
     - margin_pct takes the lesser of the two margins, but the rising margin was the lesser at all ten points run (tt 27 C, ss 125 C, sf 125 C, ff -40 C and ss -40 C, each at 20 ps and 300 ps). The falling side of the minimum has never been exercised.
     - low
     - Add a test netlist in tests/cases with N2 narrowed until the falling margin is the lesser, beside one where the rising margin is.
     - test_pulse_bench_takes_the_later_event_and_the_lesser_margin runs the bench on a behavioural stand-in (tests/cases/standin_pulse.spice) with the falling margin the lesser in one case and the rising one in others. No transistor netlist with a slow falling capture is in tests/cases yet.
   * - C
     - The capture margin runs with Q unloaded, and the cell note claimed that signoff compares every Liberty table with ngspice.
     - low
     - State both where a reader looks.
     - doc/fp_cpsff_1.md, Results, Timing against sg13g2_dfrbp_1, and Benches.
   * - D
     - Nothing holds the block's clock slew at a pulsed CLK pin to 0.3 ns. signoff's 0.15 ns clock slew limit belongs to its block checks, and this library's configuration runs only the routed DRC and LVS on the block. block/sta.tcl checks setup, hold and, with B, the period. On the unsized schematic at ff -40 C, X reached 7.5% of VDD 121 ps after the edge at a 0.3 ns slew, but stayed above it through the half period at 0.45 ns.
     - medium
     - block/sta.tcl reports max slew at every corner with a propagated clock, and fails on any pulsed CLK pin over its max_transition. OpenSTA 3.1.0 flags such a pin with ``report_check_types -max_slew`` (0.40 ns against 0.30 ns on the Liberty file written for these runs). The rise transition of the kit's buffers is 1.54 times longer at ss than at tt, so a tree built to 0.15 ns at tt (about 0.23 ns at ss) passes.
     - Not built: the block does not exist yet (plan:review:block_clock_slew).
   * - D
     - D sets the ramp rule for benches only. If the characterisation decks ramp over the index value itself, the Liberty's 0.3 ns point is simulated at 0.18 ns. The falling CLK to Q of the unsized schematic at ss 125 C is 259 ps at 0.18 ns and 296 ps at 0.3 ns, 12.5% apart.
     - low
     - The deck writer and the benches share one ramp rule (slew over 0.6, for clock and data), with a unit test on a written deck.
     - tests/test_char.py measures in ngspice the 20% to 80% time of the CLK and D sources of written decks, and the unit test char.ramp_rule checks the ramp points. signoff's arcs check passes the delay and slew tables of fp_cpsff_1 at tt and ss within 5% or 2 ps.
   * - D and B
     - At ss_150 the rows run at -40 and 125 C, so max_transition and min_period at 150 C have no row behind them. On the unsized schematic the margin at 150 C was within one point of that at 125 C. With P1 1.8 um long, X restore grew from 2.03 ns at 125 C to 2.15 ns at 150 C.
     - low
     - Search min_period for ss_150 at 150 C, the corner's own temperature, and run the pulse and keeper benches there under ``make corners``.
     - The ss_150 corner of char/library.toml is at 150 C, so its min_period would be searched there. ``make corners`` and its configuration are not written yet (plan:corners, plan:review:ss150_temperature).

Case 1 held for the rules as then written. On the unsized schematic at ss 125 C with a sharp edge, Q was 1 and D was 0 at the edge. With D starting to rise 120 ps after the edge, Q fell at 208 ps (199 ps with settled data, 4% later) and returned to 1 at 295 ps. That is after the pulse closed at 180 ps and before X restored at 1,027 ps. The delay rule puts this hold near 115 ps, while Q keeps the 0 only from about 145 ps. At tt 27 C the two rules gave about 68 ps and 83 ps. With D and Q both 0 at the edge, D rising up to 76 ps after the edge was stored at tt, and there was no CLK to Q delay to judge. The case says that Q returns before the pulse closes, and that did not hold here, because Q returned after it. For this reason the window of change A must run until X has restored, not only until the pulse ends.

Case 2 held in kind for the rules as then written. Nothing bounds the clock period except the pulse widths, which are searched with the other phase long, and OpenSTA checks a period only against min_period. Its figures did not hold. On the unsized schematic, where X restored 1.03 ns after the pulse at ss 125 C, X was at 88% of VDD at the next edge at 1 GHz and the 0 was stored on time (198 ps against 200 ps). Even at a 0.4 ns period the 0 was stored, 15% late. With P1 1.8 um long (restore 2.03 ns, at the row's limit), 1 GHz was still on time (203 ps, with X at 46%). The 0 was 12% late at 0.8 ns and 78% late at 0.6 ns, and it was lost at 0.5 ns. The failure is real, but in these two designs it starts well above 1 GHz. The device that holds S high is P2, not the output stage.

Case 3 held for the rules as then written. The completed capture of that time (X below 7.5% of VDD and Q past 50%, since replaced by finding 11) has no meaning when a 0 is stored, because X stays high, and the bench rules named D falling without a completion rule for it. On the unsized schematic the falling margin was the greater at every point run (at ss 125 C and 20 ps, -11% against -50%). Storing a 0 therefore did not limit that design, but nothing held it.

Case 4 held for the rules as then written. A linear 300 ps ramp spends 180 ps between 20% and 80%. The kit's Liberty uses 20% and 80% with no slew derating, and the rules named no ramp rule while letting max_transition be at least 0.3 ns against rows fixed at 300 ps. The faster edge mattered little on the unsized schematic (margin at ss 125 C of -37.2% at 180 ps and -35.7% at 300 ps). The slower side mattered: at ff -40 C, X reached 7.5% of VDD inside the half period at 0.3 ns and not at all at 0.45 ns. A max_transition above 0.3 ns would therefore have been stated where the capture degrades.
