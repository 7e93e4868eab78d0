* keeper_cpsff_1: node X of fp_cpsff_1 against its always-on pull-up

.param clk_slew=20p
.param ramp={clk_slew/0.6}
.param period=4n
.param edge1=1n edge2=5n
.param d_rise=3.5n d_ramp=50p
.param tstop={edge2+period-ramp}
.param watch={edge2-ramp}
.param discharged=0.075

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

* held on their old side until just before the second edge and forced across at the end,
* so that every crossing exists and one that never happened reads at the end of the run
bclkdbend clkdbend 0 v = time < watch ? v(VDD) : time < tstop-10p ? v(xdut.clkdb) : 0
bxfall xfall 0 v = time < watch ? v(VDD) : time < tstop-10p ? v(xdut.x) : 0
bxrestore xrestore 0 v = time < watch ? 0 : time < tstop-10p ? v(xdut.x) : v(VDD)

.tran 1p {tstop} 0 5p

.meas tran clk_edge when v(CLK)={vdd/2} rise=1 td={watch-100p}
.meas tran pulse_end when v(clkdbend)={vdd/2} fall=1 td={watch-100p}
.meas tran x_discharged when v(xfall)={discharged*vdd} fall=1 td={watch-100p}
.meas tran x_high when v(xrestore)={0.9*vdd} rise=last
.meas tran q_start find v(Q) at={watch}
.meas tran q_end find v(Q) at={tstop-20p}

* a restore counts only after a 0 stored and a 1 captured, in a pulse that started with CLK
* and ended before CLK fell, with X below its discharge level before the pulse ended and
* below 90% when it ended
.meas tran stored param='(q_start < vdd/2) * (q_end > vdd/2)'
.meas tran pulsed param='(pulse_end > clk_edge) * (pulse_end < edge2+period/2-ramp/2)'
.meas tran emptied param='(x_discharged > clk_edge) * (x_discharged < pulse_end) * (x_high > pulse_end) * (x_high < tstop-20p)'
.meas tran restore_ns param='stored*pulsed*emptied > 0.5 ? (x_high-pulse_end)*1e9 : 100'

.csparam half={vdd/2}
.csparam start={watch}
.csparam settled={tstop-20p}

.control
op
let x_level = v(xhold.x)/v(VDD)*100
let qh_level = v(QH)/v(VDD)*100
run

* the results of .meas do not reach this section, so Q of xdut is read again
meas tran q_before find v(Q) at=$&start
meas tran q_after find v(Q) at=$&settled
let works = (q_before lt half) * (q_after gt half)

* a low QH shows the SB force only where Q can rise, and X below half the supply shows
* that the CLKDB and SB forces turned the evaluation path on
let x_low_pct = works * (op1.qh_level lt 50) ? op1.x_level : 100
let qh_pct = works * (op1.x_level lt 50) ? op1.qh_level : 100
* the operating point as it stands, for the tests
let x_op_pct = op1.x_level
let qh_op_pct = op1.qh_level
print x_low_pct qh_pct x_op_pct qh_op_pct
quit
.endc

.end
