* keeper_cpsff_1: node X of fp_cpsff_1 against its always-on pull-up

.param clk_slew=20p
.param ramp={clk_slew/0.6}
.param period=4n
.param edge1=1n
.param tstop={edge1+period-ramp}

vdd VDD 0 {vdd}
vss VSS 0 0

* evaluation path held on
vhold_clk CLKH 0 {vdd}
vhold_d DH 0 {vdd}
xhold DH CLKH QH VDD VSS fp_cpsff_1
vforce xhold.clkdb 0 {vdd}

* restore after capturing a 1
vclk CLK 0 pulse(0 {vdd} {edge1-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vd D 0 {vdd}
xdut D CLK Q VDD VSS fp_cpsff_1

* forced across before the edge and at the end, so that both crossings exist
* and a node X that never falls reads a negative time
bclkdbend clkdbend 0 v = time < edge1-ramp ? v(VDD) : time < tstop-10p ? v(xdut.clkdb) : 0
bxrestore xrestore 0 v = time < edge1-ramp ? 0 : time < tstop-10p ? v(xdut.x) : v(VDD)

.tran 1p {tstop} 0 5p

.meas tran pulse_end when v(clkdbend)={vdd/2} fall=1 td={edge1-ramp-100p}
.meas tran x_high when v(xrestore)={0.9*vdd} rise=last
.meas tran restore_ns param='(x_high-pulse_end)*1e9'

.control
op
let x_low_pct = v(xhold.x)/v(VDD)*100
print x_low_pct
run
quit
.endc

.end
