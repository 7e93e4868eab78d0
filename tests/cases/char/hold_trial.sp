* fp_cpsff_1 hold trial: D rises 'hold' after each of two clock edges, both 50% points

.param cr={cslew/0.6} dr={dslew/0.6} fast=50p
* the edges keep the spacing of the characteriser's hold deck at tt, where the latch has 0.6 ns
* to settle, because Z and TAIL float between edges and the spacing moves the hold by a few ps
.param settle=0.6n
.param edge1={0.2n+cr/2+max(0, dr/2-hold)}
.param back={edge1+max(0.8n+cr/2, hold+dr/2+0.1n)}
.param judged1={edge1+max(0.8n+cr/2, hold+dr/2)+settle}
.param edge2={max(back+0.15n+max(0, dr/2-hold), judged1+cr/2+20p)}
* the second edge is watched 1.5 ns past its pulse and data ramp, well past the restore of X
.param judged2={edge2+max(0.8n+cr/2, hold+dr/2)+1.5n}
.param tstop={judged2+0.05n}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut D CLK Q VDD VSS fp_cpsff_1
cload Q 0 {load}
.ic v(xdut.s)={vdd} v(xdut.sb)=0

* the first edge takes Q from 1 to 0, D returns low, and the second edge finds D equal to Q
vclk CLK 0 pwl(0 0 {edge1-cr/2} 0 {edge1+cr/2} {vdd}
+ {edge1+0.7n+cr/2-fast/1.2} {vdd} {edge1+0.7n+cr/2+fast/1.2} 0
+ {edge2-cr/2} 0 {edge2+cr/2} {vdd})
vd D 0 pwl(0 0 {edge1+hold-dr/2} 0 {edge1+hold+dr/2} {vdd}
+ {back-fast/1.2} {vdd} {back+fast/1.2} 0
+ {edge2+hold-dr/2} 0 {edge2+hold+dr/2} {vdd})

.option seed=1
.tran 1p {tstop} 0 2p

.meas tran tclk when v(CLK)={vdd/2} rise=1
.meas tran tq when v(Q)={vdd/2} fall=1 td={edge1-cr}
.meas tran q_kept find v(Q) at={judged1}
.meas tran q_far max v(Q) from={edge2-cr} to={judged2}

* latch and node X where each edge is judged
.meas tran s1 find v(xdut.s) at={judged1}
.meas tran sb1 find v(xdut.sb) at={judged1}
.meas tran x1 find v(xdut.x) at={judged1}
.meas tran s2 find v(xdut.s) at={judged2}
.meas tran sb2 find v(xdut.sb) at={judged2}
.meas tran x2 find v(xdut.x) at={judged2}

.control
run
quit
.endc

.end
