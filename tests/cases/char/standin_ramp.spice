* passive stand-in for fp_cpsff_1, to watch the stimulus of the characteriser's decks
* Nodes s and sb exist only because the decks set the stored state on them.
.subckt fp_cpsff_1 D CLK Q VDD VSS
cd D VSS 3f
cclk CLK VSS 2f
rq Q VSS 10k
cs s VSS 1f
csb sb VSS 1f
.ends fp_cpsff_1
