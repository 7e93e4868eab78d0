* behavioural stand-ins for fp_cpsff_1 and sg13g2_dfrbp_1 in benches/race_cpsff_1.sp
* AT_EDGE is D sampled at the CLK edge, and Q follows it tcq_rise or tcq_fall later.
* AT_HOLD is D sampled hold after the edge, or hold_flip after it where AT_EDGE differs
* from the Q before the edge, and EDGE_AT_HOLD is AT_EDGE sampled at the same time. Where
* the two differ, D moved inside the hold time and Q takes AT_HOLD. qgain and qoff set Q
* stuck where needed.
*
* The edges are digital events, because the analog time step of the bench skips windows
* tens of ps wide. CLK is read at 99% of the supply, so that every edge is read at the end
* of its ramp, where the source sets a time point. A bridge reads the analog D only at a
* time point, so TICK sets one every ps from just below the bracket of the bench to 300 ps
* above it. From CLK read to D read at the receiver, each driver's Q passes 6 ps of
* flip-flop, gates and bridges besides its tcq, and the hold samples are put 6 ps later to
* match.
*
* The bench starts every latch with .ic, on S of fp_cpsff_1 and on net5 of sg13g2_dfrbp_1.
* Here that node is a held capacitor, and Q shows its value until the first edge has had
* time to reach Q. X stays low from each edge until the stand-in has decided, and SB and
* CLKDB are the complements of S and CLK, so the bench reads the receiver as settled exactly
* when the stand-in's Q is final. settle=0 keeps X low for good.

.subckt fp_cpsff_1 D CLK Q VDD VSS
vtick tick VSS pulse(0 1 {edge2+low-50p} 1p 1p 1p 3p {ceil((high-low+350p)/3p)})
rtick tick VSS 1k
aclk [CLK] [clk_edge] clk_read
ad [D] [d_level] d_read
aedge d_level clk_edge NULL NULL at_edge NULL flop
aout at_edge q_late tcq_delay
abefore state clk_edge NULL NULL before NULL flop
aflip [before at_edge] flip differ
akeep flip keep invert

* samples hold and hold_flip after the edge
ahold clk_edge clk_hold hold_delay
ahold_sample d_level clk_hold NULL NULL keep_at_hold NULL flop
aedge_sample at_edge clk_hold NULL NULL keep_edge NULL flop
aflip_clk clk_edge clk_hold_flip hold_flip_delay
aflip_sample d_level clk_hold_flip NULL NULL flip_at_hold NULL flop
aflip_edge_sample at_edge clk_hold_flip NULL NULL flip_edge NULL flop
akeep_moved [keep_edge keep_at_hold] keep_moved differ
aflip_moved [flip_edge flip_at_hold] flip_moved differ

* Q from the hold sample where D moved, else from the edge sample
akeep_sel [keep keep_moved] keep_sel both
aflip_sel [flip flip_moved] flip_sel both
amoved [keep_sel flip_sel] moved either
akeep_value [keep keep_at_hold] keep_value both
aflip_value [flip flip_at_hold] flip_value both
aat_hold [keep_value flip_value] at_hold either
astill moved still invert
atake_hold [moved at_hold] from_hold both
atake_edge [still q_late] from_edge both
anext [from_hold from_edge] next either

* starting value from S until the first edge has reached Q, tcq_rise or tcq_fall after it
cs S VSS 1f
rs S VSS 1T
ainit [S] [init] d_read
aone one high
aseen_rise clk_edge seen_rise seen_rise_delay
aseen_fall clk_edge seen_fall seen_fall_delay
aseen_one [at_edge seen_rise] seen_one both
anot_taken at_edge not_taken invert
aseen_zero [not_taken seen_fall] seen_zero both
aseen [seen_one seen_zero] seen either
astarted one seen NULL NULL started NULL flop
awaiting started waiting invert
arun [started next] running both
ahold_init [waiting init] holding both
astate [running holding] state either
aq [state] [q_level] out_level
bq Q VSS v = {qoff}*v(VDD) + {qgain}*v(q_level)

* nodes that the bench reads to see that a receiver has settled
alater clk_edge clk_later busy_delay
anot_later clk_later not_later invert
abusy [clk_edge not_later] busy both
abusy_level [busy] [busy_level] out_level
bx X VSS v = {settle}*(v(VDD) - v(busy_level))
bsb SB VSS v = v(VDD) - v(S)
bclkdb CLKDB VSS v = v(VDD) - v(CLK)

.model clk_read adc_bridge(in_low={0.99*vdd} in_high={0.99*vdd} rise_delay=1p fall_delay=1p)
.model d_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model out_level dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.model hold_delay d_buffer(rise_delay={hold+6p} fall_delay={hold+6p})
.model hold_flip_delay d_buffer(rise_delay={hold_flip+6p} fall_delay={hold_flip+6p})
.model tcq_delay d_buffer(rise_delay={tcq_rise} fall_delay={tcq_fall})
.model seen_rise_delay d_buffer(rise_delay={tcq_rise+2p} fall_delay=1p)
.model seen_fall_delay d_buffer(rise_delay={tcq_fall+2p} fall_delay=1p)
.model high d_pullup(load=0)
.model busy_delay d_buffer(rise_delay={hold+hold_flip+tcq_rise+tcq_fall+100p} fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model differ d_xor(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
aclk [CLK] [clk_edge] clk_read
ad [D] [d_level] d_read
aedge d_level clk_edge NULL NULL at_edge NULL flop
aout at_edge q_late tcq_delay
afirst q_late q_first pass
asecond q_first next pass

* starting value from net5, the node the bench sets, taken over as in fp_cpsff_1
cn net5 VSS 1f
rn net5 VSS 1T
ainit [net5] [init] d_read
aone one high
aseen_rise clk_edge seen_rise seen_rise_delay
aseen_fall clk_edge seen_fall seen_fall_delay
aseen_one [at_edge seen_rise] seen_one both
anot_taken at_edge not_taken invert
aseen_zero [not_taken seen_fall] seen_zero both
aseen [seen_one seen_zero] seen either
astarted one seen NULL NULL started NULL flop
awaiting started waiting invert
arun [started next] running both
ahold_init [waiting init] holding both
astate [running holding] state either
aq [state] [Q] out_level
bqn Q_N VSS v = v(VDD) - v(Q)

.model clk_read adc_bridge(in_low={0.99*vdd} in_high={0.99*vdd} rise_delay=1p fall_delay=1p)
.model d_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model out_level dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
.model tcq_delay d_buffer(rise_delay={kit_tcq_rise} fall_delay={kit_tcq_fall})
.model seen_rise_delay d_buffer(rise_delay={kit_tcq_rise+4p} fall_delay=1p)
.model seen_fall_delay d_buffer(rise_delay={kit_tcq_fall+4p} fall_delay=1p)
.model high d_pullup(load=0)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model pass d_buffer(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.ends
