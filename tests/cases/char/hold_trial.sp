* fp_cpsff_1 hold trial: D rises 'hold' after each of two clock edges, both 50% points

.param cr={cslew/0.6} dr={dslew/0.6} fast=50p
.param edge1={0.2n+cr/2+max(0, dr/2-hold)}
.param back={edge1+max(0.8n+cr/2, hold+dr/2+0.1n)}
.param edge2={back+0.15n+max(0, dr/2-hold)}
.param tstop={edge2+0.85n+cr/2}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut D CLK Q VDD VSS fp_cpsff_1
cload Q 0 {load}
.ic v(xdut.s)={vdd} v(xdut.sb)=0

* the first edge takes Q from 1 to 0, D returns low, and the second edge finds D equal to Q
* Node x has not fully recovered from the first capture by the second edge, which raises
* the hold time by a few ps, so the edges keep the spacing of the characteriser's hold deck.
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
.meas tran q_kept find v(Q) at={back-0.05n}
.meas tran q_far max v(Q) from={edge2-cr} to={tstop}

.control
run
quit
.endc

.end
