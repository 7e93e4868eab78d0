* hold_cpsff_1: fp_cpsff_1 keeps Q through two edges at one hold entry of its Liberty, delay_pct=50 slew_pct=20-80

.param cslew=0.1n dslew=0.1n hold=0.3n rising=1 load=0.01p
.param cr={cslew/0.6} dr={dslew/0.6} mslew=50p

* edge 1 stores the level that D starts at, and D then moves to the level that Q started at
.param stored={(1-rising)*vdd} moved={rising*vdd}

* edges and data returns at the times of the characteriser's hold deck
.param t1={0.2n+cr/2+max(0, dr/2-hold)}
.param back={t1+max(0.8n+cr/2, hold+dr/2+0.1n)}

* Q and the latch are judged 3 ns after the pulse (0.8 ns and half the clock ramp) or the data
* ramp, whichever ends later, well past the restore of X after a disturbed capture. A latch
* still undecided there fails the settle test.
.param judge1={t1+max(0.8n+cr/2, hold+dr/2)+3n}
.param t2={judge1+cr/2+0.1n}
.param judge2={t2+max(0.8n+cr/2, hold+dr/2)+3n}
.param tstop={judge2+20p}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut D CLK Q VDD VSS fp_cpsff_1
cload Q 0 {load}
.ic v(xdut.s)={moved} v(xdut.sb)={stored}

vclk CLK 0 pwl(0 0 {t1-cr/2} 0 {t1+cr/2} {vdd}
+ {t1+0.7n+cr/2-mslew/1.2} {vdd} {t1+0.7n+cr/2+mslew/1.2} 0
+ {t2-cr/2} 0 {t2+cr/2} {vdd})
vd D 0 pwl(0 {stored} {t1+hold-dr/2} {stored} {t1+hold+dr/2} {moved}
+ {back-mslew/1.2} {moved} {back+mslew/1.2} {stored}
+ {t2+hold-dr/2} {stored} {t2+hold+dr/2} {moved})

.tran 1p {tstop} 0 5p

.meas tran supply find v(VDD) at=1p
.meas tran t_edge1 param='t1'
.meas tran t_judge1 param='judge1'
.meas tran t_edge2 param='t2'
.meas tran t_judge2 param='judge2'

* edge 1 changes Q
.meas tran q_first when v(Q)={vdd/2} cross=1 from={t1} to={judge1}
.meas tran q_last when v(Q)={vdd/2} cross=last from={t1} to={judge1}
.meas tran q_judge1 find v(Q) at={judge1}
.meas tran s_judge1 find v(xdut.s) at={judge1}
.meas tran sb_judge1 find v(xdut.sb) at={judge1}
.meas tran x_judge1 find v(xdut.x) at={judge1}

* edge 2 finds D equal to Q
.meas tran q_high2 max v(Q) from={t2-cr} to={judge2}
.meas tran q_low2 min v(Q) from={t2-cr} to={judge2}
.meas tran q_cross2 when v(Q)={vdd/2} cross=1 from={t2-cr} to={judge2}
.meas tran s_judge2 find v(xdut.s) at={judge2}
.meas tran sb_judge2 find v(xdut.sb) at={judge2}
.meas tran x_judge2 find v(xdut.x) at={judge2}

.end
