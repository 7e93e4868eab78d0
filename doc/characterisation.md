# Characterisation

Characterisation is not built yet. No cell has Liberty or a Verilog model, and the items that need them stand on signoff/pending. This page holds the rules that the characterisation driver, the Liberty writer and the block's timing script must follow when they are written. The plan's tables (delay, constraint, power, leakage and capacitance) apply as they stand, and the rules below are added to them.

## Input edges

Every slew on an index, a bench parameter or a deck is the 20% to 80% time, as in the kit's Liberty. A source is therefore a straight ramp over the slew divided by 0.6, from rail to rail. The deck writer and the benches share this rule, and a unit test checks it on a written deck.

The CLK max_transition of every pulsed cell is exactly 0.3 ns, and its clock index ends there. The pulsed cells are the CPSFF family, fp_cdmff_1 and fp_detffg_1, whose clocked flip-flop runs on a pulse made at each clock edge. The capture margin rows run at 20 ps and 0.3 ns, which is the edge this limit promises.

## Setup and hold of a pulsed cell

A trial of a hold search fails when either of these holds:

- the CLK to Q delay has grown by 10% over its value with data settled long before;
- Q does not keep the value that D had at the storing edge until the pulse has closed and node X has restored (X above 90% of VDD), or until the next storing edge where Q is watched that long.

The trials include D equal to Q at the edge and then moving, where there is no CLK to Q delay to judge. The worst value of the criteria is written. A probe made for the review of this change showed the delay rule alone accepting about 115 ps at ss 125 C where Q kept the stored 0 only from about 145 ps.

## Least clock period

For every pulsed cell the least clock period is searched at each Liberty corner with alternating data (0, 1, 0, 1 at successive edges), so that node X must restore between captures. A trial fails on a wrong stored value, or on a CLK to Q at either data edge more than 10% over its value at a long period. The result is written as min_period on CLK. block/sta.tcl reports the min period section without -violators, and its reader fails when the section has no row while a pulsed cell is in the netlist.

## Block clock slew

block/sta.tcl reports max slew with the propagated clock at every corner and fails on any pulsed CLK pin over its max_transition, because signoff's clock slew limit belongs to its block checks and this library's configuration runs only the routed DRC and LVS on the block.
