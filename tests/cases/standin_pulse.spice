* behavioural stand-in for fp_cpsff_1 in benches/pulse_cpsff_1.sp
* CLKDB is CLK inverted and delayed by pw, so the pulse is exactly pw wide.
* SB, S and Q step at the times set by tsb, ts, tq (after edge2) and tsf, tqf
* (after edge3). SB rests at sblev of VDD once it has fallen. X falls with SB
* to xlev of VDD and comes back after the pulse.
.subckt fp_cpsff_1 D CLK Q VDD VSS
tdelay CLK VSS late VSS z0=1k td={pw}
rterm late VSS 1k
bclkdb CLKDB VSS v = v(VDD) - v(late)
vx X VSS pwl(0 {vdd} {edge2+tsb-1p} {vdd} {edge2+tsb} {xlev*vdd} {edge2+1.5n} {xlev*vdd} {edge2+1.6n} {vdd})
vsb SB VSS pwl(0 {vdd} {edge2+tsb-1p} {vdd} {edge2+tsb} {sblev*vdd} {edge3+tsf-1p} {sblev*vdd} {edge3+tsf} {vdd})
vs S VSS pwl(0 0 {edge2+ts-1p} 0 {edge2+ts} {vdd} {edge3+tsf-1p} {vdd} {edge3+tsf} 0)
vq Q VSS pwl(0 0 {edge2+tq-1p} 0 {edge2+tq} {vdd} {edge3+tqf-1p} {vdd} {edge3+tqf} 0)
rd D VSS 1meg
.ends
