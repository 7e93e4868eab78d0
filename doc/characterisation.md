# Characterisation

Characterisation is not built yet. No cell has Liberty or a Verilog model, and the items that need them stand on signoff/pending. This page holds the rules that the characterisation driver, the Liberty writer and the block's timing script must follow when they are written.

## Tables

Characterisation runs on the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's model headers for the corner.

| table | axes | points |
|---|---|---|
| CLK to Q delay and slew, each edge that stores (both edges for dual-edge cells) | clock slew, output load | 5 by 5 |
| setup and hold, rise and fall, each storing edge, on D | data slew, clock slew | 3 by 3 |
| setup and hold on SCD, SCE and the second bit's D | data slew, clock slew | 2 by 2 |
| recovery and removal (RESET_B cells) | reset slew, clock slew | 2 by 2 |
| minimum pulse width, CLK high and low, RESET_B low | clock slew | 3 |
| internal power, CLK and D, and output switching | input slew, output load | as the delay tables |
| leakage, each stable state | none | one value a state |
| pin capacitance | none | rise and fall |

Loads run from 0.001 pF to 0.3 pF and data slews from 0.0186 ns to 1.263 ns, as in the kit's tables. Master-slave cells, and dual-edge cells that are not pulsed, keep the clock axis to 1.263 ns. Delays are taken at 50% of VDD. A setup or hold value is the data offset at which the CLK to Q delay has grown by 10% over its value with data settled long before. Pulsed cells add the rules below.

## Input edges

Every slew on an index, a bench parameter or a deck is the 20% to 80% time, as in the kit's Liberty. A source is therefore a straight ramp over the slew divided by 0.6, from rail to rail. The deck writer and the benches share this rule. Each bench defines its clock ramp from clk_slew in the deck itself, and the deck writer must have a unit test that checks the ramps of a written deck (plan:review:deck_ramp on signoff/pending).

The CLK max_transition of every pulsed cell is exactly 0.3 ns, and its clock index ends there. The pulsed cells are the CPSFF family, fp_cdmff_1 and fp_detffg_1, whose clocked flip-flop runs on a pulse made at each clock edge. The capture margin rows run at 20 ps and 0.3 ns, which is the edge this limit promises.

## Setup and hold of a pulsed cell

A trial of a hold search fails when either of these holds:

- the CLK to Q delay has grown by 10% over its value with data settled long before;
- Q does not keep the value that D had at the storing edge until the pulse has closed and node X has restored (X above 90% of VDD), or until the next storing edge where Q is watched that long.

The trials include D equal to Q at the edge and then moving, where there is no CLK to Q delay to judge. The worst value of the criteria is written. The delay rule alone can accept data that overwrites Q after the pulse has closed (Design review table, Cases from a second reading of the specification, case 1).

## Least clock period

For every pulsed cell the least clock period is searched at each Liberty corner with alternating data (0, 1, 0, 1 at successive edges), so that node X must restore between captures. A trial fails on a wrong stored value, or on a CLK to Q at either data edge more than 10% over its value at a long period. The result is written as min_period on CLK. block/sta.tcl reports the min period section without -violators, and its reader fails when the section has no row while a pulsed cell is in the netlist.

## Block clock slew

block/sta.tcl reports max slew with the propagated clock at every corner and fails on any pulsed CLK pin over its max_transition, because signoff's clock slew limit belongs to its block checks and this library's configuration runs only the routed DRC and LVS on the block.
