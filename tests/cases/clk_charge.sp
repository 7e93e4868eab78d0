* clk_charge: charge drawn by the CLK pin of fp_cpsff_1 over a rising edge with D held low

.param period=4n
.param slew=20p
.param ramp={slew/0.6}
.param edge={2*period}

vdd VDD 0 {vdd}
vss VSS 0 0
vd D 0 0
vclk CLK 0 pulse(0 {vdd} {period-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
xdut D CLK Q VDD VSS fp_cpsff_1

.option reltol=1e-4
.tran 1p {edge+period} 0 5p

* the first edge stores a 0, the second is measured over its whole high phase
.meas tran charge integ i(vclk) from={edge-ramp/2} to={edge+period/2-ramp/2}
.meas tran clk_ff param='-charge/vdd*1e15'

.control
set num_threads=1
run
quit
.endc

.end
