# fp_cpsff_1

fp_cpsff_1 is a rising-edge D flip-flop built as the clocked-pair-shared implicit-pulsed flip-flop of the comparison paper (Comparative Analysis of Low Power Sequential Elements, section 3). Its schematic is cells/fp_cpsff_1.spice. The layout recipe takes every width, length and finger count from that file.

## Circuit

A chain of five inverters (XC1 to XC5) makes CLKDB, the inverted and delayed clock. The sampling pulse is the overlap of CLK and CLKDB, which starts when CLK rises and ends when CLKDB falls.

Node X is pulled up at all times by P1, a long-channel pMOS with its gate on VSS. The evaluation stack below X is three transistors high: N1 (gate D) from X to Z, N3 (gate CLK) from Z to TAIL and N4 (gate CLKDB) from TAIL to VSS. N3 and N4 form the clocked pair, which the second stage shares through node Z.

The storage node S is pulled up by P2 (gate X) and pulled down by N2 (gate DB) into Z, where DB is D inverted by I1. S is held by a latch of a forward inverter XL1 (S to SB) and a weak long-channel feedback inverter XL2 (SB to S). The output inverter XO is driven from SB, so Q follows S and the output load never reaches the storage node.

When D is high during the pulse, the stack discharges X, P2 turns on and S is set. When D is low, N1 is off and X stays high, while N2, N3 and N4 clear S. After the pulse P1 restores X, which is ratioed against the stack while the pulse lasts.

| pin | direction | function |
|---|---|---|
| D | input | data, sampled on the rising edge of CLK |
| CLK | input | clock |
| Q | output | stored data |
| VDD, VSS | supply | 1.2 V and ground |

## Devices

Lengths are 0.13 um except for P1, XC4P and XL2, where the long channel is the point. Every finger lies between 0.15 um and the layout limits (0.74 um nMOS, 1.0 um pMOS).

| device | drain, gate, source | W (um) | L (um) | fingers | role |
|---|---|---|---|---|---|
| XC1N, XC1P | CLKD1, CLK, VSS / VDD | 0.15, 0.30 | 0.13 | 1 | first chain stage, on the CLK pin |
| XC2N, XC2P | CLKD2, CLKD1 | 0.15, 0.22 | 0.13 | 1 | chain |
| XC3N, XC3P | CLKD3, CLKD2 | 0.15, 0.22 | 0.13 | 1 | chain |
| XC4N | CLKD4, CLKD3, VSS | 0.15 | 0.13 | 1 | chain, re-arms after CLK falls |
| XC4P | CLKD4, CLKD3, VDD | 0.15 | 0.40 | 1 | chain, sets the pulse width |
| XC5N, XC5P | CLKDB, CLKD4 | 0.30, 0.45 | 0.13 | 1 | last chain stage, drives N4 |
| XP1 | X, VSS, VDD | 0.45 | 1.30 | 1 | always-on pull-up of X |
| XN1 | X, D, Z | 0.74 | 0.13 | 1 | data device of the stack |
| XN3 | Z, CLK, TAIL | 0.55 | 0.13 | 1 | clocked pair, CLK |
| XN4 | TAIL, CLKDB, VSS | 0.74 | 0.13 | 1 | clocked pair, CLKDB |
| XP2 | S, X, VDD | 0.74 | 0.13 | 1 | sets S |
| XN2 | S, DB, Z | 0.74 | 0.13 | 1 | clears S through the clocked pair |
| XI1N, XI1P | DB, D | 0.42, 0.30 | 0.13 | 1 | data inverter |
| XL1N, XL1P | SB, S | 0.74, 0.45 | 0.13 | 1 | latch, forward |
| XL2N, XL2P | S, SB | 0.15, 0.15 | 0.50 | 1 | latch, feedback |
| XON, XOP | Q, SB | 0.74, 1.12 | 0.13 | 1, 2 | output |

The cell has 24 transistors, 12 of them clocked (the chain, N3 and N4). The CLK pin carries 1.00 um of gate (N3 and XC1), against 1.86 um in sg13g2_dfrbp_1.

## Sizing

### Pulse chain

The chain has five inverters (k = 2). The pulse has to cover the capture, which runs from the CLK edge through the discharge of X, the rise of S and two inverters to Q. That path is slowest at -40 C with a 0.3 ns clock slew, where N3 conducts only as CLK climbs and P2 turns on late. On the extracted cell it takes 298 ps at tt and 448 ps at ss there, so the pulse must be about 0.45 to 0.75 ns long at that point.

The chain is sized on the extracted netlist, not on the schematic. Its devices are the smallest of the cell, and the wiring that the generator draws adds 1.3 to 1.7 fF to every chain net, so the extracted pulse is about 1.8 times the schematic one while the capture grows by only 10% to 20%. A chain sized to give 30% margin on the schematic gave 57% after extraction and a pulse of up to 1.39 ns at ss 125 C, which widens the hold window for nothing. XC4P was therefore shortened from 0.90 um to 0.40 um, which brings the extracted least margin to 35.1% and the longest pulse to 0.84 ns. The schematic alone then misses the capture margin row at -40 C with a 0.3 ns slew (for example -2.4% at tt), and `signoff sim ... --schematic` shows this. The rows bind the extracted cell, which CI extracts and simulates on every run, so a change of the generator that moves the chain wiring is caught by the rows.

Only the pull-up of XC4 is long (0.15 by 0.40 um). It lies in the path that ends the pulse (CLK rising, CLKD1 falling, CLKD2 rising, CLKD3 falling, CLKD4 rising, CLKDB falling), while the devices that re-arm the chain after CLK falls stay short and small. A long pMOS gives the same delay as a long nMOS of about twice the gate area, so it costs less switched charge per cycle. XC5 is short so that CLKDB falls sharply, which keeps the end of the pulse and the start of the restore of X well defined.

Long-channel devices slow down more with temperature than the short-channel capture path does. The pulse is therefore 12% to 25% longer at 125 C than at -40 C, and the margin is lowest at -40 C.

XC1 is small (0.15 and 0.30 um) because its gates load the CLK pin. Its pMOS is twice as wide as its nMOS, and the higher switching point lengthens the pulse on a slow clock edge, in step with the later turn-on of N3.

### Node X

X has to fall below 7.5% of VDD with the stack on and must be restored within 2 ns after the pulse. The first figure rises with the strength of P1 against the stack and the second falls with it, and P1 four times wider must break the first.

P1 is 0.45 by 1.30 um. With the stack of N1 (0.74 um), N3 (0.55 um) and N4 (0.74 um), X settles at 3.1% to 4.2% of VDD over the corners and temperatures, and P1 restores X within 1.02 ns at the slowest corner. Four times wider, P1 holds X at 15% to 20% at -40 C.

The gate area of P1 also serves as capacitance on X. After a capture of 0, Z and TAIL are left at ground. When D then rises, N1 shares the charge of X with Z (and with TAIL while CLK is still high), and X drops. If X drops far enough, P2 turns on and pushes S up outside the pulse. With P1 at 0.45 by 1.30 um, X stays above 54% of VDD in this case and S rises by at most 10% of VDD at tt, ss and sf (s_bump_pct in the pulse bench), and by 22% in a probe at ff 125 C. A P1 of about the same strength with less than half the gate area (0.30 by 0.87 um) let X drop to 41% and S rise by 25% of VDD at tt 125 C.

### Stack and CLK capacitance

N3 is the only device of the stack on CLK, and it is 0.55 um wide. A wider N3 shortens the capture, mainly at the 0.3 ns slew, but every 0.1 um adds about 0.15 fF to the CLK pin. N4 (0.74 um) is on the internal CLKDB, and N1 (0.74 um) is on D, so neither loads the CLK pin. They are kept at one finger to hold the capacitance of Z and TAIL down, because that capacitance sets the charge-sharing drop of X described above.

### Second stage and latch

P2 and N2 are 0.74 um. P2 must overcome XL2N, and N2 must overcome XL2P through N3 and N4, which is why the feedback inverter is long and narrow (0.15 by 0.50 um). XL1 has a strong nMOS (0.74 um) against a 0.45 um pMOS. Its low switching point lets SB fall early while S rises slowly through P2, which balances the rising capture against the falling one (t_rise and t_fall differ by at most 8 ps). XO has the sizes of the kit's sg13g2_inv_1, with the 1.12 um pMOS in two fingers.

## Results

The figures below are for the extracted cell. They come from the signoff run of the commit "Size the pulse chain of fp_cpsff_1 on the extracted cell" (`signoff run signoff/finch_pulse.toml`, spec/values.csv), and the pulse widths and capture times from

    signoff sim signoff/finch_pulse.toml pulse_cpsff_1 --corner CORNER
    signoff sim signoff/finch_pulse.toml keeper_cpsff_1 --corner CORNER

for CORNER in tt, ss and sf, after `signoff extract signoff/finch_pulse.toml fp_cpsff_1`. These commands run every temperature and clock slew that the specification rows name. t_rise and t_fall are measured from the CLK edge, and the margin is the lesser of the two margins.

| corner | temp (C) | clk_slew | pw (ps) | t_rise (ps) | t_fall (ps) | margin (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 20p | 372.8 | 182.8 | 185.1 | 50.3 |
| tt | -40 | 300p | 458.8 | 297.8 | 293.4 | 35.1 |
| tt | 125 | 20p | 465.0 | 183.1 | 188.2 | 59.5 |
| tt | 125 | 300p | 532.0 | 269.2 | 268.0 | 49.4 |
| ss | -40 | 20p | 615.4 | 307.4 | 309.2 | 49.7 |
| ss | -40 | 300p | 749.4 | 447.9 | 443.4 | 40.2 |
| ss | 125 | 20p | 730.9 | 285.6 | 290.9 | 60.2 |
| ss | 125 | 300p | 839.7 | 402.8 | 400.6 | 52.0 |
| sf | -40 | 20p | 474.0 | 245.2 | 246.3 | 48.0 |
| sf | -40 | 300p | 595.9 | 380.9 | 377.0 | 36.1 |
| sf | 125 | 20p | 559.7 | 229.7 | 233.4 | 58.3 |
| sf | 125 | 300p | 658.0 | 339.5 | 337.2 | 48.4 |

| corner | temp (C) | x_low (% of VDD) | restore (ns) |
|---|---|---|---|
| tt | -40 | 3.55 | 0.638 |
| tt | 125 | 3.30 | 1.009 |
| ss | -40 | 3.54 | 0.760 |
| ss | 125 | 3.13 | 1.362 |
| sf | -40 | 4.19 | 0.668 |
| sf | 125 | 3.77 | 1.048 |

Every run captured both edges. The least margin is 35.1% (tt, -40 C, 0.3 ns), the highest X level 4.19% (sf, -40 C) and the longest restore 1.36 ns (ss, 125 C), against limits of 20%, 7.5% and 2.0 ns. The X level does not depend on the chain and equals the schematic's within 0.01 points.

## Planted faults

The two faults of this cell are not [[fault]] entries yet. They were simulated on the schematic with XC4P at 0.90 um, on a scratch copy of the project, with the same signoff sim commands and --schematic.

| fault | change | figure | result |
|---|---|---|---|
| one pulse-delay stage removed | XC3 and XC4 removed, XC5 driven from CLKD2 | pulse_cpsff_1.margin_pct at ss 125 C | -1434.6% at 20p (pulse 130 ps), -818.2% at 300p (pulse 218 ps), so the row fails |
| always-on pull-up widened | XP1 1.80 um wide (two fingers of 0.90 um), L unchanged | keeper_cpsff_1.x_low_pct at -40 C | 15.11% (tt), 16.79% (ss), 20.26% (sf), so the row fails |

With one stage removed X never falls below 7.5% of VDD inside the pulse, so the capture is read as complete half a period after the edge and the margin is strongly negative. The same devices removed from the extracted netlist, with its wiring left in place, gave -19.2% at 20p and -13.1% at 300p at ss 125 C. The widened P1 does not touch the chain, so its figures hold for the present sizing.

With XC4P at 0.40 um the stage removal was taken again on a drawn and extracted cell: the schematic and the recipe of a scratch copy lost XC3 and XC4, cellgen drew it (11.04 um wide), `signoff extract` extracted it and `signoff sim ... pulse_cpsff_1 --corner C` ran it. The capture margin was -10.6% at 20p and -7.5% at 300p at ss 125 C (pulse 263 ps and 372 ps against captures of 290 ps and 400 ps), and negative at every point of tt, ss and sf, so the row fails. The chain is not uniform, because XC4P carries much of its delay, so the fault patch has to name the pair it removes. Removing the outer pair XC1 and XC2 instead (XC3 then driven by CLK) could not be judged, because cellgen did not route that variant (the same notch on DB as the listed router misses).

## Benches

benches/pulse_cpsff_1.sp clocks the cell at 250 MHz with the edges at 1, 5 and 9 ns. The first edge stores a 0, D rises 1.5 ns after it while CLK is still high, the edge at 5 ns captures the 1 and the edge at 9 ns captures the 0 again after D has fallen. The pulse width runs from CLK rising through 50% of VDD to CLKDB falling through 50%. A rising capture is complete when X is below 7.5% of VDD and Q has crossed 50%, and a falling capture when S and Q have both crossed 50%. Each watched node is forced across its threshold half a period after the edge, so a capture that never completes reads as late and gives a large negative margin instead of a failed measurement. captured_rise and captured_fall check Q before and after each edge, and margin_pct is -100% when either is 0. The bench writes pulse_cpsff_1.dat (CLK, CLKDB, X, S, Q) for the tests. It has no default for clk_slew, because the specification rows always set it.

benches/keeper_cpsff_1.sp has two instances of the cell. xhold has D and CLK tied high and CLKDB forced high by a voltage source on its inner net xhold.clkdb, and x_low_pct is its X at the DC operating point. The latch state does not enter this figure, because N2 is off while D is high. restore_ns is measured on xdut, which is clocked normally and captures a 1, from CLKDB falling through 50% of VDD to the last rise of X through 90% of VDD.

The benches probe X, S and CLKDB and force CLKDB by their schematic names. Under a layout fault signoff keeps only the names labelled in the top cell, so the recipe labels X, S, Z and CLKDB on Metal1 in the top cell.

tests/test_benches.py runs both benches on behavioural stand-ins (tests/cases/standin_pulse.spice and tests/cases/standin_keeper.spice) whose figures are known in advance. It also recomputes the pulse width, the capture times and the margins from pulse_cpsff_1.dat at tt 27 C with a 20 ps slew and at ss 125 C with a 0.3 ns slew, and compares the operating-point X level with the end of a 30 ns transient under the same forced inputs at tt 27 C and sf -40 C.
