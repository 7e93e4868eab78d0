* behavioural stand-in for fp_cpsff_1 in benches/pulse_cpsff_1.sp
* CLKDB is CLK inverted and delayed by pw, so the pulse is exactly pw wide.
* X, S and Q step at the times set by tx, ts, tq (after edge2) and tsf, tqf
* (after edge3). X rests at xlev of VDD once it has fallen.
.subckt fp_cpsff_1 D CLK Q VDD VSS
tdelay CLK VSS late VSS z0=1k td={pw}
rterm late VSS 1k
bclkdb CLKDB VSS v = v(VDD) - v(late)
vx X VSS pwl(0 {vdd} {edge2+tx-1p} {vdd} {edge2+tx} {xlev*vdd} {edge2+1.5n} {xlev*vdd} {edge2+1.6n} {vdd})
vs S VSS pwl(0 0 {edge2+ts-1p} 0 {edge2+ts} {vdd} {edge3+tsf-1p} {vdd} {edge3+tsf} 0)
vq Q VSS pwl(0 0 {edge2+tq-1p} 0 {edge2+tq} {vdd} {edge3+tqf-1p} {vdd} {edge3+tqf} 0)
rd D VSS 1meg
.ends
