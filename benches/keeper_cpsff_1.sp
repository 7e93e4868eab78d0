* keeper_cpsff_1: node X of fp_cpsff_1 against its always-on pull-up

.param clk_slew=20p
.param ramp={clk_slew/0.6}
.param period=4n
.param edge1=1n edge2=5n
.param d_rise=3.5n d_ramp=50p
.param tstop={edge2+period-ramp}

vdd VDD 0 {vdd}
vss VSS 0 0

* evaluation path held on, with CLKDB and SB forced high on labelled nets
vhold_clk CLKH 0 {vdd}
vhold_d DH 0 {vdd}
xhold DH CLKH QH VDD VSS fp_cpsff_1
vforce_clkdb xhold.clkdb 0 {vdd}
vforce_sb xhold.sb 0 {vdd}

* restore: a 0 stored at edge1, then a 1 captured at edge2
vclk CLK 0 pulse(0 {vdd} {edge1-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vd D 0 pwl(0 0 {d_rise} 0 {d_rise+d_ramp} {vdd})
xdut D CLK Q VDD VSS fp_cpsff_1

* forced across before the second edge and at the end, so that both crossings exist
* and a node X that never falls reads a negative time
bclkdbend clkdbend 0 v = time < edge2-ramp ? v(VDD) : time < tstop-10p ? v(xdut.clkdb) : 0
bxrestore xrestore 0 v = time < edge2-ramp ? 0 : time < tstop-10p ? v(xdut.x) : v(VDD)

.tran 1p {tstop} 0 5p

.meas tran pulse_end when v(clkdbend)={vdd/2} fall=1 td={edge2-ramp-100p}
.meas tran x_high when v(xrestore)={0.9*vdd} rise=last
.meas tran restore_ns param='(x_high-pulse_end)*1e9'

.control
op
let x_low_pct = v(xhold.x)/v(VDD)*100
let qh_pct = v(QH)/v(VDD)*100
print x_low_pct qh_pct
run
quit
.endc

.end
