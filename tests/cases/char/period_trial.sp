* fp_cpsff_1 period trial: 1, 0, 1, 0 stored at four edges of a clock of the given period

.param cr={cslew/0.6}
.param t0={0.2n+cr}
.param tstop={t0+5*period}
.param dr=50p

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} {t0-cr/2} {cr} {cr} {period/2-cr} {period})
vd D 0 pwl(0 0 {t0+0.5*period-dr/2} 0 {t0+0.5*period+dr/2} {vdd}
+ {t0+1.5*period-dr/2} {vdd} {t0+1.5*period+dr/2} 0
+ {t0+2.5*period-dr/2} 0 {t0+2.5*period+dr/2} {vdd}
+ {t0+3.5*period-dr/2} {vdd} {t0+3.5*period+dr/2} 0)
xdut D CLK Q VDD VSS fp_cpsff_1
cload Q 0 {load}
.ic v(xdut.s)=0 v(xdut.sb)={vdd}

.option seed=1
.tran 1p {tstop} 0 2p

.meas tran d1 trig v(CLK) val={vdd/2} rise=2 targ v(Q) val={vdd/2} rise=1
.meas tran d2 trig v(CLK) val={vdd/2} rise=3 targ v(Q) val={vdd/2} fall=1
.meas tran d3 trig v(CLK) val={vdd/2} rise=4 targ v(Q) val={vdd/2} rise=2
.meas tran d4 trig v(CLK) val={vdd/2} rise=5 targ v(Q) val={vdd/2} fall=2
* each stored value is read as the next clock ramp starts
.meas tran q1 find v(Q) at={t0+2*period-cr/2-1p}
.meas tran q2 find v(Q) at={t0+3*period-cr/2-1p}
.meas tran q3 find v(Q) at={t0+4*period-cr/2-1p}
.meas tran q4 find v(Q) at={tstop-1p}

.control
run
quit
.endc

.end
