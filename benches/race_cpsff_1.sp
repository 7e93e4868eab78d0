* race_cpsff_1: least CLK to Q less hold, fp_cpsff_1 and sg13g2_dfrbp_1 driving fp_cpsff_1

.param slew=20p
.param ramp={slew/0.6}
.param width=700p
.param edge0=200p edge1=2n edge2=3.6n
.param prep={edge0+800p}
.param move1={edge1-600p} move2={edge2-500p}
.param d_ramp=50p
.param watch=2.5n

* skew bracket and bisection steps
.param low=-600p high=400p steps=9
.param tstop={edge2+high+watch+100p}

.csparam edge2={edge2}
.csparam watch={watch}
.csparam low={low}
.csparam high={high}
.csparam steps={steps}
.csparam vdd={vdd}

.param skew_self=0 skew_kit=0

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pwl(0 0 {edge0-ramp/2} 0 {edge0+ramp/2} {vdd} {edge0+width-ramp/2} {vdd} {edge0+width+ramp/2} 0
+ {edge1-ramp/2} 0 {edge1+ramp/2} {vdd} {edge1+width-ramp/2} {vdd} {edge1+width+ramp/2} 0
+ {edge2-ramp/2} 0 {edge2+ramp/2} {vdd})

* receiver clocks: prep, where every driver's Q is settled, then edge2 plus the skew
vlate_self late_self 0 pwl(0 0 {prep-ramp/2} 0 {prep+ramp/2} {vdd} {prep+width-ramp/2} {vdd}
+ {prep+width+ramp/2} 0 {edge2+skew_self-ramp/2} 0 {edge2+skew_self+ramp/2} {vdd})
vlate_kit late_kit 0 pwl(0 0 {prep-ramp/2} 0 {prep+ramp/2} {vdd} {prep+width-ramp/2} {vdd}
+ {prep+width+ramp/2} 0 {edge2+skew_kit-ramp/2} 0 {edge2+skew_kit+ramp/2} {vdd})

* driver D at edge0, edge1 and edge2, and the value that each receiver must keep
* rise_keep: Q of the driver rises at edge2 and the receiver holds 0 from prep
* rise_flip: as rise_keep, but the receiver holds 1 from prep
* fall_keep: Q of the driver falls at edge2 and the receiver holds 1 from prep
* Both rises are needed. rise_keep sets the figure at -40 C, by up to 260 ps (ss), and
* rise_flip at 125 C, by up to 14 ps. A fall with the receiver holding 0 is left out.
* Capturing the 1 discharges X, and P2 then holds S high against the late 0 for the rest
* of the pulse, so that case read 19 to 150 ps above fall_keep at every corner.
vd_rise_keep d_rise_keep 0 pwl(0 0 {move2} 0 {move2+d_ramp} {vdd})
vd_rise_flip d_rise_flip 0 pwl(0 {vdd} {move1} {vdd} {move1+d_ramp} 0 {move2} 0 {move2+d_ramp} {vdd})
vd_fall_keep d_fall_keep 0 pwl(0 {vdd} {move2} {vdd} {move2+d_ramp} 0)

* fp_cpsff_1 driving fp_cpsff_1
xdrive_self_rise_keep d_rise_keep CLK m_self_rise_keep VDD VSS fp_cpsff_1
xdrive_self_rise_flip d_rise_flip CLK m_self_rise_flip VDD VSS fp_cpsff_1
xdrive_self_fall_keep d_fall_keep CLK m_self_fall_keep VDD VSS fp_cpsff_1
xtake_self_rise_keep m_self_rise_keep late_self q_self_rise_keep VDD VSS fp_cpsff_1
xtake_self_rise_flip m_self_rise_flip late_self q_self_rise_flip VDD VSS fp_cpsff_1
xtake_self_fall_keep m_self_fall_keep late_self q_self_fall_keep VDD VSS fp_cpsff_1

* sg13g2_dfrbp_1 driving fp_cpsff_1, reset held off and Q_N unloaded
xdrive_kit_rise_keep m_kit_rise_keep qn_kit_rise_keep CLK d_rise_keep VDD VDD VSS sg13g2_dfrbp_1
xdrive_kit_rise_flip m_kit_rise_flip qn_kit_rise_flip CLK d_rise_flip VDD VDD VSS sg13g2_dfrbp_1
xdrive_kit_fall_keep m_kit_fall_keep qn_kit_fall_keep CLK d_fall_keep VDD VDD VSS sg13g2_dfrbp_1
xtake_kit_rise_keep m_kit_rise_keep late_kit q_kit_rise_keep VDD VSS fp_cpsff_1
xtake_kit_rise_flip m_kit_rise_flip late_kit q_kit_rise_flip VDD VSS fp_cpsff_1
xtake_kit_fall_keep m_kit_fall_keep late_kit q_kit_fall_keep VDD VSS fp_cpsff_1

* trtol=1 with steps of at most 20 ps keeps both figures within 4 ps of runs with 2 ps
* steps, where 100 ps steps or trtol=2 moved the kit figure by 10 ps
.option trtol=1
.tran 20p {tstop}

.control
set num_threads=1
save q_self_rise_keep q_self_rise_flip q_self_fall_keep q_kit_rise_keep q_kit_rise_flip q_kit_fall_keep

setplot const
let low_self = low
let high_self = high
let low_kit = low
let high_kit = high
let passed_self = 0
let failed_self = 0
let passed_kit = 0
let failed_kit = 0
let old_rise_keep = 0
let old_rise_flip = 0
let old_fall_keep = 1

* Each step halves both brackets. A step passes for a driver when all three receivers
* are still on the driver's Q from before edge2, watched long after the pulse has closed.
let step = 0
while step lt steps
  foreach driver self kit
    let skew = (low_$driver + high_$driver)/2
    alterparam skew_$driver = $&skew
  end
  reset
  run

  foreach driver self kit
    let skew = (low_$driver + high_$driver)/2
    let at = edge2 + skew + watch
    let kept = 1
    foreach case rise_keep rise_flip fall_keep
      * a measure that fails leaves half the supply, which is not kept
      let watched = vdd/2
      meas tran watched find v(q_{$driver}_$case) at=$&at
      let kept = kept*(abs(watched/vdd - old_$case) lt 0.5)
    end
    if kept
      let low_$driver = skew
      let passed_$driver = 1
    else
      let high_$driver = skew
      let failed_$driver = 1
    end
  end
  setplot const
  destroy all
  let step = step + 1
end

* a driver that never passed or never failed had no change inside the bracket
foreach driver self kit
  if passed_$driver*failed_$driver
    let {$driver}_ps = low_$driver*1e12
    print {$driver}_ps
  else
    echo {$driver}_ps = failed
  end
end
quit
.endc

.end
