* energy_cpsff_1: energy per cycle of fp_cpsff_1 against sg13g2_dfrbp_1

.param period=4n
.param slew=20p
.param ramp={slew/0.6}
.param cycles=16
.param settle=2

* D patterns: all 0, all 1, 11110000 twice (25%), 1100 four times (50%) and 10 eight
* times (100%), each led by settle cycles that hold its last bit
.param edge0={(settle+1)*period}
.param edge1={edge0+(cycles+settle)*period}
.param edge25={edge1+(cycles+settle)*period}
.param edge50={edge25+(cycles+settle)*period}
.param edge100={edge50+(cycles+settle)*period}

* D moves at mid low phase, and a counted cycle starts an eighth of a period earlier
.param dshift={period/4}
.param lead={3*period/8}
.param tstop={edge100-lead+cycles*period}

* ideal inputs
vclk clk_in 0 pulse(0 {vdd} {period-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
vdhigh d_high 0 pulse(0 {vdd} {edge1-settle*period-dshift-ramp/2} {ramp} {ramp} {(cycles+settle)*period-ramp} {2*tstop} 1)
vd25 d_25 0 pulse(0 {vdd} {edge25-dshift-ramp/2} {ramp} {ramp} {4*period-ramp} {8*period} 2)
vd50 d_50 0 pulse(0 {vdd} {edge50-dshift-ramp/2} {ramp} {ramp} {2*period-ramp} {4*period} 4)
vd100 d_100 0 pulse(0 {vdd} {edge100-dshift-ramp/2} {ramp} {ramp} {period-ramp} {2*period} 8)
bd d_in 0 v=v(d_high)+v(d_25)+v(d_50)+v(d_100)

vss vss 0 0

* unloaded drivers
vfree_clk free_clk_vdd 0 {vdd}
vfree_d free_d_vdd 0 {vdd}
xfree_clk free_clk clk_in free_clk_vdd vss sg13g2_buf_2
xfree_d free_d d_in free_d_vdd vss sg13g2_buf_2

* fp_cpsff_1
vcell cell_vdd 0 {vdd}
vcell_clk cell_clk_vdd 0 {vdd}
vcell_d cell_d_vdd 0 {vdd}
vcell_load cell_load_vdd 0 {vdd}
xcell_clk cell_clk clk_in cell_clk_vdd vss sg13g2_buf_2
xcell_d cell_d d_in cell_d_vdd vss sg13g2_buf_2
xcell cell_d cell_clk cell_q cell_vdd vss fp_cpsff_1
xcell_inv cell_fan cell_q cell_load_vdd vss sg13g2_inv_1
* the fourteen load inverters are one instance with m=14, which gives the same
* figures as fourteen instances in about two thirds of the run time
xcell_fan cell_out cell_fan cell_load_vdd vss sg13g2_inv_1 m=14

* sg13g2_dfrbp_1, reset held off
vkit kit_vdd 0 {vdd}
vkit_clk kit_clk_vdd 0 {vdd}
vkit_d kit_d_vdd 0 {vdd}
vkit_load kit_load_vdd 0 {vdd}
xkit_clk kit_clk clk_in kit_clk_vdd vss sg13g2_buf_2
xkit_d kit_d d_in kit_d_vdd vss sg13g2_buf_2
xkit kit_q kit_qn kit_clk kit_d kit_vdd kit_vdd vss sg13g2_dfrbp_1
xkit_inv kit_fan kit_q kit_load_vdd vss sg13g2_inv_1
xkit_fan kit_out kit_fan kit_load_vdd vss sg13g2_inv_1 m=14

* pin shares are small differences of two drivers' energies, and the default
* reltol shifts them by about 4%, so it is tightened here
.option reltol=1e-4
.tran 20p {tstop} 0 20p

* charge drawn from each supply, pattern by pattern
.meas tran free_clk_0 integ i(vfree_clk) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran free_d_0 integ i(vfree_d) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran cell_0 integ i(vcell) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran cell_clk_0 integ i(vcell_clk) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran cell_d_0 integ i(vcell_d) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran cell_load_0 integ i(vcell_load) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran kit_0 integ i(vkit) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran kit_clk_0 integ i(vkit_clk) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran kit_d_0 integ i(vkit_d) from={edge0-lead} to={edge0-lead+cycles*period}
.meas tran kit_load_0 integ i(vkit_load) from={edge0-lead} to={edge0-lead+cycles*period}

.meas tran free_clk_1 integ i(vfree_clk) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran free_d_1 integ i(vfree_d) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran cell_1 integ i(vcell) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran cell_clk_1 integ i(vcell_clk) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran cell_d_1 integ i(vcell_d) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran cell_load_1 integ i(vcell_load) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran kit_1 integ i(vkit) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran kit_clk_1 integ i(vkit_clk) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran kit_d_1 integ i(vkit_d) from={edge1-lead} to={edge1-lead+cycles*period}
.meas tran kit_load_1 integ i(vkit_load) from={edge1-lead} to={edge1-lead+cycles*period}

.meas tran free_clk_25 integ i(vfree_clk) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran free_d_25 integ i(vfree_d) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran cell_25 integ i(vcell) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran cell_clk_25 integ i(vcell_clk) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran cell_d_25 integ i(vcell_d) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran cell_load_25 integ i(vcell_load) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran kit_25 integ i(vkit) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran kit_clk_25 integ i(vkit_clk) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran kit_d_25 integ i(vkit_d) from={edge25-lead} to={edge25-lead+cycles*period}
.meas tran kit_load_25 integ i(vkit_load) from={edge25-lead} to={edge25-lead+cycles*period}

.meas tran free_clk_50 integ i(vfree_clk) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran free_d_50 integ i(vfree_d) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran cell_50 integ i(vcell) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran cell_clk_50 integ i(vcell_clk) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran cell_d_50 integ i(vcell_d) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran cell_load_50 integ i(vcell_load) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran kit_50 integ i(vkit) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran kit_clk_50 integ i(vkit_clk) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran kit_d_50 integ i(vkit_d) from={edge50-lead} to={edge50-lead+cycles*period}
.meas tran kit_load_50 integ i(vkit_load) from={edge50-lead} to={edge50-lead+cycles*period}

.meas tran free_clk_100 integ i(vfree_clk) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran free_d_100 integ i(vfree_d) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran cell_100 integ i(vcell) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran cell_clk_100 integ i(vcell_clk) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran cell_d_100 integ i(vcell_d) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran cell_load_100 integ i(vcell_load) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran kit_100 integ i(vkit) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran kit_clk_100 integ i(vkit_clk) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran kit_d_100 integ i(vkit_d) from={edge100-lead} to={edge100-lead+cycles*period}
.meas tran kit_load_100 integ i(vkit_load) from={edge100-lead} to={edge100-lead+cycles*period}

* energy per cycle is the cell's own supply plus the pin shares, each a loaded driver
* less the unloaded one, and a supply's source current is negative while it delivers
.meas tran cell_e0_fj param='-vdd*(cell_0+cell_clk_0-free_clk_0+cell_d_0-free_d_0)/cycles*1e15'
.meas tran cell_e1_fj param='-vdd*(cell_1+cell_clk_1-free_clk_1+cell_d_1-free_d_1)/cycles*1e15'
.meas tran cell_e25_fj param='-vdd*(cell_25+cell_clk_25-free_clk_25+cell_d_25-free_d_25)/cycles*1e15'
.meas tran cell_e50_fj param='-vdd*(cell_50+cell_clk_50-free_clk_50+cell_d_50-free_d_50)/cycles*1e15'
.meas tran cell_e100_fj param='-vdd*(cell_100+cell_clk_100-free_clk_100+cell_d_100-free_d_100)/cycles*1e15'
.meas tran kit_e0_fj param='-vdd*(kit_0+kit_clk_0-free_clk_0+kit_d_0-free_d_0)/cycles*1e15'
.meas tran kit_e1_fj param='-vdd*(kit_1+kit_clk_1-free_clk_1+kit_d_1-free_d_1)/cycles*1e15'
.meas tran kit_e25_fj param='-vdd*(kit_25+kit_clk_25-free_clk_25+kit_d_25-free_d_25)/cycles*1e15'
.meas tran kit_e50_fj param='-vdd*(kit_50+kit_clk_50-free_clk_50+kit_d_50-free_d_50)/cycles*1e15'
.meas tran kit_e100_fj param='-vdd*(kit_100+kit_clk_100-free_clk_100+kit_d_100-free_d_100)/cycles*1e15'

* clock pin share with D held low
.meas tran cell_clk_fj param='-vdd*(cell_clk_0-free_clk_0)/cycles*1e15'
.meas tran kit_clk_fj param='-vdd*(kit_clk_0-free_clk_0)/cycles*1e15'

* output loads, not counted
.meas tran cell_load_e0_fj param='-vdd*cell_load_0/cycles*1e15'
.meas tran cell_load_e1_fj param='-vdd*cell_load_1/cycles*1e15'
.meas tran cell_load_e25_fj param='-vdd*cell_load_25/cycles*1e15'
.meas tran cell_load_e50_fj param='-vdd*cell_load_50/cycles*1e15'
.meas tran cell_load_e100_fj param='-vdd*cell_load_100/cycles*1e15'
.meas tran kit_load_e0_fj param='-vdd*kit_load_0/cycles*1e15'
.meas tran kit_load_e1_fj param='-vdd*kit_load_1/cycles*1e15'
.meas tran kit_load_e25_fj param='-vdd*kit_load_25/cycles*1e15'
.meas tran kit_load_e50_fj param='-vdd*kit_load_50/cycles*1e15'
.meas tran kit_load_e100_fj param='-vdd*kit_load_100/cycles*1e15'

* clk to q at the first edge of the 100% pattern, where Q rises from a stored 0,
* watched from the D change on so that a Q rising ahead of the clock reads negative
.meas tran cell_clk_mid when v(cell_clk)={vdd/2} rise=1 from={edge100-dshift} to={edge100+period/2}
.meas tran cell_q_mid when v(cell_q)={vdd/2} rise=1 from={edge100-dshift} to={edge100+period/2}
.meas tran kit_clk_mid when v(kit_clk)={vdd/2} rise=1 from={edge100-dshift} to={edge100+period/2}
.meas tran kit_q_mid when v(kit_q)={vdd/2} rise=1 from={edge100-dshift} to={edge100+period/2}
.meas tran cell_clk_q_ps param='(cell_q_mid-cell_clk_mid)*1e12'
.meas tran kit_clk_q_ps param='(kit_q_mid-kit_clk_mid)*1e12'

* a flop that missed this capture, or let Q through ahead of the clock, would read as
* saving energy, so the ratios divide by these flags and fail with them instead
.meas tran cell_captured param='cell_clk_q_ps > 0'
.meas tran kit_captured param='kit_clk_q_ps > 0'

.meas tran ratio_idle param='max(cell_e0_fj/kit_e0_fj, cell_e1_fj/kit_e1_fj)/(cell_captured*kit_captured)'
.meas tran ratio_25 param='cell_e25_fj/kit_e25_fj/(cell_captured*kit_captured)'
.meas tran high_over_low param='cell_e1_fj/cell_e0_fj/cell_captured'

.control
set num_threads=1
run
quit
.endc

.end
