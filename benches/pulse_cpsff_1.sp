* pulse_cpsff_1: capture margin of fp_cpsff_1 for D rising and falling

* clk_slew (20% to 80%) is always set by the caller. A default here would be a
* second .param of that name, which ngspice resolves differently from deck to deck.
.param ramp={clk_slew/0.6}
.param period=4n
.param edge1=1n edge2=5n edge3=9n
.param d_rise=2.5n d_fall=6.5n d_ramp=50p
.param tstop=11n
.param late={period/2}
.param watch2={edge2-ramp} watch3={edge3-ramp}

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} {edge1-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vd D 0 pwl(0 0 {d_rise} 0 {d_rise+d_ramp} {vdd} {d_fall} {vdd} {d_fall+d_ramp} 0)

xdut D CLK Q VDD VSS fp_cpsff_1

* each watched node is held on its old side until the clock ramp starts and forced
* across half a period later, so every crossing exists and a missed capture reads late
bclkdbrise clkdbrise 0 v = time < watch2 ? v(VDD) : time < edge2+late ? v(xdut.clkdb) : 0
bsbrise sbrise 0 v = time < watch2 ? v(VDD) : time < edge2+late ? v(xdut.sb) : 0
bqrise qrise 0 v = time < watch2 ? 0 : time < edge2+late ? v(Q) : v(VDD)
bclkdbfall clkdbfall 0 v = time < watch3 ? v(VDD) : time < edge3+late ? v(xdut.clkdb) : 0
bsfall sfall 0 v = time < watch3 ? v(VDD) : time < edge3+late ? v(xdut.s) : 0
bqfall qfall 0 v = time < watch3 ? v(VDD) : time < edge3+late ? v(Q) : 0

.tran 1p {tstop} 0 2p

* D rising, Q was 0
.meas tran clk_rise when v(CLK)={vdd/2} rise=1 td={watch2-100p}
.meas tran clkdb_rise when v(clkdbrise)={vdd/2} fall=1 td={watch2-100p}
.meas tran sb_rise when v(sbrise)={0.1*vdd} fall=1 td={watch2-100p}
.meas tran q_rise when v(qrise)={vdd/2} rise=1 td={watch2-100p}

* D falling, Q was 1
.meas tran clk_fall when v(CLK)={vdd/2} rise=1 td={watch3-100p}
.meas tran clkdb_fall when v(clkdbfall)={vdd/2} fall=1 td={watch3-100p}
.meas tran s_fall when v(sfall)={vdd/2} fall=1 td={watch3-100p}
.meas tran q_fall when v(qfall)={vdd/2} fall=1 td={watch3-100p}

* S disturbed by D rising while CLK is high
.meas tran s_bump max v(xdut.s) from={d_rise} to={watch2}
.meas tran x_bottom min v(xdut.x) from={watch2} to={edge2+late}

.meas tran q_before_rise find v(Q) at={watch2}
.meas tran q_after_rise find v(Q) at={watch3}
.meas tran q_after_fall find v(Q) at={tstop-10p}

.meas tran x_bottom_pct param='x_bottom/vdd*100'
.meas tran pw_ps param='(clkdb_rise-clk_rise)*1e12'
.meas tran pw_fall_ps param='(clkdb_fall-clk_fall)*1e12'
.meas tran t_rise_ps param='(max(sb_rise, q_rise)-clk_rise)*1e12'
.meas tran t_fall_ps param='(max(s_fall, q_fall)-clk_fall)*1e12'
.meas tran captured_rise param='(q_before_rise < vdd/2) * (q_after_rise > vdd/2)'
.meas tran captured_fall param='(q_after_rise > vdd/2) * (q_after_fall < vdd/2)'
.meas tran s_bump_pct param='captured_rise*captured_fall > 0.5 ? s_bump/vdd*100 : 100'

* a margin counts only where both captures happened and the rising one pulled X below half
* the supply, where CLKDB fell between the CLK edges and where each watched node crossed
* after CLK, so that it can neither pass by accident nor exceed 100%
.meas tran x_fell param='x_bottom < vdd/2'
.meas tran valid_rise param='captured_rise*captured_fall*x_fell*(clkdb_rise > clk_rise)*(clkdb_rise < edge2+late-ramp/2)*(min(sb_rise, q_rise) > clk_rise)'
.meas tran valid_fall param='captured_rise*captured_fall*x_fell*(clkdb_fall > clk_fall)*(clkdb_fall < edge3+late-ramp/2)*(min(s_fall, q_fall) > clk_fall)'
.meas tran margin_rise_pct param='valid_rise > 0.5 ? (pw_ps-t_rise_ps)/pw_ps*100 : -100'
.meas tran margin_fall_pct param='valid_fall > 0.5 ? (pw_fall_ps-t_fall_ps)/pw_fall_ps*100 : -100'
.meas tran margin_pct param='min(margin_rise_pct, margin_fall_pct)'

.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_cpsff_1.dat v(CLK) v(xdut.clkdb) v(xdut.x) v(xdut.s) v(xdut.sb) v(Q)
quit
.endc

.end
