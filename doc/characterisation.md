# Characterisation

Each drawn cell is characterised by the project's own driver, fpchar (src/char), on the netlist that `signoff extract` writes (build/extracted/CELL.spice) with the kit's model sections for the corner. What fpchar knows of a cell and a corner is read from char/library.toml, so a new cell is an entry of that file and not a change of the driver. fpchar writes one ngspice deck for each kind of measurement, runs it in ngspice's pipe mode and keeps the whole transcript of the process as a log under build/char/CORNER/CELL/. The Liberty writer, fplib (src/liberty), reads those logs and nothing else, and writes one library a corner, build/lib/CORNER/finch_pulse_CORNER.lib. The Verilog writer, fpverilog, reads the typical library and writes build/verilog/CELL.v. `make views` copies both into lib/ and verilog/, and signoff's rebuilt check holds the committed copies to the built ones.

| make target | does |
|---|---|
| `make char` | extracts each drawn cell with `signoff extract` and runs fpchar at tt and ss |
| `make liberty` | writes build/lib/tt_1p20V_27C and build/lib/ss_1p08V_125C from the logs |
| `make verilog` | writes build/verilog/CELL.v from the tt library |
| `make lib-only` | writes the libraries again from the logs already in build/char, with no simulation |
| `make drive` | holds the output drive of every _1 cell in the libraries to the kit's sg13g2_dfrbp_1 |

## Cell description

char/library.toml holds one `[corner.NAME]` section for each corner, an `[index]` section with the index points that every cell shares, and one `[cell.NAME]` section for each cell. A cell's own index keys replace the shared ones. Times are in ns and capacitances in pF.

| key | meaning |
|---|---|
| ports | the subckt's ports in order |
| data, clock, output | the ports that the decks drive as D and CLK and load as Q |
| tie_high, tie_low | every other input, tied to VDD or VSS |
| edges | the storing clock edges, rise or fall |
| state | the stored node at the level of Q and its inverse, set by `.ic` |
| pulsed | whether the cell forms a pulse at its storing edge |
| restore | the precharged nodes of a pulsed cell, which must be back above 90% of VDD where a hold trial judges Q (optional) |
| clock_slews | the clock axis of the delay and clock energy tables, whose last point is the CLK max_transition |
| constraint_clock_slews, constraint_data_slews | the axes of the setup and hold tables |
| width_clock_slews, period_clock_slews | the clock slews of the pulse width and least period searches |
| loads, power_data_slews, constraint_load | the load axis, the data pin energy axis and the load of every search trial |

The file is refused, naming the file and line, on an unread value, an unknown key or section, a missing key, a list that does not increase, a port that is neither driven nor tied, a restore key on a cell that is not pulsed, or a table clock slew past the end of the clock axis. The clock axis of a pulsed cell must end at 0.3 ns or later. fpchar characterises rising storing edges only, and refuses a cell with a falling one.

## Corners

| corner | Liberty folder | MOS section | VDD | temperature |
|---|---|---|---|---|
| tt | tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| ss | ss_1p08V_125C | mos_ss | 1.08 V | 125 C |

The resistor and capacitor sections are res_typ and cap_typ at every corner, as in signoff's decks. The extracted netlist holds only MOS devices and wiring capacitance, so these sections do not change a figure. ss runs after tt and starts its searches from the tt results.

## Tables

| table | Liberty group | axes | index |
|---|---|---|---|
| CLK to Q delay and slew, rise and fall | Q, timing rising_edge | clock slew, load | 0.0186, 0.05, 0.1, 0.2, 0.3 ns by 0.001, 0.01, 0.04, 0.12, 0.3 pF |
| output switching energy | Q, internal_power related to CLK | clock slew, load | as the delay tables |
| setup and hold, D rising and falling | D, setup_rising and hold_rising | data slew, clock slew | 0.0186, 0.3, 1.263 ns by 0.0186, 0.1, 0.3 ns |
| minimum pulse width, CLK high and low | CLK, min_pulse_width | clock slew | 0.0186, 0.1, 0.3 ns |
| least clock period | CLK, min_period | none | worst of clock slews 0.0186 and 0.1 ns |
| clock energy with D equal to Q | CLK, internal_power with when | clock slew | 0.0186 to 0.3 ns, as the delay tables |
| data pin energy with the clock low | D, internal_power | data slew | 0.0186, 0.1, 0.3, 0.6, 1.263 ns |
| leakage | leakage_power with when | none | each of the eight states of CLK, D and Q |
| pin capacitance | CLK and D, rise and fall | none | at the sharpest edge of the pin's energy table |

Delays are taken at 50% of VDD and slews from 20% to 80%, as in the kit's Liberty. The title line of every deck states these thresholds, and the Liberty writer takes them from the logs. The clock index of every cell ends at its CLK max_transition, which is 0.3 ns for fp_cpsff_1. The pulsed cells are the CPSFF family, fp_cdmff_1 and fp_detffg_1, whose clocked flip-flop runs on a pulse made at each clock edge. Master-slave cells, and dual-edge cells that are not pulsed, will keep the clock axis to 1.263 ns. Setup, hold, pulse width and period trials load Q with 0.01 pF.

## Input edges

Every slew on an index, a bench parameter or a deck is the 20% to 80% time, as in the kit's Liberty. A source is therefore a straight ramp over the slew divided by 0.6, from rail to rail. The deck writer and the benches share this rule, and tests/test_char.py measures the 20% to 80% time of the CLK and D sources of written decks in ngspice.

A minimum pulse width shorter than the clock ramp is applied as a triangle whose edges keep the slope of the full ramp and cross 50% of VDD the pulse width apart.

## Runs

A job is one table, or the delay and energy grid of one corner. Each job has its own deck and one ngspice process, which runs every trial of the job with `alterparam` and `reset`, one thread a process. As many jobs run at a time as the machine has cores (`-j`, JOBS in the Makefile). The results do not depend on the number of jobs, because each job runs its trials in a fixed order and the slow corner starts only when the typical one has finished. Search trials run with a largest time step of 10 ps. The error of that step is held under 1 ps by one comparison at a 1 ps step in tests/test_char.py. Delay points take 200 ps of step for each pF of load, from 10 ps up to at most 25 ps, because the output edges at large loads are slow. At ss, 25 ps against 10 ps moved the delays at 0.3 pF by 0.4 ps, their slew by 0.1 ps and the output energy by 0.03%, and at 0.12 pF with a 0.3 ns clock the delay by 0.6 ps and the slew by 0.1 ps.

Every deck is valid at every index point. The time points of each source strictly increase at every clock and data slew up to 1.263 ns and at every value that a search can try, because a phase that would not hold both of its ramps is stretched, and the hold deck's second edge waits until the first edge has been judged, which leaves the low phase room for both clock ramps. A stretch is exactly zero at the slews where the ramps already fit, so those trials are unchanged. fpchar evaluates the sources of each trial with the trial's parameters before it runs it, and refuses the trial where a time point does not follow the one before. Without this, ngspice warns about non-increasing PWL time points and simulates another waveform than the deck describes, which happened to 43 hold trials at the 0.3 ns clock slew before the decks were changed. The unit test char.sources_increase evaluates every deck kind at every slew of the kit's index up to 1.263 ns and at 41 values across each search range, for a pulsed and a master-slave cell at tt and ss, and char.sources_catch_overlap shows that the hold deck as it was fails that check at 0.3 ns.

Each trial starts from the stored state that it needs, set by `.ic` on the cell's state node S and its inverse SB, with the clock at rest. The operating point then settles the pulse chain, node X and the floating nodes of the stack, so no clock edge is spent on setting the state. fpchar prints the runs, searches and CPU time of each job, and at the end the number of ngspice processes and runs, the CPU time of all ngspice processes and the elapsed time.

## Searches

Setup, hold, pulse widths and the least period are found by a bracketed secant search of at most six trials (src/char/search.cpp). Each trial gives a figure that is at most zero where the trial passes, and passing must grow with the searched value. The first trial is at the middle of the start bracket and the second at the end to which it points, so a good start closes the bracket in two trials. The search then widens the bracket outwards, one trial at a time, until the lower end fails and the upper end passes. It then narrows the bracket with secant steps that carry the Illinois weight. It takes a bisection instead wherever two steps together did not halve the bracket, or where an end of the bracket lies 0.4 or more from zero. A failed capture reads +1 and a trial judged on the kept value about +-0.5, while a growing delay stays nearer zero, so such an end marks a step rather than a slope. It stops when the bracket is 4 ps wide or less, when six trials are spent, or, on a slope, when a trial's figure is within 0.005 of zero. On a slope the value written is the secant root of the last bracket. On a step it is the middle of a bracket of 4 ps or less, and the passing end of a wider one, so that a search cut short by its trial count errs on the safe side. A hold search on a step writes the passing end however narrow the bracket, so that the cell keeps its value at every hold entry.

Each search has a range. Setup runs from -1.0 to 0.9 ns and hold from -1.0 to 1.2 ns. Pulse widths run from 0.01 ns to 1.0 ns or the clock ramp plus 0.5 ns, whichever is longer, and the least period from 0.2 ns or 2.05 clock ramps to 2.5 ns or four clock ramps. The upper end of the width and period ranges is also the reference trial, so a wide pulse or long period reaches the rail at every clock slew. A search that passes at the least value of its range or fails at the greatest fails with that reason, also where it gets there on its last trial.

Of the 88 searches of fp_cpsff_1 at tt and ss in the characterisation stage of `.ci/run` on a clean clone of the commit "Hold trial judges Q once the latch has settled", which wrote the committed lib/ files again unchanged, 58 ended before their sixth trial, on a bracket of 4 ps or less or on a figure near zero, and 9 more on their sixth trial with a bracket of 4 ps or less. 5 ended on the trial count with a bracket of 4 to 10 ps and 16 with a wider one, up to 256 ps. Most of the wide ones lie at the sharpest clock slew, which is the first row of each table and starts from no row before it, at the slowest data slew, or at the first pulse width and period points. Most of them are slopes, where the secant root stays close: at tt, setup with D rising at a 0.0186 ns clock and 1.263 ns data slew is written as 561.0 ps after a bracket of 215 ps, and the CLK to Q delay of that trial crosses its 10% limit near 544 ps (the same deck run at 10 ps steps of the data offset).

## Setup and hold

A setup trial starts with Q at the old value and D equal to it. D moves to the new value at the searched offset before the CLK edge, and the trial fails when Q does not hold the new value 0.8 ns after the edge, or when the CLK to Q delay has grown by more than 10% over its value with D settled 0.9 ns before the edge. Setup of a pulsed cell can be negative and is written as found.

A hold trial holds two edges, and each edge is judged once its pulse and its data ramp are over and the latch has had time to settle. That point lies a settling time after the later of 0.8 ns plus half the clock ramp and the end of the data ramp (the offset plus half the ramp). The settling time is 0.6 ns times the corner's slowness, 0.6 ns at tt and 0.96 ns at ss. Where an edge is judged, the two state nodes must lie at least half the supply apart, and every node that the cell's restore key names (X of fp_cpsff_1) must be back above 90% of VDD. Otherwise the trial fails, because a latch that is still resolving can end either way, and a settling time that is too short can therefore only lengthen the hold, never let a flip through. The second edge comes after the first edge has been judged. The trial's figure is the worse of the two criteria:

- At the first edge D differs from Q, so the edge changes Q, and D returns at the searched offset after the edge. The trial fails when the CLK to Q delay has grown by more than 10% over its value with D returning 1.2 ns after the edge, or when Q does not hold the new value where the edge is judged.
- At the second edge D equals Q, and D then moves at the same offset. The trial fails when Q leaves its rail by more than half the supply at any time from the edge until it is judged. This is the case where the delay rule alone has no delay to judge and would accept data that overwrites Q after the edge (Design review table, Cases from a second reading of the specification, case 1).

A hold value is one at which the cell keeps its value, so a hold search that ends on a step writes the passing end of its last bracket (Searches).

Hold of a pulsed cell is close to its pulse width, so it is large and positive. Hold of a master-slave or dual-edge cell lies near zero or below, so every hold search may reach down to -1.0 ns. A pulsed cell's first bracket is 0.25 to 0.4 ns and a master-slave cell's -0.05 to 0.05 ns. tests/test_fpchar.py characterises the hold of a transmission-gate master-slave stand-in (tests/cases/char/standin_ms.spice) whose data path is four inverters long, and finds it negative.

## Pulse width and least clock period

A pulse width trial stores a 1 and then a 0, each through a clock pulse of the searched width (CLK high), or through the rising edge that ends a low phase of the searched width (CLK low). It fails on a wrong stored value, or on a CLK to Q delay of either edge more than 10% over its value at 1 ns.

The least clock period is searched with alternating data (0, 1, 0, 1 at successive edges), with D moving at each falling clock edge, so that node X must restore between captures. A trial fails on a wrong stored value, or on a CLK to Q delay at any of the four storing edges more than 10% over its value at a 2.5 ns period. It is searched at clock slews of 0.0186 and 0.1 ns and the worse result is written as min_period on CLK. The 0.3 ns edge is left out because its ramp alone sets a 1 ns period, which a 50% duty clock cannot go below. block/sta.tcl is to report the min period section without -violators, and its reader is to fail when the section has no row while a pulsed cell is in the netlist.

## Energy, leakage and capacitance

Energies are taken from the VDD source over a window from just before an input edge until just before the next one. Leakage over such a window is below 0.01 fJ and is not removed. The energy of a clock edge that stores a new value belongs to the CLK to Q arc, as in the kit's Liberty: the arc's rise_power is that energy less the charge of the load (load times VDD squared), and its fall_power is the energy as drawn. The CLK pin's groups carry the idle edges, with D equal to Q (`!D&!Q` and `D&Q`), and give zero rise energy where D differs from Q. The D pin's energy is taken with the clock low.

Leakage is the supply current at the end of a 200 ns transient that starts from the forced state, for each of the eight states of CLK, D and Q. The state is checked on Q at the end of the run. cell_leakage_power is the mean of the eight.

Pin capacitance is the charge that the pin's source delivers over its edge, divided by VDD, at the sharpest edge of the pin's energy table. The CLK edges are idle ones.

## Logs and the Liberty writer

The title line of each deck names the cell, the kind of measurement, the corner folder, process, VDD, temperature and thresholds. The log holds it each time ngspice loads the circuit, every `alterparam` line, ngspice's own line with the temperature of each analysis, every measurement block, and one `fp_result` line for each search with the clock slew, data slew and value. fplib refuses, naming the file and line:

- a log whose corner differs from the corner being written, or whose conditions differ from the other logs of the corner;
- an analysis at a temperature other than the title's, or a supply measured away from the title's VDD by more than 1 mV;
- a missing or failed measurement, an unparsed measurement line and a garbled number;
- a failed search (`fp_failed`), a table with a point missing, and a run that did not store or hold the values it was written for;
- any ngspice warning about a source or a time step, such as non-increasing PWL time points, because the trial then ran on another stimulus than its deck's.

The characterisation stage of `make check` prints the number of such warnings in the logs of its run.

The process, VDD and temperature of the library, its operating conditions and thresholds are taken from the logs. The area is read from the cell's LEF.

## Verilog model

The model is a rising-edge flip-flop with no reset that starts unknown. Its specify block gives the CLK to Q path delays at a 0.05 ns clock slew and a 0.01 pF load, the greatest setup, hold and pulse width values of the tables, and min_period, all from the tt library. The notifier drives nothing, so a timing-check violation in a logic simulation does not force the state to X. iverilog reads the model with -gspecify. Yosys reads it without -specify, and with -specify it refuses $setuphold with a notifier, $width and $period.

## Output drive

A cell whose name ends in _1 must drive Q nearly as strongly as the kit's sg13g2_dfrbp_1. The check, tools/drive.py, holds the Q rise and fall transitions of every such cell at 0.3 pF to at most 1.2 times those of sg13g2_dfrbp_1. `make drive` runs it on build/lib at tt and ss once the Liberty is written, and it is the drive stage of `make check`.

Each clocked arc on Q (rising_edge or falling_edge) and each edge is judged on its own. The rise_transition and fall_transition tables are read at 0.3 pF, which is the last load point of the project's tables, and a table whose load axis has no 0.3 pF point is interpolated along it. At each point of the cell's own clock slew index, the kit table is interpolated along its clock slew axis, so that both figures belong to the same clock slew. The worst ratio over these points is reported and held to the limit. Which axis is the clock slew and which the load is taken from variable_1 and variable_2 of each table's template.

The kit library is the one in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib nearest to the cell library in nom_process, nom_voltage and nom_temperature. Each difference is counted in steps of 1 of process, 10 mV and 5 C, and the steps are summed. The nearest kit library must lie within one step, and no other may be as near. tt (1.2 V, 27 C) is therefore compared with sg13g2_stdcell_typ_1p20V_25C and ss (1.08 V, 125 C) with sg13g2_stdcell_slow_1p08V_125C, while a corner such as ss_1p08V_150C, 25 C from the nearest kit library, fails.

The check fails on a file that cannot be read, a missing cell, pin, arc or table, an unparsed value, a point off a table's axes, a library with no _1 cell, and a corner with no kit library. It prints the kit library chosen for each library, then one row for each cell, library, arc and edge with the clock slew of the worst point, both transitions in ns, the ratio and the result, and exits non-zero on any failure. tests/test_drive.py runs it on made-up libraries in tests/cases/drive and on the committed lib/ files.

The figures of fp_cpsff_1 are from `python3 tools/drive.py` on the lib/ files of the commit "Pending: the wiring figure of the layout with less Metal2, and the Metal2 length that misses 5 um", which hold the layout with less Metal2.

| corner | edge | clock slew (ns) | fp_cpsff_1 (ns) | sg13g2_dfrbp_1 (ns) | ratio |
|---|---|---|---|---|---|
| tt | rise | 0.05 | 1.190 | 1.215 | 0.980 |
| tt | fall | 0.0186 | 0.905 | 0.907 | 0.998 |
| ss | rise | 0.0186 | 1.848 | 1.874 | 0.986 |
| ss | fall | 0.0186 | 1.498 | 1.499 | 0.999 |

Both edges lie within 2.1% of the kit's, so the 1.2 limit leaves about 20% for the cell to lose before it fails. tests/test_char.py shows that the check catches the output nMOS (XON) at half its width. It copies build/extracted/fp_cpsff_1.spice, in which XON is the one nMOS whose gate is sb and whose other two terminals are Q and VSS, and halves its width. It then characterises the copy with `fpchar fp_cpsff_1 --netlist COPY --description char/library.toml --corners tt --only delay`, writes the Q transitions of the delay log into a copy of the committed tt library and requires the check to fail. This costs 25 ngspice runs, which took 11 to 16 CPU-s in the cell tests of commit 2e17bd1, depending on the load of the machine, and 9.8 CPU-s in those of the commit named above. The same steps run at any corner with `python tests/test_char.py CORNER` (the venv's Python, with FP_BUILD_DIR set), and the figures below are from that command at tt and ss on the commit named above.

| XON at half width | edge | clock slew (ns) | fp_cpsff_1 (ns) | sg13g2_dfrbp_1 (ns) | ratio | result |
|---|---|---|---|---|---|---|
| tt | rise | 0.05 | 1.189 | 1.215 | 0.979 | pass |
| tt | fall | 0.0186 | 1.876 | 0.907 | 2.069 | fail |
| ss | rise | 0.0186 | 1.846 | 1.874 | 0.985 | pass |
| ss | fall | 0.0186 | 3.159 | 1.499 | 2.107 | fail |

## Checks against second simulations

tests/test_char.py runs after the Liberty is written (`make cell-tests`, with tests/test_race.py) and compares the committed kinds of figure with simulations of its own. The results below are from its run on the committed lib/ files of the commit "Hold trial judges Q once the latch has settled" (`make cell-tests`, and tests/test_char.py again with `-o log_cli=true --log-cli-level=INFO` for the figures that it logs).

| figure | second simulation | result |
|---|---|---|
| ramp of a written deck | the 20% to 80% time of CLK and D, measured in ngspice | equal to the slew asked for, within 0.5% |
| 10 ps step of a search trial | the same setup trial at a 1 ps step | 273.98 ps against 273.71 ps of CLK to Q |
| setup, D rising, 0.3 ns data and 0.1 ns clock slew | an own deck swept at 1 ps steps around the value | 22.04 ps against a change at 22.54 ps |
| hold, D rising, same point | the same, with the edges of the hold deck at tt, the second edge watched 1.5 ns past its pulse and data ramp, and the latch settled at both judged points | 257.56 ps against a change at 253.06 ps, and the cell keeps its value at the listed hold |
| every hold entry at tt and ss | the rows cpsff_1_hold_slow_d and cpsff_1_hold_kept (doc/fp_cpsff_1.md, Benches) | Q stays within 0.53% of VDD of its rail (signoff run of the same commit) |
| CLK capacitance | the CLK pin share of benches/energy_cpsff_1.sp | 3.67 fJ a cycle (2.55 fF times VDD squared) against 4.05 fJ, within the 20% allowed |
| min_period at tt | an own deck with alternating data at 0.1 ns clock slew | passes 3% above 370.9 ps and fails 3% below |

The energy bench reads about 10% more than the pin capacitance, because its sg13g2_buf_2 driver draws part of its own energy with the load (tests/test_energy.py).

## Cost

The characterisation stage of `.ci/run` on a clean clone of the commit "Hold trial judges Q once the latch has settled", under `taskset -c 0,1`, characterised fp_cpsff_1 at tt and ss with 536 ngspice trials in 22 processes, in 148.7 CPU-s of ngspice and 75 s, and wrote the committed lib/ files again unchanged. The same trials, run again by the fpchar of that clone with `-j 2` under `taskset -c 6,7`, took 153.7 CPU-s of ngspice and 78 s, and the Liberty written from their logs was the same. The plan's budget for this cell is 270 CPU-s, a ninth of 2,400 CPU-s. Runs of one set of trials on this machine have differed by up to 30% in CPU time (194.1 to 256.2 CPU-s for the 534 trials of an earlier layout, the latter with six jobs at a time), and CI prints the figures of its own run in the characterisation stage. The table is from the run under taskset.

| job, both corners | runs | CPU-s |
|---|---|---|
| delay and output energy, 25 points | 50 | 18.9 |
| hold, rise and fall | 202 | 66.0 |
| setup, rise and fall | 161 | 29.8 |
| minimum pulse width, high and low | 62 | 18.5 |
| least period | 25 | 8.4 |
| clock energy, data energy, leakage | 36 | 12.0 |

The two hold criteria share one trial, so the pulsed hold rule costs a longer trial and no second search. Each hold trial runs until both of its edges have settled, and the hold searches of both corners took 66.0 CPU-s. The design review estimated about 970 CPU-s for the rule over six pulsed cells at tt and ss, with separate trials for D equal to Q (Design review table, change A). 21 of the 36 hold searches spend all six trials, because Q either keeps its value or flips, so the search cannot interpolate and bisects.

## Block clock slew

block/sta.tcl is to report max slew with the propagated clock at every corner and fail on any pulsed CLK pin over its max_transition, because signoff's clock slew limit belongs to its block checks and this library's configuration runs only the routed DRC and LVS on the block.
