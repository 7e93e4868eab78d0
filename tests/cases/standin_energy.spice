* behavioural stand-in for fp_cpsff_1 in benches/energy_cpsff_1.sp
* VDD draws il with D low and ih with D high, linear in between. Q is D delayed
* by a quarter period and tcq, so with D moving at mid low phase Q crosses half
* the supply tcq after the clock edge. qgain and qoff set Q stuck where needed,
* and cclk and cd load the pins.
.subckt fp_cpsff_1 D CLK Q VDD VSS
cclk CLK VSS {cclk}
cd D VSS {cd}
bsupply VDD VSS i = {il} + ({ih}-{il})*v(D)/v(VDD)
bcopy copy VSS v = v(D)
tdelay copy VSS late VSS z0=1k td={period/4+tcq}
rterm late VSS 1k
bq Q VSS v = {qoff}*v(VDD) + {qgain}*v(late)
.ends
