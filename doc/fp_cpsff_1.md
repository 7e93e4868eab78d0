# fp_cpsff_1

fp_cpsff_1 is a rising-edge D flip-flop built as the clocked-pair-shared implicit-pulsed flip-flop of Comparative Analysis of Low Power Sequential Elements (section 3), with the conditional discharge that the paper describes there. Its schematic is cells/fp_cpsff_1.spice, and the layout recipe src/cells/fp_cpsff_1.cpp takes every width, length and finger count from that file.

## Circuit

A chain of five inverters (XC1 to XC5) makes CLKDB, the inverted and delayed clock. The sampling pulse is the overlap of CLK and CLKDB, which starts when CLK rises and ends when CLKDB falls.

Node X is pulled up at all times by P1, a long-channel pMOS with its gate on VSS. The evaluation stack below X is four transistors high: XN5 (gate SB) from X to W, N1 (gate D) from W to Z, N3 (gate CLK) from Z to TAIL and N4 (gate CLKDB) from TAIL to VSS. N3 and N4 form the clocked pair, which the second stage shares through node Z.

The storage node S is pulled up by P2 (gate X) and pulled down by N2 (gate DB) into Z, where DB is D inverted by I1. S is held by a latch of a forward inverter XL1 (S to SB) and a weak long-channel feedback inverter XL2 (SB to S). The output inverter XO is driven from SB, so Q follows S and the output load never reaches the storage node.

When D is high and the cell holds a 0, the stack discharges X during the pulse, P2 sets S, and SB falls. SB turns XN5 off, which ends the discharge, and P1 restores X. When D is low, N1 is off and X stays high, while N2, N3 and N4 clear S. While D and Q are both high, SB is low and XN5 keeps the stack off, so X does not switch and P1 draws no current through the stack. This is the conditional discharge (N5 of the paper). Without it X was discharged on every pulse while D was high, with P1 fighting the stack for the whole pulse.

| pin | direction | function |
|---|---|---|
| D | input | data, sampled on the rising edge of CLK |
| CLK | input | clock |
| Q | output | stored data |
| VDD, VSS | supply | 1.2 V and ground |

## Devices

Lengths are 0.13 um except for P1, XC4P and XL2, where the long channel is the point. cellgen refuses a finger narrower than 0.15 um or wider than the row allows, which is 0.90 um for nMOS and 1.16 um for pMOS.

| device | drain, gate, source | W (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| XC1N, XC1P | CLKD1, CLK, VSS / VDD | 0.15, 0.30 | 0.13 | 1 | first chain stage, on the CLK pin |
| XC2N, XC2P | CLKD2, CLKD1 | 0.15, 0.22 | 0.13 | 1 | chain |
| XC3N, XC3P | CLKD3, CLKD2 | 0.15, 0.22 | 0.13 | 1 | chain |
| XC4N | CLKD4, CLKD3, VSS | 0.15 | 0.13 | 1 | chain, re-arms after CLK falls |
| XC4P | CLKD4, CLKD3, VDD | 0.15 | 0.40 | 1 | chain, sets the pulse width |
| XC5N, XC5P | CLKDB, CLKD4 | 0.30, 0.45 | 0.13 | 1 | last chain stage, drives N4 |
| XP1 | X, VSS, VDD | 0.45 | 1.30 | 1 | always-on pull-up of X |
| XN5 | X, SB, W | 0.74 | 0.13 | 1 | conditional discharge, off while Q is 1 |
| XN1 | W, D, Z | 0.74 | 0.13 | 1 | data device of the stack |
| XN3 | Z, CLK, TAIL | 0.55 | 0.13 | 1 | clocked pair, CLK |
| XN4 | TAIL, CLKDB, VSS | 0.74 | 0.13 | 1 | clocked pair, CLKDB |
| XP2 | S, X, VDD | 0.74 | 0.13 | 1 | sets S |
| XN2 | S, DB, Z | 0.74 | 0.13 | 1 | clears S through the clocked pair |
| XI1N, XI1P | DB, D | 0.42, 0.30 | 0.13 | 1 | data inverter |
| XL1N, XL1P | SB, S | 0.74, 0.45 | 0.13 | 1 | latch, forward |
| XL2N, XL2P | S, SB | 0.15, 0.15 | 0.50 | 1 | latch, feedback |
| XON, XOP | Q, SB | 0.74, 1.12 | 0.13 | 1, 2 | output |

The cell has 25 transistors, 12 of them clocked (the chain, N3 and N4). The CLK pin carries 1.00 um of gate (N3 and XC1), against 1.86 um in sg13g2_dfrbp_1.

## Layout

The cell is 13.92 um wide (29 sites, 52.62 um2), as wide as sg13g2_dfrbp_1. The recipe lists three column orders, and cellgen draws the narrowest that routes. The drawn order places XN5 between N3 and N1, with P1 over N4 and the input inverter between N1 and N2. X, S, SB, Z and CLKDB are labelled on Metal1 in the top cell for the benches, which probe them by these names.

## Sizing

### Pulse chain

The chain has five inverters (k = 2). The pulse has to cover the capture, which runs from the CLK edge through the discharge of X, the rise of S, the fall of SB below 10% of VDD and the output inverter to Q. That path is slowest at -40 C with a 0.3 ns clock slew, where N3 conducts only as CLK climbs and P2 turns on late. On the extracted cell it takes 343 ps at tt, 519 ps at ss and 449 ps at sf there.

The chain is sized on the extracted netlist, not on the schematic. Its devices are the smallest of the cell, and the wiring that the generator draws adds about as much capacitance to every chain net as the gates it drives. A chain sized on the schematic comes out about twice as long after extraction and widens the hold window for nothing. XC4P is 0.15 by 0.40 um. With the conditional device the stack is one transistor higher and the capture is taken to SB rather than X, so the capture ends 45 to 81 ps later than on the cell without XN5 (pulse bench of the signoff run of the commit "Size the pulse chain of fp_cpsff_1 on the extracted cell"), while the pulse did not change. The least margin is 24.5% at sf -40 C with a 0.3 ns slew, above the 20% of the specification, and the chain is kept.

Only the pull-up of XC4 is long. It lies in the path that ends the pulse (CLK rising, CLKD1 falling, CLKD2 rising, CLKD3 falling, CLKD4 rising, CLKDB falling), while the devices that re-arm the chain after CLK falls stay short and small. A long pMOS gives the same delay as a long nMOS of about twice the gate area, so it costs less switched charge per cycle. XC5 is short so that CLKDB falls sharply, which keeps the end of the pulse well defined.

Long-channel devices slow down more with temperature than the short-channel capture path does. The pulse is therefore 10.4% (sf, 0.3 ns) to 24.8% (tt, 20 ps) longer at 125 C than at -40 C, and the margin is lowest at -40 C.

XC1 is small (0.15 and 0.30 um) because its gates load the CLK pin. Its pMOS is twice as wide as its nMOS, and the higher switching point lengthens the pulse on a slow clock edge, in step with the later turn-on of N3.

### Node X

X has to fall below 7.5% of VDD with the evaluation path held on and must be restored within 2 ns after the pulse. The first figure rises with the strength of P1 against the stack and the second falls with it, and P1 four times wider must break the first.

P1 is 0.45 by 1.30 um. Against the four-high stack of XN5, N1, N3 and N4, X settles at 4.10% to 5.54% of VDD over the corners and temperatures, highest at sf -40 C. Four times wider, P1 holds X at 18.5% to 35.1%. XN5 has the width of N1, so that the stack loses as little strength as a fourth device allows.

XN5 also shortens the restore. The discharge ends as soon as SB has fallen, so X bottoms at 0.7% to 3.6% of VDD instead of being held low to the end of the pulse, and P1 restores it within 0.41 ns at the slowest point, against the 2.0 ns of the specification.

The gate area of P1 also serves as capacitance on X. After a capture of 0, Z and TAIL are left at ground. When D then rises while CLK is still high, N1 shares the charge of X and W with Z and TAIL, and X drops. If X drops far enough, P2 turns on and pushes S up outside the pulse. W is charged through XN5 while SB is high, so the drop is smaller than with the three-high stack. On the extracted cell S rises by 6.9% to 10.7% of VDD (s_bump_pct of the pulse bench, highest at tt 125 C), where the cell without XN5 read 18.4% at tt 125 C in the signoff run of that commit.

### Stack and CLK capacitance

N3 is the only device of the stack on CLK, and it is 0.55 um wide. A wider N3 shortens the capture, mainly at the 0.3 ns slew, but every 0.1 um adds about 0.15 fF to the CLK pin. N4 (0.74 um) is on the internal CLKDB, N1 (0.74 um) on D and XN5 on SB, so none of them loads the CLK pin. They are kept at one finger to hold the capacitance of W, Z and TAIL down, because that capacitance sets the charge-sharing drop of X described above.

### Second stage and latch

P2 and N2 are 0.74 um. P2 must overcome XL2N, and N2 must overcome XL2P through N3 and N4, which is why the feedback inverter is long and narrow (0.15 by 0.50 um). XL1 has a strong nMOS (0.74 um) against a 0.45 um pMOS. Its low switching point lets SB fall early while S rises slowly through P2. XO has the sizes of the kit's sg13g2_inv_1, with the 1.12 um pMOS in two fingers.

## Results

Every figure below is for the extracted cell. The drawn checks and the rows come from `signoff run signoff/finch_pulse.toml` on the commit "fp_cpsff_1 with the conditional discharge, its energy bench and two planted faults". The pulse widths, capture times and X levels come from

    signoff sim signoff/finch_pulse.toml pulse_cpsff_1 --corner CORNER
    signoff sim signoff/finch_pulse.toml keeper_cpsff_1 --corner CORNER

for CORNER in tt, ss and sf on the same commit, after `make` and `signoff extract signoff/finch_pulse.toml fp_cpsff_1`. These commands run every temperature and clock slew that the specification rows name. t_rise and t_fall are measured from the CLK edge, and the margin is the lesser of the two margins.

| corner | temp (C) | clk_slew | pw (ps) | t_rise (ps) | t_fall (ps) | margin (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 20p | 372.5 | 234.0 | 200.5 | 37.2 |
| tt | -40 | 300p | 458.5 | 342.5 | 310.0 | 25.3 |
| tt | 125 | 20p | 464.8 | 240.9 | 205.7 | 48.2 |
| tt | 125 | 300p | 531.8 | 322.2 | 287.1 | 39.4 |
| ss | -40 | 20p | 614.6 | 384.8 | 336.9 | 37.4 |
| ss | -40 | 300p | 748.6 | 518.7 | 472.2 | 30.7 |
| ss | 125 | 20p | 730.2 | 366.5 | 320.1 | 49.8 |
| ss | 125 | 300p | 839.0 | 476.9 | 431.2 | 43.2 |
| sf | -40 | 20p | 473.5 | 321.1 | 266.2 | 32.2 |
| sf | -40 | 300p | 595.3 | 449.4 | 397.8 | 24.5 |
| sf | 125 | 20p | 559.3 | 307.0 | 254.6 | 45.1 |
| sf | 125 | 300p | 657.5 | 409.9 | 359.6 | 37.7 |

| corner | temp (C) | x_low (% of VDD) | restore (ns) | QH (% of VDD) |
|---|---|---|---|---|
| tt | -40 | 4.65 | 0.273 | below 0.001 |
| tt | 125 | 4.32 | 0.398 | below 0.001 |
| ss | -40 | 4.67 | 0.274 | below 0.001 |
| ss | 125 | 4.10 | 0.410 | below 0.001 |
| sf | -40 | 5.54 | 0.289 | below 0.001 |
| sf | 125 | 4.95 | 0.409 | below 0.001 |

Every run captured both edges. The least margin is 24.5% (sf, -40 C, 0.3 ns), the highest X level 5.54% (sf, -40 C) and the longest restore 0.41 ns (ss, 125 C), against limits of 20%, 7.5% and 2.0 ns. The falling margin is at least 32.3% everywhere. The same run passes drc, abutment (27 junctions in 9 rows), lvs (25 devices and 5 ports), pex (14.91 fF of wiring), lef and original for the cell.

### Energy against sg13g2_dfrbp_1

benches/energy_cpsff_1.sp runs the cell and sg13g2_dfrbp_1 side by side at tt 27 C and 250 MHz. Q of each drives one sg13g2_inv_1, which drives fourteen more (FO14). CLK and D come from sg13g2_buf_2 cells, and every cell, driver and load has a supply of its own. The energy of a flip-flop per cycle is the charge from its own VDD times VDD, plus the CLK and D pin share, which is the energy of its two drivers less that of two unloaded drivers fed from the same sources. Each pattern runs 16 cycles after two settling cycles, with a 20 ps largest step. signoff gives the bench the kit's cells extracted from the kit's layout by the same Magic deck as fp_cpsff_1. The figures are from `signoff sim signoff/finch_pulse.toml energy_cpsff_1 --corner tt` on the extracted cells of the commit named above, and the schematic columns from the same bench with `--schematic`.

| pattern | fp_cpsff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | ratio | fp_cpsff_1, schematic (fJ) | sg13g2_dfrbp_1, schematic (fJ) |
|---|---|---|---|---|---|
| all zero | 27.30 | 27.01 | 1.011 | 14.53 | 25.71 |
| all one | 27.47 | 27.24 | 1.008 | 14.59 | 25.85 |
| 25% | 35.13 | 36.00 | 0.976 | 20.94 | 33.85 |
| 50% | 42.87 | 44.88 | 0.955 | 27.31 | 41.88 |
| 100% | 58.31 | 62.60 | 0.931 | 40.16 | 58.02 |
| CLK pin share, D low | 4.36 | 5.06 | 0.862 | 2.89 | 5.86 |
| CLK to Q, Q rising (ps) | 231.9 | 170.0 | | 194.3 | 191.8 |

With D held high the cell draws 1.006 times its D-low energy, which the project's own row cpsff_1_energy_high_over_low holds to at most 1.05. ratio_idle is 1.011 and ratio_25 is 0.976, so the cell misses both stretch rows of the specification (at most 0.8). The schematic alone reads 0.565 and 0.619. The difference is the wiring that the generator draws: the pulse chain carries 1.3 to 1.5 fF on each of CLKD1 to CLKD4 and CLKDB, and CLK 1.26 fF, all switched on every clock edge whatever the data. That wiring is the target of the placer's compaction.

## Planted faults

Both faults are [[fault]] entries of signoff/finch_pulse.toml. The faults check applies each patch to a copy of the project, rebuilds the generator and the cell from scratch (`make fresh`), extracts it and runs the named row at tt, ss and sf. The figures are from the signoff run named above.

| fault | patch | row | result |
|---|---|---|---|
| stage_removed | tests/faults/stage_removed.patch: XC3 and XC4 removed from schematic and recipe, XC5 driven from CLKD2 | cpsff_1_capture_margin | fails at all 12 points, from -86.2% (sf, -40 C, 20 ps) to -29.2% (ss, 125 C, 0.3 ns); the pulse at ss 125 C is 261 ps at 20 ps and 370 ps at 0.3 ns, against captures of 368 ps and 479 ps |
| wide_p1 | tests/faults/wide_p1.patch: XP1 1.80 um wide in two fingers, moved over XN5 in the recipe | cpsff_1_x_discharge | fails at all 6 points, from 18.5% to 35.1% of VDD (sf, -40 C) |

The chain is not uniform, because XC4P carries much of its delay, so the stage-removal patch names the pair it removes. Removing the outer pair XC1 and XC2 instead (XC3 then driven by CLK) takes less of the pulse away. That variant is kept as tests/cases/cellgen/outer_pair.spice with the column order tests/cases/cellgen/outer_pair.recipe, which ctest draws as cellgen.outer_pair. Drawn from these files, extracted by `signoff extract` and run with the pulse bench through `signoff sim` at tt, ss and sf, it missed the capture margin row at -40 C at every corner (least 8.96% at sf with 0.3 ns, 13.3% at ss with 0.3 ns) and held it at 125 C (least 25.7% at sf with 0.3 ns, 30.6% at ss with 0.3 ns). The outer pair would therefore also be caught by the row, though not at ss 125 C.

## Benches

benches/pulse_cpsff_1.sp clocks the cell at 250 MHz with the edges at 1, 5 and 9 ns. The first edge stores a 0, D rises 1.5 ns after it while CLK is still high, the edge at 5 ns captures the 1 and the edge at 9 ns captures the 0 again after D has fallen. The pulse width runs from CLK rising through 50% of VDD to CLKDB falling through 50%. A rising capture is complete when Q has crossed 50% of VDD and SB is below 10%, and a falling capture when S and Q have both crossed 50%. X is not part of the definition, because XN5 stops the discharge as soon as SB falls. Each watched node is forced across its threshold half a period after the edge, so a capture that never completes reads as late and gives a large negative margin instead of a failed measurement. captured_rise and captured_fall check Q before and after each edge, and margin_pct is -100% when either is 0. The bench also prints s_bump_pct, the peak of S while D rises after the stored 0, and x_bottom_pct, the lowest X during the rising capture. It writes pulse_cpsff_1.dat (CLK, CLKDB, X, S, SB, Q) for the tests and has no default for clk_slew, because the specification rows always set it.

benches/keeper_cpsff_1.sp has two instances of the cell. xhold has D and CLK tied high, and CLKDB and SB forced high by voltage sources on its inner nets. x_low_pct is its X at the DC operating point, and qh_pct its output. The project's own row cpsff_1_hold_forced holds qh_pct below 10% of VDD, because a force on a net that the layout does not label connects to nothing and leaves the latch free. restore_ns is measured on xdut, which stores a 0 at the edge at 1 ns and captures a 1 at 5 ns, from CLKDB falling through 50% of VDD to the last rise of X through 90%. No initial condition is set on an inner net, so the figure does not depend on the state the latch powers up in.

tests/test_benches.py runs both benches on behavioural stand-ins (tests/cases/standin_pulse.spice and tests/cases/standin_keeper.spice) whose figures are known in advance. It recomputes the pulse width, the capture times and the margins from pulse_cpsff_1.dat at tt 27 C with a 20 ps slew and at ss 125 C with a 0.3 ns slew, and compares the operating-point X level with the end of a 30 ns transient under the same forced inputs at tt 27 C and sf -40 C. With SB forced low on xhold, X must read above 95% of VDD, and with the SB force moved to a net the cell does not have, QH must read above 90%.
