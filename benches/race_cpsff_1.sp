* race_cpsff_1: least CLK to Q less hold, fp_cpsff_1 and sg13g2_dfrbp_1 driving fp_cpsff_1

.param slew=20p
.param ramp={slew/0.6}
.param width=700p
.param d_ramp=50p

* receivers load at prep, flip drivers go back to 0 at edge1, race at edge2
.param prep=50p edge1=500p edge2=1.7n
.param move1={edge1-350p} move2={edge2-500p}
.param watch=2.5n

* skews from lowest to high, in 512 steps from low to high
.param low=-600p high=400p lowest=-450p most_runs=20
.param check={edge2+lowest-100p}
.param tstop={edge2+high+watch+20p}

.csparam prep={prep}
.csparam edge1={edge1}
.csparam edge2={edge2}
.csparam check={check}
.csparam watch={watch}
.csparam low={low}
.csparam lowest={lowest}
.csparam high={high}
.csparam most_runs={most_runs}
.csparam ramp={ramp}
.csparam vdd={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0
vclock clock 0 pwl(0 0 1 1)
btemp temp 0 v=temper
vclk CLK 0 pwl(0 0 {edge1-ramp/2} 0 {edge1+ramp/2} {vdd} {edge1+width-ramp/2} {vdd} {edge1+width+ramp/2} 0
+ {edge2-ramp/2} 0 {edge2+ramp/2} {vdd})

* keep pairs hold 0, flip pairs a driver at 1 until edge1 and a receiver at 1
vd_keep d_keep 0 pwl(0 0 {move2} 0 {move2+d_ramp} {vdd})
vd_flip d_flip 0 pwl(0 {vdd} {move1} {vdd} {move1+d_ramp} 0 {move2} 0 {move2+d_ramp} {vdd})

* receiver clocks, with the race edge moved by the search
vrace_self race_self 0 pulse(0 {vdd} 100n {ramp} {ramp} 100n 200n)
vrace_kit race_kit 0 pulse(0 {vdd} 100n {ramp} {ramp} 100n 200n)
vprep_self late_self race_self pulse(0 {vdd} {prep-ramp/2} {ramp} {ramp} {width-ramp} 200n)
vprep_kit late_kit race_kit pulse(0 {vdd} {prep-ramp/2} {ramp} {ramp} {width-ramp} 200n)

* fp_cpsff_1 driving fp_cpsff_1
xdrive_self_keep d_keep CLK m_self_keep VDD VSS fp_cpsff_1
xdrive_self_flip d_flip CLK m_self_flip VDD VSS fp_cpsff_1
xtake_self_keep m_self_keep late_self q_self_keep VDD VSS fp_cpsff_1
xtake_self_flip m_self_flip late_self q_self_flip VDD VSS fp_cpsff_1

* sg13g2_dfrbp_1 driving fp_cpsff_1, reset held off and Q_N unloaded
xdrive_kit_keep m_kit_keep qn_kit_keep CLK d_keep VDD VDD VSS sg13g2_dfrbp_1
xdrive_kit_flip m_kit_flip qn_kit_flip CLK d_flip VDD VDD VSS sg13g2_dfrbp_1
xtake_kit_keep m_kit_keep late_kit q_kit_keep VDD VSS fp_cpsff_1
xtake_kit_flip m_kit_flip late_kit q_kit_flip VDD VSS fp_cpsff_1

* SETTLED is 1 once every driver has moved and every receiver has closed its pulse, restored
* X and parted S and SB by half the supply, when the race can no longer change. It reads the
* nodes without loading them.
bsettled settled 0 v = (v(m_self_keep) > v(VDD)/2)*(v(m_self_flip) > v(VDD)/2)*(v(m_kit_keep) > v(VDD)/2)
+ *(v(m_kit_flip) > v(VDD)/2)
+ *(v(xtake_self_keep.clkdb) < 0.1*v(VDD))*(v(xtake_self_keep.x) > 0.9*v(VDD))
+ *(abs(v(xtake_self_keep.s) - v(xtake_self_keep.sb)) > v(VDD)/2)
+ *(v(xtake_self_flip.clkdb) < 0.1*v(VDD))*(v(xtake_self_flip.x) > 0.9*v(VDD))
+ *(abs(v(xtake_self_flip.s) - v(xtake_self_flip.sb)) > v(VDD)/2)
+ *(v(xtake_kit_keep.clkdb) < 0.1*v(VDD))*(v(xtake_kit_keep.x) > 0.9*v(VDD))
+ *(abs(v(xtake_kit_keep.s) - v(xtake_kit_keep.sb)) > v(VDD)/2)
+ *(v(xtake_kit_flip.clkdb) < 0.1*v(VDD))*(v(xtake_kit_flip.x) > 0.9*v(VDD))
+ *(abs(v(xtake_kit_flip.s) - v(xtake_kit_flip.sb)) > v(VDD)/2)

* Every latch starts from a set state, so that no figure depends on where the operating point
* happens to settle. Drivers start at their value before the race, receivers at the opposite
* of what they take at prep. net5 is the slave node of sg13g2_dfrbp_1 in the kit's netlist,
* which Q follows. Without it the flip receiver takes 0 at prep, which reads as failed.
.ic v(xdrive_self_keep.s)=0 v(xdrive_self_flip.s)={vdd} v(xdrive_kit_keep.net5)=0 v(xdrive_kit_flip.net5)={vdd}
.ic v(xtake_self_keep.s)={vdd} v(xtake_self_flip.s)=0 v(xtake_kit_keep.s)={vdd} v(xtake_kit_flip.s)=0

* noopiter skips the direct operating point, which does not converge with the latches held
.option trtol=1 noopiter
.tran 20p {tstop}

.control
set num_threads=1
save clock temp settled CLK late_self late_kit
save m_self_keep m_self_flip m_kit_keep m_kit_flip q_self_keep q_self_flip q_kit_keep q_kit_flip
save xtake_self_keep.clkdb xtake_kit_keep.clkdb

* search state
setplot const
let supply = vdd
let half = supply/2
let unit = (high - low)/512
let first = ceil((lowest - low)/unit)
let share_self = 0
let share_kit = 0
let rise_over_fall_self = 0.92
let rise_over_fall_kit = 0.98
foreach driver self kit
  let pass_{$driver} = -1
  let fail_{$driver} = 513
  let stride_{$driver} = 1
  let done_{$driver} = 0
  let broken_{$driver} = 0
  let index_{$driver} = 0
  let skew_{$driver} = lowest
  let width_{$driver} = 0
  let rise_{$driver} = 0
  let guess_{$driver} = 0
  let last_kept_{$driver} = 0
end
let middle = 0

* Runs stop on CLOCK or SETTLED, which set no breakpoint, so the stops leave the time points
* alone. A pulse source changed during a run gets no breakpoints of its own, so the first run
* adds them with time stops. Later runs do not take such a change at all, and set their race
* edges before they start. Plots are kept, because destroying one loses the digital events of
* the next run.
let runs = 0
let busy = 1
while busy
  if runs gt 0
    foreach driver self kit
      let td = edge2 + skew_{$driver} - ramp/2
      alter @vrace_{$driver}[pulse] = [ 0 $&supply $&td $&ramp $&ramp 100n 200n ]
    end
  end
  stop when v(clock) > $&check
  run
  delete all
  let last = length(time) - 1
  let ended = time[last] lt (check - 1p)

  * First run: start at CLK to Q, from the fall at edge1, less the share of the receiver's
  * pulse that its hold takes. Driven by sg13g2_dfrbp_1, the hold of fp_cpsff_1 is 0.675 of
  * its pulse at -40 C and 1.08 V, 0.145 more at 125 C and 0.05 more at 1.2 V, and driven by
  * fp_cpsff_1 it is 0.006 more at -40 C.
  if runs eq 0
    let celsius = v(temp)[0]
    let share_kit = 0.675 + 0.145*(celsius + 40)/165 + 0.05*(supply - 1.08)/0.12
    let share_self = share_kit + 0.006*(125 - celsius)/165
    foreach driver self kit
      let pulse_width = 0
      let fall_delay = 0
      meas tran pulse_width trig v(late_{$driver}) val=$&half rise=1 targ v(xtake_{$driver}_keep.clkdb) val=$&half fall=1
      meas tran fall_delay trig v(CLK) val=$&half rise=1 targ v(m_{$driver}_flip) val=$&half fall=1
      let width_{$driver} = pulse_width
      let start = rise_over_fall_{$driver}*fall_delay - share_{$driver}*pulse_width
      let index_{$driver} = max(first, min(512, floor((start - low)/unit + 0.5)))
      let skew_{$driver} = low + index_{$driver}*unit
      let td = edge2 + skew_{$driver} - ramp/2
      let te = td + ramp
      alter @vrace_{$driver}[pulse] = [ 0 $&supply $&td $&ramp $&ramp 100n 200n ]
      stop when time > $&td
      stop when time > $&te
    end
    delete all
  end

  * ready for the race
  foreach driver self kit
    let ready = (v(m_{$driver}_keep)[last] lt half)*(v(m_{$driver}_flip)[last] lt half)
    let ready = ready*(v(q_{$driver}_keep)[last] lt half)*(v(q_{$driver}_flip)[last] gt half)
    if ready eq 0
      let broken_{$driver} = 1
    end
  end

  * The answer is read when SETTLED rises, or else watch after the last race edge. A run that
  * ends sooner has no answer.
  let cap = edge2 + max(skew_self, skew_kit) + watch
  stop when v(settled) > 0.5
  stop when v(clock) > $&cap
  if ended eq 0
    resume
  end
  delete all
  let last = length(time) - 1
  let ended = (time[last] lt (cap - 1p))*(v(settled)[last] lt 0.5)

  * pass: both receivers still hold the drivers' value from before edge2
  foreach driver self kit
    let moved = (v(m_{$driver}_keep)[last] gt half)*(v(m_{$driver}_flip)[last] gt half)*(1 - ended)
    if moved eq 0
      let broken_{$driver} = 1
    end
    if done_$driver eq 0
      let kept = (v(q_{$driver}_keep)[last] lt half)*(v(q_{$driver}_flip)[last] lt half)
      let last_kept_{$driver} = kept
      if kept
        let pass_{$driver} = index_{$driver}
      else
        let fail_{$driver} = index_{$driver}
      end
    end
    if runs eq 0
      let rise_delay = 0
      meas tran rise_delay trig v(CLK) val=$&half rise=2 targ v(m_{$driver}_keep) val=$&half rise=1
      let rise_{$driver} = rise_delay
    end
  end
  setplot const
  let runs = runs + 1

  * After the first run the rise at edge2 is known, and what is left of the error is the share,
  * alike for both drivers because both receivers are fp_cpsff_1. Each driver's first step
  * bounds it, within 0.012 of the pulse either way, and both second runs aim at the middle.
  * From there it steps away from the last step, by 1, 2, 4 and so on, until a step passes and
  * one fails, and halves what is left once a step would reach the other side.
  if runs eq 1
    let below = -0.012*width_self/unit
    let above = 0.012*width_self/unit
    foreach driver self kit
      let guess_{$driver} = (rise_{$driver} - share_{$driver}*width_{$driver} - low)/unit
      let offset = index_{$driver} - guess_{$driver}
      if pass_$driver ge 0
        let below = max(below, offset)
      else
        let above = min(above, offset)
      end
    end
    let middle = (below + above)/2
  end
  let busy = 0
  foreach driver self kit
    let passed = pass_{$driver} ge 0
    let failed = fail_{$driver} le 512
    if runs eq 1
      let aim = floor(guess_{$driver} + middle + 0.5)
      let index_{$driver} = passed*max(pass_{$driver} + 1, aim) + failed*min(fail_{$driver} - 1, aim)
    else
      let away = last_kept_{$driver}*(pass_{$driver} + stride_{$driver}) + (1 - last_kept_{$driver})*(fail_{$driver} - stride_{$driver})
      let inside = (away gt pass_{$driver})*(away lt fail_{$driver})
      let index_{$driver} = inside*away + (1 - inside)*floor((pass_{$driver} + fail_{$driver})/2)
      let stride_{$driver} = 2*stride_{$driver}
    end
    let index_{$driver} = max(first, min(512, index_{$driver}))
    let closed = passed*failed*((fail_{$driver} - pass_{$driver}) le 1)
    let edge = passed*(pass_{$driver} ge 512) + failed*(fail_{$driver} le first)
    let done_{$driver} = (closed + edge + broken_{$driver}) gt 0
    let skew_{$driver} = low + index_{$driver}*unit

    * a driver that is done races at lowest, where its receivers settle at once
    if done_$driver
      let index_{$driver} = first
      let skew_{$driver} = lowest
    end
    let busy = busy + 1 - done_{$driver}
  end
  let busy = (busy gt 0)*(runs lt most_runs)
end

* a driver that never both passed and failed had no change inside the bracket, or a run
* that missed its start or its answer
foreach driver self kit
  if (pass_$driver ge 0)*(fail_$driver le 512)*(broken_$driver eq 0)
    let {$driver}_ps = (low + pass_{$driver}*unit)*1e12
    print {$driver}_ps
  else
    echo {$driver}_ps = failed
  end
end
echo race runs: $&runs
quit
.endc

.end
