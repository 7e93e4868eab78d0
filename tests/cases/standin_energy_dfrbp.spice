* behavioural stand-in for sg13g2_dfrbp_1 in benches/energy_cpsff_1.sp
* The flip-flop of standin_energy.spice with its own parameters (kl, kh, ktcq, kqgain, kqoff).
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
bsupply VDD VSS i = {kl} + ({kh}-{kl})*v(D)/v(VDD)
bcopy copy VSS v = v(D)
tdelay copy VSS late VSS z0=1k td={period/4+ktcq}
rterm late VSS 1k
bq Q VSS v = {kqoff}*v(VDD) + {kqgain}*v(late)
bqn Q_N VSS v = v(VDD) - v(Q)
.ends
