* behavioural stand-in for fp_cpsff_1 in benches/pulse_cpsff_1.sp
* CLKDB falls pw after each CLK edge and rises again once CLK has fallen, so the pulse is
* exactly pw wide, and a negative pw makes CLKDB fall before CLK rises. SB, S and Q step at
* the times set by tsb, ts, tq (after edge2) and tsf, tqf (after edge3). SB rests at sblev
* of VDD once it has fallen. X falls with SB to xlev of VDD and comes back after the pulse.
.subckt fp_cpsff_1 D CLK Q VDD VSS
vclkdb CLKDB VSS pwl(0 {vdd}
+ {edge1+pw-0.5p} {vdd} {edge1+pw+0.5p} 0 {edge1+max(pw,period/2)+10p} 0 {edge1+max(pw,period/2)+11p} {vdd}
+ {edge2+pw-0.5p} {vdd} {edge2+pw+0.5p} 0 {edge2+max(pw,period/2)+10p} 0 {edge2+max(pw,period/2)+11p} {vdd}
+ {edge3+pw-0.5p} {vdd} {edge3+pw+0.5p} 0 {edge3+max(pw,period/2)+10p} 0 {edge3+max(pw,period/2)+11p} {vdd})
vx X VSS pwl(0 {vdd} {edge2+tsb-1p} {vdd} {edge2+tsb} {xlev*vdd} {edge2+1.5n} {xlev*vdd} {edge2+1.6n} {vdd})
vsb SB VSS pwl(0 {vdd} {edge2+tsb-1p} {vdd} {edge2+tsb} {sblev*vdd} {edge3+tsf-1p} {sblev*vdd} {edge3+tsf} {vdd})
vs S VSS pwl(0 0 {edge2+ts-1p} 0 {edge2+ts} {vdd} {edge3+tsf-1p} {vdd} {edge3+tsf} 0)
vq Q VSS pwl(0 0 {edge2+tq-1p} 0 {edge2+tq} {vdd} {edge3+tqf-1p} {vdd} {edge3+tqf} 0)
rd D VSS 1meg
.ends
