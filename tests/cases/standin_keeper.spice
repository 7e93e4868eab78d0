* behavioural stand-in for fp_cpsff_1 in benches/keeper_cpsff_1.sp
* CLKDB is CLK inverted and delayed by pw, driven through 1k so that the bench
* can force it. X is pulled up by rup and, while D, CLK and CLKDB are all high,
* pulled down by rdn, so it settles at rdn/(rup+rdn) of VDD and restores with
* the time constant rup*cx. rleak to VSS lowers the level X restores to.
.subckt fp_cpsff_1 D CLK Q VDD VSS
tdelay CLK VSS late VSS z0=1k td={pw}
rterm late VSS 1k
bdrive drive VSS v = v(VDD) - v(late)
rclkdb drive CLKDB 1k
rup VDD X {rup}
rleak X VSS {rleak}
cx X VSS {cx}
bdown X VSS i = (v(D) > v(VDD)/2) * (v(CLK) > v(VDD)/2) * (v(CLKDB) > v(VDD)/2) * v(X) / {rdn}
rq Q VSS 1meg
.ends
