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
| XC4P | CLKD4, CLKD3, VDD | 0.15 | 0.45 | 1 | chain, sets the pulse width |
| XC5N, XC5P | CLKDB, CLKD4 | 0.30, 0.45 | 0.13 | 1 | last chain stage, drives N4 |
| XP1 | X, VSS, VDD | 0.15 | 0.43 | 1 | always-on pull-up of X |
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

The placer chooses the column order from the netlist. An nMOS and a pMOS with the same gate and output net (the chain stages, I1, XL1, XL2 and XO) form one column, and every other device starts in a column of its own. A bounded search of 4 restarts of 6,000 moves each, with fixed seeds, swaps, moves and reverses columns and may put a lone nMOS and a lone pMOS into one column. It scores each placement by its width, the span of every signal net, three times for the nets named short, a charge for every slot that more than five nets pass, and a charge for every column with two gate nets. The six best orders are placed, routed narrowest first, and the first that routes is drawn, so the same netlist always gives the same layout. The recipe names only the short nets (CLK, CLKD1 to CLKD4, CLKDB, TAIL and Z), the pins and the nets labelled for the benches (X, S, SB, Z and CLKDB).

The drawn order, from left to right, is XO, XL1, I1, XL2, N2, N1 under P2, XN5, P1, N3, N4 and the chain as XC1, XC5, XC2, XC4, XC3. The clocked pair sits between the data devices and the chain, so CLK reaches N3 and XC1 side by side and CLKDB runs from XC5 back to N4 over two columns. The chain is folded, which keeps every chain net within two columns of its driver. Devices on a common diffusion net share it, and three diffusion breaks widen the cell.

| figure | order written in the recipe | order found by the search | the same order with less Metal2 |
|---|---|---|---|
| width | 13.92 um (29 sites) | 12.00 um (25 sites) | 12.00 um (25 sites) |
| area | 52.62 um2 | 45.36 um2 | 45.36 um2 |
| wiring (fp_cpsff_1.wiring_fF) | 14.91 fF | 14.15 fF | 13.16 fF |
| energy all zero, tt | 27.30 fJ | 23.54 fJ | 23.08 fJ |
| ratio_idle | 1.011 | 0.872 | 0.856 |
| ratio_25 | 0.976 | 0.873 | 0.850 |

The first column is the cell of the commit "fp_cpsff_1 with the conditional discharge, its energy bench and two planted faults" (P1 0.45 by 1.30 um, XC4P 0.40 um, three column orders written in the recipe), and the second the cell of the commit "Placer that finds the column order; fp_cpsff_1 compacted and its chain sized again". The third is the cell as it now stands, drawn by the router that moves Metal2 back onto Metal1 (Metal2), from the commit "Pending: the wiring figure of the layout with less Metal2, and the Metal2 length that misses 5 um". Each column is from `signoff run signoff/finch_pulse.toml` on its commit. The width aimed at was 21 sites and the wiring 8 fF, and neither is reached. Sixteen gate positions at the contacted pitch of 0.51 um, the long gates of XC4P, XL2 and P1 and the three breaks come to 25 sites. Five chain inverters cannot all share diffusion, because the output of one is only the gate of the next. The search took 0.8 fF off the wiring and the shorter Metal2 another 1.0 fF, but each inverter output still joins an nMOS and a pMOS contact strip across the cell, and the chain nets carry 1.0 to 1.5 fF each, against 0.89 fF for all of sg13g2_inv_1. From the first column to the second the energy fell by more than the wiring, because P1 is now short and its gate area no longer loads X.

`make sweep` draws the cell at every XC4P length from 0.35 to 1.00 um in steps of 0.05 um. On the commit of the second column every length routed, 0.35 to 0.55 um at 12.00 um wide, 0.60 to 0.80 um at 12.96 um and 0.85 to 1.00 um at 12.48 um. CI runs the two ends of the sweep as ctest cases (cellgen.xc4p_350n and cellgen.xc4p_1000n), not the whole sweep, which took 107 s on six cores.

### Metal2

The block router owns Metal2 above the cell's Metal1 pins, and all of the cell's own Metal2 is an obstruction in its LEF, so the router keeps it short. It negotiates at a low Metal2 price (three times Metal1 per length and 1,500 a via), because at a higher price many column orders no longer settle. Once every net is clean, each net with Metal2, the longest first, is routed again around all the other nets at twelve times the Metal1 price and 3,000 a via, and the new route is kept where it has less Metal2. Up to three such passes are made.

The Metal2 length of a cell is its merged Metal2 (10/0) area divided by the Metal2 wire width of 0.20 um (Mn.a), so overlapping pieces count once and a via pad counts as its area. cellgen prints it, and tools/metal2_length.py measures it on the GDS (`make metal2`).

| figure | before the cleanup passes | after |
|---|---|---|
| Metal2 length | 27.8 um | 16.3 um |
| Via1 cuts | 23 | 15 |
| width | 12.00 um | 12.00 um |

Both columns are `make cells` on the same column order, the first from the commit "Characterisation note: cost and search figures of the run after the deck changes" and the second from the commit "Router moves Metal2 back onto Metal1 once every net is clean". In `make sweep` on the second commit, every length routed at the same width as before, with 16.3 um of Metal2 (before 27.8 um) from 0.35 to 0.55 um and at 0.85 and 0.90 um, 21.8 um (30.6 um) from 0.60 to 0.80 um, and 17.4 um (26.8 um) at 0.95 and 1.00 um.

The 5 um aimed at is not reached. Every net with contacts in both rows, such as an inverter output, joins its nMOS and pMOS strips across the channel between the rows, and the contact strips reach the lowest and highest routing rows, so no Metal1 track passes that join. A net whose terminals lie on both sides of another net's join must cross it on Metal2, which takes at least 1.14 um of it (two Via1 pads centred 0.425 um either side of the 0.16 um Metal1 wire, with their end enclosure). These nets keep Metal2 in the drawn order:

| net | Metal2 (um) | crossing |
|---|---|---|
| SB | 5.18 | from XL1 (x = 1.87 um) to the gate of XN5 (5.19 um), past the joins of DB (2.38 um) and S (3.91 um) |
| S | 4.05 | its own join, which D and DB then pass on Metal1, and the run from XL2 (3.91 um) to the gate of XL1 (1.62 um) past the joins of DB and SB |
| CLKDB | 3.32 | its own join at XC5 (8.50 um), which CLKD1 then passes on its way from XC1 (7.99 um) to the gate of XC2 (9.27 um), and the run past the CLKD1 join to the gate of XN4 (7.14 um) |
| Z | 1.48 | from XN2 (4.42 um) to XN3 (6.38 um), past the join of X (5.44 um) |
| CLKD2 | 1.14 | from XC2 (9.61 um) to the gate of XC3 (11.31 um), past the CLKD4 join (10.12 um) |
| CLKD4 | 1.14 | from XC4 (10.12 um) to the gate of XC5 (8.76 um), past the CLKD2 join (9.61 um) |

Any order of the five chain inverters needs at least four such crossings, because CLK enters the chain and CLKDB leaves it on the side of XN3 and XN4. A count of crossings in the column order search was tried and is not used. No order it found had fewer than eight, which comes to more than 9 um of Metal2, and at every weight tried the orders it preferred were wider, did not route or had more Metal2 than the drawn order.

## Sizing

### Pulse chain

The chain has five inverters (k = 2). The pulse has to cover the capture. A rising capture runs from the CLK edge through the discharge of X, the rise of S, the fall of SB below 10% of VDD and the output inverter to Q. A falling capture runs through N2 into the clocked pair, the fall of S, the rise of SB and the output inverter. Both are slowest at -40 C with a 0.3 ns clock slew, where N3 conducts only as CLK climbs. On the extracted cell the later of the two takes 306 ps at tt, 466 ps at ss and 399 ps at sf there (Results). The falling capture is the later one at ss and the rising one at sf, and at tt the two lie within 5 ps of each other.

The chain is sized on the extracted netlist, not on the schematic. Its devices are the smallest of the cell, and the wiring that the generator draws adds about as much capacitance to every chain net as the gates it drives, so the schematic alone misses the capture margin row at -40 C with a 0.3 ns slew. The length of XC4P was chosen on the compacted cell of the commit "Placer that finds the column order; fp_cpsff_1 compacted and its chain sized again", before the router moved Metal2 back onto Metal1. On that layout the least margin was 19.6% (tt, -40 C, 0.3 ns) with XC4P at 0.40 um. XC4P was therefore lengthened to 0.45 um, which gave a least margin of 23.2% at the same point. At 0.50 um the least margin was 26.2%, with a pulse that much longer and a hold window to match, so 0.45 um was kept. These trials drew, extracted and simulated the cell with `signoff extract` and `signoff sim` on a copy of the project at each length. On the layout with less Metal2 the least margin at 0.45 um is 26.5% at the same point (Results).

Only the pull-up of XC4 is long. It lies in the path that ends the pulse (CLK rising, CLKD1 falling, CLKD2 rising, CLKD3 falling, CLKD4 rising, CLKDB falling), while the devices that re-arm the chain after CLK falls stay short and small. A long pMOS gives the same delay as a long nMOS of about twice the gate area, so it costs less switched charge per cycle. XC5 is short so that CLKDB falls sharply, which keeps the end of the pulse well defined.

Long-channel devices slow down more with temperature than the short-channel capture path does. The pulse is therefore 9.4% (sf, 0.3 ns) to 24.1% (tt, 20 ps) longer at 125 C than at -40 C, and the margin is lowest at -40 C.

XC1 is small (0.15 and 0.30 um) because its gates load the CLK pin. Its pMOS is twice as wide as its nMOS, and the higher switching point lengthens the pulse on a slow clock edge, in step with the later turn-on of N3.

### Node X

X has to fall below 7.5% of VDD with the evaluation path held on and must be restored within 2 ns after the pulse. The first figure rises with the strength of P1 against the stack and the second falls with it, and P1 four times wider must break the first.

P1 is 0.15 by 0.43 um, about the W/L of the 0.45 by 1.30 um device that the cell had before the compaction (0.35 against 0.35) in a third of the length. Against the four-high stack of XN5, N1, N3 and N4, X settles at 3.94% to 6.12% of VDD over the corners and temperatures, highest at sf -40 C. Four times wider, P1 holds X at 19.1% to 36.7%. XN5 has the width of N1, so that the stack loses as little strength as a fourth device allows.

XN5 also shortens the restore. The discharge ends as soon as SB has fallen, so X bottoms at 0.2% to 3.9% of VDD instead of being held low to the end of the pulse, and P1 restores it within 0.14 ns at the slowest point, against the 2.0 ns of the specification.

The long P1 had also served as capacitance on X. After a capture of 0, Z and TAIL are left at ground. When D then rises while CLK is still high, N1 shares the charge of X and W with Z and TAIL, and X drops. If X drops far enough, P2 turns on and pushes S up outside the pulse. W is charged through XN5 while SB is high, so the drop is smaller than with the three-high stack of the first drawn cell, which read 18.4% at tt 125 C (signoff run of the commit "Size the pulse chain of fp_cpsff_1 on the extracted cell"). With the long P1 and XN5, S rose by 6.9% to 10.7% of VDD (the cell of the commit "fp_cpsff_1 with the conditional discharge, its energy bench and two planted faults"). With the short P1 it rises by 9.9% to 11.9% (s_bump_pct of the pulse bench, highest at sf 125 C), and Q held in every run. The short P1 is kept because it saves 0.9 um of cell width and the gate charge that X carried on every capture, and the conditional device keeps the disturbance near its earlier level. No row of the specification bounds this figure.

### Stack and CLK capacitance

N3 is the only device of the stack on CLK, and it is 0.55 um wide. A wider N3 shortens the capture, mainly at the 0.3 ns slew, but every 0.1 um adds about 0.15 fF to the CLK pin. N4 (0.74 um) is on the internal CLKDB, N1 (0.74 um) on D and XN5 on SB, so none of them loads the CLK pin. They are kept at one finger to hold the capacitance of W, Z and TAIL down, because that capacitance sets the charge-sharing drop of X described above.

### Second stage and latch

P2 and N2 are 0.74 um. P2 must overcome XL2N, and N2 must overcome XL2P through N3 and N4, which is why the feedback inverter is long and narrow (0.15 by 0.50 um). XL1 has a strong nMOS (0.74 um) against a 0.45 um pMOS. Its low switching point lets SB fall early while S rises slowly through P2. XO has the sizes of the kit's sg13g2_inv_1, with the 1.12 um pMOS in two fingers.

## Results

Every figure below is for the extracted cell with Q unloaded, from `signoff run signoff/finch_pulse.toml` on the commit "Pending: the wiring figure of the layout with less Metal2, and the Metal2 length that misses 5 um", whose layout is the third column of the Layout table. The pulse widths, capture times, X levels and S disturbances are read from the run logs of the pulse and keeper benches in that run, which cover every temperature and clock slew that the specification rows name. `signoff sim signoff/finch_pulse.toml pulse_cpsff_1 keeper_cpsff_1 --corner CORNER` prints the same figures for one corner. t_rise and t_fall are measured from the CLK edge, and the margin is the lesser of the two margins. With four sg13g2_inv_1 on Q the capture margin row fails at tt and sf, -40 C, 0.3 ns, because only the Q crossing moves (Benches).

| corner | temp (C) | clk_slew | pw (ps) | t_rise (ps) | t_fall (ps) | margin (%) | S bump (% of VDD) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 20p | 330.3 | 199.6 | 196.3 | 39.6 | 10.0 |
| tt | -40 | 300p | 415.9 | 305.7 | 305.2 | 26.5 | 10.0 |
| tt | 125 | 20p | 410.0 | 202.4 | 200.2 | 50.6 | 11.5 |
| tt | 125 | 300p | 476.3 | 276.2 | 280.4 | 41.1 | 11.5 |
| ss | -40 | 20p | 546.7 | 326.2 | 330.4 | 39.6 | 10.3 |
| ss | -40 | 300p | 683.0 | 460.5 | 466.1 | 31.8 | 10.3 |
| ss | 125 | 20p | 645.2 | 307.0 | 312.6 | 51.6 | 11.9 |
| ss | 125 | 300p | 756.0 | 415.2 | 423.5 | 44.0 | 11.9 |
| sf | -40 | 20p | 422.3 | 270.0 | 260.4 | 36.1 | 9.9 |
| sf | -40 | 300p | 544.5 | 399.1 | 391.9 | 26.7 | 9.9 |
| sf | 125 | 20p | 497.8 | 254.4 | 247.8 | 48.9 | 11.9 |
| sf | 125 | 300p | 595.7 | 354.1 | 352.1 | 40.6 | 11.9 |

| corner | temp (C) | x_low (% of VDD) | restore (ns) | QH (% of VDD) |
|---|---|---|---|---|
| tt | -40 | 5.23 | 0.079 | 6.0e-07 |
| tt | 125 | 4.46 | 0.142 | 3.0e-04 |
| ss | -40 | 4.83 | 0.070 | 1.0e-07 |
| ss | 125 | 3.94 | 0.144 | 6.0e-05 |
| sf | -40 | 6.12 | 0.071 | 8.1e-07 |
| sf | 125 | 5.13 | 0.125 | 8.9e-04 |

Every run captured both edges. The least margin is 26.5% (tt, -40 C, 0.3 ns), the highest X level 6.12% (sf, -40 C) and the longest restore 0.14 ns (ss, 125 C), against limits of 20%, 7.5% and 2.0 ns. x_low and QH are operating points, which the wiring capacitance does not move, so they read as on the layout before. The same run passes drc, abutment (27 junctions in 9 rows), lvs (25 devices and 5 ports), pex (13.16 fF of wiring), lef and original for the cell.

### Energy against sg13g2_dfrbp_1

benches/energy_cpsff_1.sp runs the cell and sg13g2_dfrbp_1 side by side at tt 27 C and 250 MHz. Q of each drives one sg13g2_inv_1, which drives fourteen more (FO14). CLK and D come from sg13g2_buf_2 cells, and every cell, driver and load has a supply of its own. The energy of a flip-flop per cycle is the charge from its own VDD times VDD, plus the CLK and D pin share, which is the energy of its two drivers less that of two unloaded drivers fed from the same sources. Each pattern runs 16 cycles after two settling cycles, with a 20 ps largest step. signoff gives the bench the kit's cells extracted from the kit's layout by the same Magic deck as fp_cpsff_1. The extracted figures are from the signoff run named above, and the schematic columns from `signoff sim signoff/finch_pulse.toml energy_cpsff_1 --corner tt --schematic` on the same commit, where they read as on the commits before because the schematic did not change.

| pattern | fp_cpsff_1 (fJ) | sg13g2_dfrbp_1 (fJ) | ratio | fp_cpsff_1, schematic (fJ) | sg13g2_dfrbp_1, schematic (fJ) |
|---|---|---|---|---|---|
| all zero | 23.08 | 27.01 | 0.855 | 14.68 | 25.71 |
| all one | 23.32 | 27.24 | 0.856 | 14.89 | 25.87 |
| 25% | 30.60 | 36.02 | 0.850 | 20.91 | 33.85 |
| 50% | 37.99 | 44.90 | 0.846 | 27.00 | 41.87 |
| 100% | 52.76 | 62.65 | 0.842 | 39.20 | 57.94 |
| CLK pin share, D low | 3.90 | 5.06 | 0.770 | 2.89 | 5.84 |
| CLK to Q, Q rising (ps) | 197.9 | 170.0 | | 174.8 | 191.7 |

With D held high the cell draws 1.010 times its D-low energy, which the project's own row cpsff_1_energy_high_over_low holds to at most 1.05. ratio_idle is 0.856 and ratio_25 is 0.850, so the cell still misses both stretch rows of the specification (at most 0.8), while the schematic alone reads 0.575 and 0.618. The difference is the wiring that the generator draws: each chain net carries 1.0 to 1.5 fF, switched on every clock edge whatever the data. The CLK to Q delay is measured at the first edge of the 100% pattern, from CLK to Q through 50% of VDD at the pins of each flip-flop.

### Timing against sg13g2_dfrbp_1

The cell's Liberty is written by the project's characteriser on the extracted cell (doc/characterisation.md). The figures below are read from lib/tt_1p20V_27C and lib/ss_1p08V_125C as written by the commit "Hold trial judges Q once the latch has settled", and the kit's from its typ_1p20V_25C and slow_1p08V_125C Liberty files. Delays are at a 0.05 ns clock slew and a 0.01 pF load, constraints at a 0.0186 ns data slew and a 0.05 ns clock slew, and pulse widths at a 0.05 ns clock slew. Where the index has no such point, the value is interpolated linearly between its neighbours (bilinearly for tables of two axes).

| figure | fp_cpsff_1 tt | sg13g2_dfrbp_1 tt | fp_cpsff_1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|
| CLK to Q, Q rising (ns) | 0.238 | 0.229 | 0.369 | 0.348 |
| CLK to Q, Q falling (ns) | 0.248 | 0.208 | 0.392 | 0.321 |
| setup, D rising (ns) | -0.050 | 0.108 | -0.072 | 0.182 |
| setup, D falling (ns) | 0.013 | 0.107 | 0.030 | 0.172 |
| hold, D rising (ns) | 0.314 | -0.053 | 0.574 | -0.088 |
| hold, D falling (ns) | 0.258 | -0.025 | 0.450 | -0.037 |
| minimum pulse width, CLK high (ns) | 0.134 | 0.159 | 0.193 | 0.219 |
| minimum pulse width, CLK low (ns) | 0.195 | 0.177 | 0.327 | 0.255 |
| min_period (ns) | 0.371 | none | 0.539 | none |
| CLK capacitance (fF) | 2.55 | 2.80 | 2.48 | 2.61 |
| D capacitance (fF) | 3.67 | 1.55 | 3.63 | 1.46 |

The pulsed cell trades hold for setup: data may arrive up to 50 ps after the clock edge, but must stay until the pulse has closed and the latch has settled, about 0.26 to 0.31 ns at tt. Two of these cells connected Q to D with no logic between them therefore race, and the block's hold repair must place delay in front of every pulsed endpoint. The D pin drives both XN1 and the inverter to DB, so its capacitance is more than twice the kit cell's. In the signoff run of the commit "Hold trial judges Q once the latch has settled", signoff's arcs check passes every delay and slew table of the cell at tt and ss within 5% or 2 ps of its own ngspice runs, and at one grid point the cell works at the setup, hold and pulse width and is disturbed 30% short of them. signoff does not compare the setup and hold tables with ngspice.

### Race

benches/race_cpsff_1.sp wires Q of a driving flip-flop straight to D of an fp_cpsff_1, both clocked with zero skew, and searches the largest extra delay of the receiver's clock at which the receiver still keeps the value its D had before the edge. That delay is the least CLK to Q of the driver less the hold of the receiver. self_ps takes fp_cpsff_1 as the driver and kit_ps sg13g2_dfrbp_1. The figures are from `signoff sim signoff/finch_pulse.toml race_cpsff_1 --corner CORNER` at tt, ss and sf on the commit "Merge the race bench from set latch states", on the extracted cells of the layout with less Metal2.

| corner | self_ps, -40 C | self_ps, 125 C | kit_ps, -40 C | kit_ps, 125 C |
|---|---|---|---|---|
| tt | -47.3 | -166.4 | -78.5 | -191.8 |
| ss | -39.5 | -227.0 | -100.0 | -264.1 |
| sf | -25.8 | -176.2 | -80.5 | -215.2 |

On the same layout the bench as it stood before set latch states (signoff run of the commit "Pending: the wiring figure of the layout with less Metal2, and the Metal2 length that misses 5 um") read within 2.0 ps of this table, except self_ps and kit_ps at sf -40 C (-21.9 and -76.6 ps, 3.9 ps higher) and self_ps at ss -40 C (-41.4 ps, 1.9 ps lower).

Every figure is negative, so both stretch rows of the specification are missed and stand on signoff/pending. A pulsed cell holds its input open for the whole pulse, and no CLK to Q of a flip-flop of this size covers that. In a block, the flow's hold repair must place a delay in front of every pulsed endpoint, which the block's timing report is to show.

On the layout before the Metal2 cleanup (commit "Race bench from set latch states in about three short runs a corner and temperature"), the bench with set latch states read -35.5, -18.0 and -12.1 ps for self_ps and -80.5, -100.0 and -80.5 ps for kit_ps at -40 C at tt, ss and sf, and the bench of the commit that added it read the same figures at 125 C. At -40 C that earlier bench read -33.6, -19.9 and -6.3 ps for self_ps and -76.6, -102.0 and -74.6 ps for kit_ps at tt, ss and sf. It left every latch in the state that the operating point happened to find, and at tt and sf -40 C that was already the value each keep receiver took at its preparing edge. A keep receiver that has just gone from 1 to 0 has W, between XN5 and N1, at 0.75 V when the race starts (tt, -40 C), against 1.03 V when it has held 0 since the operating point, and the late D then discharges X sooner. The bench now starts every receiver at the opposite of that value, the worse of the two, and so reads up to 5.9 ps lower (self_ps and kit_ps at sf, -40 C). The earlier deck, with .ic lines that start its fp_cpsff_1 latches the same way, reads within one search step (1.95 ps) of the table at every point.

Both benches step at most 20 ps with trtol=1. The decks of that run, run again with .tran 2p, read self_ps the same or 1.9 ps higher and kit_ps within 2.0 ps, except kit_ps at ss and sf -40 C, which read 3.9 ps lower (-103.9 and -84.4 ps).

## Planted faults

All four faults are [[fault]] entries of signoff/finch_pulse.toml, and the faults check applies each patch to a copy of the project. For the first two it rebuilds the generator and the cell from scratch (`make fresh`), extracts the cell and runs the named row at tt, ss and sf. For the last two it builds the Liberty writer from scratch and writes both libraries again from the characterisation logs (`make fresh-lib`), and hold_short then runs the hold bench at tt and ss on those libraries. The results of the first three are from the faults check of the signoff run named above (Results), and that of hold_short from the faults check of the signoff run of the commit "Hold trial judges Q once the latch has settled". The figures behind them are from the bench logs that the faults check keeps for each fault.

| fault | patch | row | result |
|---|---|---|---|
| stage_removed | tests/faults/stage_removed.patch: XC3 and XC4 removed from the schematic, XC5 driven from CLKD2, and the recipe given the drawn column order less those two columns | cpsff_1_capture_margin | fails at all 12 points, from -105.6% (sf, -40 C, 20 ps) to -41.1% (ss, 125 C, 0.3 ns). The pulse at ss 125 C is 197 ps at 20 ps and 307 ps at 0.3 ns, against captures of 323 ps and 435 ps |
| wide_p1 | tests/faults/wide_p1.patch: XP1 0.60 um wide in two fingers of 0.30 um | cpsff_1_x_discharge | fails at all 6 points. X settles at 19.1% to 36.7% of VDD (x_op_pct, highest at sf -40 C). Since the keeper bench checks that xdut captures (Benches), the row reads 19.1% to 25.2% at 125 C and at tt -40 C, and 100% at ss and sf -40 C, where xdut no longer captures the 1 |
| ss_table_relabelled | tests/faults/ss_table_relabelled.patch: the Liberty writer states -40 C as the nominal temperature and operating condition of the ss library, whose tables are those of 125 C | liberty, ss/conditions | fails: "finch_pulse_ss_1p08V_125C.lib states temperature -40, and the corner has 125" |
| hold_short | tests/faults/hold_short.patch: the Liberty writer writes every hold_rising entry 20 ps below the hold that the characteriser found | cpsff_1_hold_kept | fails at tt and ss, worst 101.94% of VDD at ss, where Q is on the wrong rail at entries of both tables |

The stage-removal patch gives its recipe a fixed column order, because none of the six orders that the search found for the shorter chain routed. The widened P1 is drawn in two fingers for the same reason: a single 0.60 um finger left no searched order that routed.

The chain is not uniform, because XC4P carries much of its delay, so the stage-removal patch names the pair it removes. Removing the outer pair XC1 and XC2 instead (XC3 then driven by CLK) takes less of the pulse away. That variant is kept as tests/cases/cellgen/outer_pair.spice with the searched recipe tests/cases/cellgen/outer_pair.recipe, which ctest draws as cellgen.outer_pair (10.56 um wide). Drawn from these files on the commit "Placer that finds the column order; fp_cpsff_1 compacted and its chain sized again", before the router moved Metal2 back onto Metal1, extracted by `signoff extract` and run with the pulse bench through `signoff sim` at tt, ss and sf on a copy of the project, it missed the capture margin row at -40 C at every corner and slew (least 8.1% at tt with 0.3 ns) and held it at 125 C (least 27.2% at sf with 0.3 ns, 29.4% at ss with 0.3 ns). The outer pair would therefore also be caught by the row, though not at ss 125 C.

## Benches

benches/pulse_cpsff_1.sp clocks the cell at 250 MHz with the edges at 1, 5 and 9 ns. The first edge stores a 0, D rises 1.5 ns after it while CLK is still high, the edge at 5 ns captures the 1 and the edge at 9 ns captures the 0 again after D has fallen. The pulse width runs from CLK rising through 50% of VDD to CLKDB falling through 50%. A rising capture is complete when Q has crossed 50% of VDD and SB is below 10%, and a falling capture when S and Q have both crossed 50%. X is not part of the timing, because XN5 stops the discharge as soon as SB falls. Each watched node is held on its old side until the clock ramp starts and forced across half a period after the edge, so every crossing exists and a capture that never completes reads as late, with a large negative margin, instead of a failed measurement. The bench writes pulse_cpsff_1.dat (CLK, CLKDB, X, S, SB, Q) for the tests and has no default for clk_slew, because the specification rows always set it. Q is left unloaded, so a capture ends when the output inverter XO has switched Q with no load behind it. With four sg13g2_inv_1 on Q the capture margin row fails at tt and sf, -40 C, 0.3 ns, because only the Q crossing moves, while the latch, which XO isolates from Q, still captures. This was seen in `signoff sim` of the bench with the four inverters added, on a copy of the commit "Hold trial judges Q once the latch has settled".

A margin is computed only where the sequence ran as intended, and it reads -100% otherwise. valid_rise and valid_fall are 1 where every condition below holds for the edge at 5 ns and at 9 ns respectively:

- captured_rise and captured_fall are both 1, that is Q was below 50% of VDD just before the edge at 5 ns, above 50% just before the edge at 9 ns and below 50% at the end,
- X fell below 50% of VDD during the rising capture (x_fell), so the 1 was captured through the evaluation stack,
- CLKDB was still above 50% of VDD when CLK crossed 50%, and fell through 50% before CLK began to fall, so the pulse started with CLK and ended on its own,
- each watched node (SB and Q for the rising capture, S and Q for the falling one) crossed its threshold after CLK crossed 50%.

The falling margin depends on the rising capture too, because the 1 it clears must have been stored by the cell. The last two conditions make both the pulse width and the capture time positive, so a computed margin stays below 100%. A margin above 100% needs a crossing before the edge or a CLKDB that was already low, and neither is a capture by that edge. It is therefore read as failing (-100%) rather than clamped to 100%, which would pass the row.

| figure | row | read only where | otherwise |
|---|---|---|---|
| margin_pct | cpsff_1_capture_margin | both margins were computed | -100 |
| margin_fall_pct | cpsff_1_capture_margin_fall | valid_fall | -100 |
| margin_rise_pct | | valid_rise | -100 |
| s_bump_pct | | both captures (the 0 was stored before D rose) | 100 |
| captured_rise, captured_fall, x_fell, valid_rise, valid_fall | | always, as checks | 0 |
| x_bottom_pct | | always, the lowest X from the clock ramp to the forced crossing | as measured |
| pw_ps, pw_fall_ps, t_rise_ps, t_fall_ps, the crossing times and the Q levels | | always, and judged only through valid_rise and valid_fall | a negative width where CLKDB was already low, and the forced crossing (about 2000 ps) where a node never crossed |

margin_pct is the lesser of margin_rise_pct and margin_fall_pct. s_bump_pct is the peak of S while D rises after the stored 0, and x_bottom_pct the lowest X during the rising capture.

benches/keeper_cpsff_1.sp has two instances of the cell. xhold has D and CLK tied high, and CLKDB and SB forced high by voltage sources on its inner nets. x_low_pct is its X at the DC operating point, and qh_pct its output. xdut stores a 0 at the edge at 1 ns and captures a 1 at 5 ns, and restore_ns is measured on it from CLKDB falling through 50% of VDD to the last rise of X through 90%. CLKDB and X of xdut are held on their old side until the clock ramp starts and forced across 10 ps before the end of the run, so a crossing that never happened reads at the end of the run. No initial condition is set on an inner net, so no figure depends on the state the latch powers up in.

Each of the three figures is read only where its conditions hold, and reads 100 (% of VDD or ns) otherwise, which fails its row:

| figure | row | conditions |
|---|---|---|
| x_low_pct | cpsff_1_x_discharge | xdut stored and captured, and QH is below 50% of VDD |
| qh_pct | cpsff_1_hold_forced | xdut stored and captured, and X of xhold is below 50% of VDD |
| restore_ns | cpsff_1_x_restore | xdut stored and captured (stored), the pulse started with CLK and ended before CLK began to fall (pulsed), and X fell below 7.5% of VDD before the pulse ended, was still below 90% when it ended and rose through 90% at least 20 ps before the end of the run (emptied) |

xdut has stored and captured when its Q is below 50% of VDD at the start of the clock ramp at 5 ns and above 50% 20 ps before the end of the run. A low QH shows that the SB force holds the latch only where Q can rise at all, which xdut shows. X of xhold below half the supply shows that the forced CLKDB and SB have turned the evaluation path on. The project's own row cpsff_1_hold_forced holds qh_pct below 10% of VDD, because a force on a net that the layout does not label connects to nothing and leaves the latch free. The restore is timed only after a full discharge, to the 7.5% bar of the row cpsff_1_x_discharge, because X restores sooner from a partial one, which would favour P1. A rise through 90% before the pulse has ended is not the restore that the row defines, and as a negative time it would meet the lone maximum by its sign alone. The results of .meas do not reach the control section, so Q of xdut is measured there a second time (q_before, q_after) for x_low_pct and qh_pct. The flags and times that the bench also prints (stored, pulsed, emptied, clk_edge, pulse_end, x_discharged, x_high, q_start, q_end) are as measured.

On the extracted cell every condition of both benches holds at all 18 points, and every figure that the benches printed before the conditions were added is unchanged (`signoff sim signoff/finch_pulse.toml pulse_cpsff_1 keeper_cpsff_1 --corner tt,ss,sf` on the commit that adds them and on its parent). Every condition also holds at all 18 points of the signoff run named in Results, on the layout with less Metal2. There the lowest X of the rising capture is at most 3.9% of VDD against the 50% of x_fell. In the keeper bench X reaches 7.5% of VDD 129 to 199 ps after the CLK edge, the pulse ends 330 to 645 ps after it, and X crosses 90% 70 to 144 ps after the pulse end.

tests/test_benches.py runs both benches on behavioural stand-ins whose figures are known in advance. tests/cases/standin_pulse.spice and tests/cases/standin_keeper.spice set each crossing and level directly, and the tests place every condition above just inside and just outside its limit: X at 49% and 51% of VDD, CLKDB falling 5 ps before and after CLK rises and on either side of the start of the CLK fall, each watched node crossing 3 ps before and after CLK, the discharge level at 7.4% and 7.6%, the pulse ending 20 ps before and after X is back at 90%, Q of xdut rising on either side of each check, and QH and X of xhold at 49% and 51%. tests/cases/standin_cell.spice is a behavioural cell that both benches can run. With it working, every row of both benches passes. With store=0 (Q never follows D) or discharge=0 (X never falls, and S is set from D instead), every row fails. The schematic with the drain of XC2N moved to W, and the schematic with XC4P at 0.90 um, each run through both benches at tt 27 C with a 20 ps clock slew. The first fails all five rows, because CLKDB stays low and W is pulled to ground while CLK is low, so Q rises outside any pulse. The second fails cpsff_1_x_restore only, because in its keeper run X is back above 90% 5.5 ps before the pulse ends. It passes the other four, because the cell still captures with the longer pulse. The tests also recompute the pulse width, the capture times and the margins from pulse_cpsff_1.dat at tt 27 C with a 20 ps slew and at ss 125 C with a 0.3 ns slew, and compare the operating-point X level with the end of a 30 ns transient under the same forced inputs at tt 27 C and sf -40 C. With SB forced low on xhold, X must read above 95% of VDD, and with the SB force moved to a net the cell does not have, QH must read above 90%. Both of these read the operating point itself (x_op_pct and qh_op_pct, which the keeper bench prints beside its row figures), because under either change the row figures read 100 from their conditions alone.

benches/race_cpsff_1.sp runs two pairs for each driver, both with the driver's Q rising at edge2: a keep pair, whose receiver holds 0, and a flip pair, whose receiver holds 1 and must take the 0 from before the edge. With each receiver searched on its own clock and a falling pair added, the keep pair set the figure at -40 C, by 4 to 22 ps (the flip pair of fp_cpsff_1 read 268 ps higher at ss), and the flip pair at 125 C, by 3 to 5 ps. The fall, with its receiver holding 1, read 59 ps (kit, tt, -40 C) to 160 ps above the lesser rise at every corner and temperature, so it is left out. In the runs of the earlier bench a fall with the receiver holding 0 read 19 to 150 ps higher still.

Every latch starts from a state set by .ic, on S of fp_cpsff_1 and on net5 of sg13g2_dfrbp_1 (the slave node in the kit's netlist, which Q follows). The drivers start at their value before the race, and the receivers at the opposite of the value they take at prep, so every receiver changes state at prep. The receivers take their value at 50 ps, the flip drivers go back to 0 at edge1 (500 ps), D rises 500 ps before edge2 (1.7 ns), and the receivers' clocks rise again at edge2 plus the skew. The skew moves on the 1.95 ps steps of the earlier bisection (1000 ps in 512 steps from -600 ps), from -450 to +400 ps.

| run | skew of each driver |
|---|---|
| first | CLK to Q, estimated from the fall at edge1, less a share of the receiver's pulse width measured at prep |
| second | CLK to Q measured at edge2 in the first run, less the share corrected by what the first runs of both drivers passed or failed |
| later | 1, 2, 4 steps and so on away from the last step until one step passes and one fails, then halving, down to one step |

The share is the hold of the receiver over its pulse width. Driven by sg13g2_dfrbp_1 it is 0.675 at -40 C and 1.08 V, 0.145 more at 125 C and 0.05 more at 1.2 V, and driven by fp_cpsff_1 it is 0.006 more at -40 C. Its error is alike for both drivers, because both receivers are fp_cpsff_1, so the second run of each driver aims at the middle of the bounds that both first runs set. A driver whose search has closed races at -450 ps in the runs that the other still needs.

Each run is one transient and ends once every driver has moved and every receiver has closed its pulse, restored X above 90% of VDD and parted S and SB by half the supply (the node SETTLED), or else 2.5 ns after its last race edge, where the earlier bench read every run. Before the race every driver must hold 0, the keep receivers 0 and the flip receivers 1, and after it every driver 1. A driver that misses any of these, whose run ends before its answer, or that never both passed and failed, prints "failed". The runs stop on nodes rather than at times, so the stops add no breakpoints of their own and leave the time points alone. On the layout before the Metal2 cleanup the bench made 17 runs (two at tt -40 C and three at every other point), and its ngspice runs took 38 to 42 CPU-s in all, 4.7 to 8.3 CPU-s a point. Its first estimate was fitted to that layout. On the layout with less Metal2 it makes 23 runs (two at tt -40 C, three at tt and sf 125 C and five at the other three points), and `signoff sim signoff/finch_pulse.toml race_cpsff_1 --corner tt,ss,sf` on the commit "Race figures of the bench with set latch states on the layout with less Metal2" took 63.3 CPU-s with signoff's own share, over the 60 CPU-s a signoff run that the bench is held to. The earlier bench, which bisected nine steps with all six of its pairs and read each 2.5 ns after its edge, took 346 to 362 CPU-s on the same machine. The runs count themselves in the log ("race runs: 3").

tests/test_race.py runs the bench on behavioural stand-ins (tests/cases/standin_race.spice), whose figure is the driver's rising CLK to Q less the longer of the two holds. It checks both orders of the rising and falling CLK to Q and of the two holds, figures just either side of zero, a change 10 ps inside each end of the range and 10 ps outside it, a stuck output, a run that ends before the race, a kit driver left at 0 before prep, and a receiver that never reads as settled, which must give the same figures 2.5 ns after its edge. On the extracted cell at tt 27 C it runs each driver 10 ps below and above its figure at fixed skews and requires the receivers to keep and lose their value.

benches/hold_cpsff_1.sp, run by benches/hold_cpsff_1.py, tries the cell at every entry of the hold_rising tables of its own Liberty, the library under sign-off in build/lib. signoff runs it at tt and ss, the two corners with a Liberty, and the script runs the 18 entries of a corner as trials of one ngspice process. Each trial has the two edges of the characteriser's hold deck (doc/characterisation.md, Setup and hold), with D moving at the listed hold after each CLK edge and Q loaded with 0.01 pF, and judges each edge 3 ns after its pulse (0.8 ns plus half the clock ramp) or its data ramp, whichever ends later. At both judged points S and SB must lie at least half the supply apart towards the stored value, and X must be above 90% of VDD. The figure of an entry is the distance of Q from the value it must hold, in % of VDD: at the judged point of the first edge, which must have switched Q exactly once, and the greatest from the second edge to its judged point. An entry whose first edge did not switch Q or switched it back, or whose latch had not settled, reads 100.

| figure | row | holds |
|---|---|---|
| slow_d_pct | cpsff_1_hold_slow_d | the entry with D rising at a 1.263 ns data slew and a 0.3 ns clock slew |
| q_pct | cpsff_1_hold_kept | the worst of the 18 entries |

Both rows are the project's own and bound the figure to 50% of VDD, the bound of the characteriser's kept value. The script fails, and the row reads as not measured, on a missing library, table or entry, a library whose axes, voltage or temperature differ from the characteriser's description, an ngspice error, a failed measure or a trial that did not finish. In the signoff run of the commit "Hold trial judges Q once the latch has settled", Q stayed within 0.53% of VDD of its rail at every entry (slow_d_pct 0.52% at ss, q_pct 0.53% at tt and 0.52% at ss), and the bench took 15.0 CPU-s at tt and 17.8 CPU-s at ss. These figures are from the signoff stage of `.ci/run` on a clean clone of that commit under `taskset -c 0,1`. tests/test_hold.py runs the script on a behavioural stand-in (tests/cases/hold/standin_hold.spice) and a small library (tests/cases/hold), with each settling test and the distance of Q just inside and just past its bound, and the worse edge and the worst entry taken in both orders.
