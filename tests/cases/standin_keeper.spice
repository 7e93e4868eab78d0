* behavioural stand-in for fp_cpsff_1 in benches/keeper_cpsff_1.sp
* CLKDB falls pw after each CLK edge and rises again once CLK has fallen. It is driven
* through 1k so that the bench can force it. X is pulled up by rup and, while D, CLK, CLKDB
* and SB are all high, pulled down by rdn, so it settles at rdn/(rup+rdn) of VDD and
* restores with the time constant rup*cx. rleak to VSS lowers the level X restores to.
* SB falls tsb after edge2, also through 1k, and Q follows it inverted. While SB and CLK
* are both high, as in the instance whose SB is forced, Q sits at qlev of VDD.
.subckt fp_cpsff_1 D CLK Q VDD VSS
vclkdb drive VSS pwl(0 {vdd}
+ {edge1+pw-0.5p} {vdd} {edge1+pw+0.5p} 0 {edge1+max(pw,period/2)+10p} 0 {edge1+max(pw,period/2)+11p} {vdd}
+ {edge2+pw-0.5p} {vdd} {edge2+pw+0.5p} 0 {edge2+max(pw,period/2)+10p} 0 {edge2+max(pw,period/2)+11p} {vdd})
rclkdb drive CLKDB 1k
rup VDD X {rup}
rleak X VSS {rleak}
cx X VSS {cx}
bdown X VSS i = (v(D) > v(VDD)/2) * (v(CLK) > v(VDD)/2) * (v(CLKDB) > v(VDD)/2) * (v(SB) > v(VDD)/2) * v(X) / {rdn}
vsb sbdrive VSS pwl(0 {vdd} {edge2+tsb-1p} {vdd} {edge2+tsb} 0)
rsb sbdrive SB 1k
bq Q VSS v = v(SB) < v(VDD)/2 ? v(VDD) : (v(CLK) > v(VDD)/2) * {qlev} * v(VDD)
.ends
