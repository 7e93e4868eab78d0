* fp_cpsff_1 setup trial: D rises 'setup' ahead of the clock edge, both 50% points

.param cr={cslew/0.6} dr={dslew/0.6}
.param edge={1n+dr/2+max(setup, 0)}
.param late={edge+0.85n}
.param tstop={edge+0.9n}

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 {edge-cr/2} 0 {edge+cr/2} {vdd})
vd D 0 pwl(0 0 {edge-setup-dr/2} 0 {edge-setup+dr/2} {vdd})
xdut D CLK Q VDD VSS fp_cpsff_1
cload Q 0 {load}
.ic v(xdut.s)=0 v(xdut.sb)={vdd}

.option seed=1
.tran 1p {tstop} 0 2p

.meas tran tclk when v(CLK)={vdd/2} rise=1
.meas tran tq when v(Q)={vdd/2} rise=1 td={edge-cr}
.meas tran q_late find v(Q) at={late}

.control
run
quit
.endc

.end
