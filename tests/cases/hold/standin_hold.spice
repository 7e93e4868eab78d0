* behavioural stand-in for fp_cpsff_1 in benches/hold_cpsff_1.sp
.subckt fp_cpsff_1 D CLK Q VDD VSS
* a B source reads {a-b} as a, less b times what follows, so each of its expressions is a parameter
.param swing={moved-stored} middle={vdd/2} start={stored-vdd/2}

* the entry at D slew pick_d and CLK slew pick_c of the table that pick_rising names
.param picked={(rising == pick_rising) * (abs(dslew-pick_d) < 1p) * (abs(cslew-pick_c) < 1p)}
.param rise1={picked ? pick_lift1 : lift1}
.param rise2={picked ? pick_lift2 : lift2}

* Q, as a share of the swing from the stored rail back to the level it started at
* switch: Q leaves its first level tq after edge 1
* back: Q crosses back back1 after edge 1, and returns glitch1 later
* flip: Q takes the other value for good flip2 after edge 2
* up1, up2: Q stands off its rail around judge point 1, and from 200 to 400 ps after edge 2
vswitch switch VSS pwl(0 1 {t1+tq} 1 {t1+tq+1p} 0)
vback back VSS pwl(0 0 {t1+back1} 0 {t1+back1+1p} 1 {t1+back1+glitch1} 1 {t1+back1+glitch1+1p} 0)
vflip flip VSS pwl(0 0 {t2+flip2} 0 {t2+flip2+1p} 1)
vlift1 up1 VSS pwl(0 0 {judge1-10p} 0 {judge1-5p} {rise1} {judge1+5p} {rise1} {judge1+10p} 0)
vlift2 up2 VSS pwl(0 0 {t2+200p} 0 {t2+210p} {rise2} {t2+400p} {rise2} {t2+410p} 0)
bq Q VSS v = stored + swing*min(1, v(switch)+v(back)+v(flip)+v(up1)+v(up2))

* latch nodes on the side of Q, apart1 and apart2 of VDD apart at the judge points
vapart apart VSS pwl(0 1 {judge1-10p} 1 {judge1-5p} {apart1} {judge1+5p} {apart1} {judge1+10p} 1
+ {judge2-10p} 1 {judge2-5p} {apart2} {judge2+5p} {apart2} {judge2+10p} 1)
bs S VSS v = middle + (start + swing*min(1, v(switch)+v(back)+v(flip)))*v(apart)
bsb SB VSS v = v(VDD) - v(S)

* X at xlev1 and xlev2 of VDD at the judge points
vx X VSS pwl(0 {vdd} {judge1-10p} {vdd} {judge1-5p} {xlev1*vdd} {judge1+5p} {xlev1*vdd} {judge1+10p} {vdd}
+ {judge2-10p} {vdd} {judge2-5p} {xlev2*vdd} {judge2+5p} {xlev2*vdd} {judge2+10p} {vdd})
rd D VSS 1meg
rclk CLK VSS 1meg
.ends
