Bias start-up on supply ramps of 10 us and 1 ms and from the dead state
.include ../spice/bias.spice
.include ../spice/ota.spice

* Both OTA sides share the held gate and output sources, which ramp with the supply to keep
* the junctions reverse biased. The OTA supply current is then the PMOS tail current.

* FAST RAMP COPY
vsup_fast vdda_fast 0 pwl(0 0 10u {vdd})
vsense_fast vdda_fast vota_fast 0
xbias_fast nbias_fast pbias_fast ncas_fast pcas_fast vrefn_fast vrefp_fast vdda_fast 0 bias
xota_fast an_fast ap_fast an_fast ap_fast out_fast out_fast ncmfb_fast nbias_fast pbias_fast ncas_fast pcas_fast vota_fast 0 ota
vn_fast an_fast 0 pwl(0 0 10u 0.75)
vp_fast ap_fast 0 pwl(0 0 10u {vdd-0.8})
vcmfb_fast ncmfb_fast 0 pwl(0 0 10u 0.55)
vout_fast out_fast 0 pwl(0 0 10u {vdd/2})

* SLOW RAMP COPY
vsup_slow vdda_slow 0 pwl(0 0 1m {vdd})
vsense_slow vdda_slow vota_slow 0
xbias_slow nbias_slow pbias_slow ncas_slow pcas_slow vrefn_slow vrefp_slow vdda_slow 0 bias
xota_slow an_slow ap_slow an_slow ap_slow out_slow out_slow ncmfb_slow nbias_slow pbias_slow ncas_slow pcas_slow vota_slow 0 ota
vn_slow an_slow 0 pwl(0 0 1m 0.75)
vp_slow ap_slow 0 pwl(0 0 1m {vdd-0.8})
vcmfb_slow ncmfb_slow 0 pwl(0 0 1m 0.55)
vout_slow out_slow 0 pwl(0 0 1m {vdd/2})

* DEAD-STATE COPIES
* The supply is steady from t = 0. The .ic values hold the core's PMOS gates at vdda and its
* NMOS gates at vssa in the operating point and release them at t = 0 (no uic, so every other
* node starts at its own DC level). In the dead copy wake starts at vdda, where a dead core
* leaves it. In the brown-out copy it starts at vssa, where the core left it while it ran.
vsup_dead vdda_dead 0 {vdd}
vsense_dead vdda_dead vota_dead 0
xbias_dead nbias_dead pbias_dead ncas_dead pcas_dead vrefn_dead vrefp_dead vdda_dead 0 bias
xota_dead an_dead ap_dead an_dead ap_dead out_dead out_dead ncmfb_dead nbias_dead pbias_dead ncas_dead pcas_dead vota_dead 0 ota
vn_dead an_dead 0 0.75
vp_dead ap_dead 0 {vdd-0.8}
vcmfb_dead ncmfb_dead 0 0.55
vout_dead out_dead 0 {vdd/2}

vsup_brown vdda_brown 0 {vdd}
vsense_brown vdda_brown vota_brown 0
xbias_brown nbias_brown pbias_brown ncas_brown pcas_brown vrefn_brown vrefp_brown vdda_brown 0 bias
xota_brown an_brown ap_brown an_brown ap_brown out_brown out_brown ncmfb_brown nbias_brown pbias_brown ncas_brown pcas_brown vota_brown 0 ota
vn_brown an_brown 0 0.75
vp_brown ap_brown 0 {vdd-0.8}
vcmfb_brown ncmfb_brown 0 0.55
vout_brown out_brown 0 {vdd/2}

.ic v(xbias_dead.pref)={vdd} v(pbias_dead)={vdd} v(pcas_dead)={vdd}
+ v(xbias_dead.nref)=0 v(nbias_dead)=0 v(ncas_dead)=0 v(xbias_dead.wake)={vdd}
+ v(xbias_brown.pref)={vdd} v(pbias_brown)={vdd} v(pcas_brown)={vdd}
+ v(xbias_brown.nref)=0 v(nbias_brown)=0 v(ncas_brown)=0 v(xbias_brown.wake)=0

* The trapezoidal rule rings by a few percent in the supply currents of some mismatch samples,
* which is wider than the 5% band, so the run integrates by Gear.
.option method=gear

.control
save i(vsense_fast) i(vsense_slow) i(vsense_dead) i(vsense_brown)
+ @m.xbias_fast.xmsp3.msky130_fd_pr__pfet_01v8[id] @m.xbias_fast.xmsu.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_slow.xmsp3.msky130_fd_pr__pfet_01v8[id] @m.xbias_slow.xmsu.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_dead.xmsp3.msky130_fd_pr__pfet_01v8[id] @m.xbias_dead.xmsu.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias_brown.xmsp3.msky130_fd_pr__pfet_01v8[id] @m.xbias_brown.xmsu.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 2m 0 1u
let failed = 0
let settle = 0
let branch = 0
let n = length(time) - 1

* The ramp copies count from 90% of the supply and the dead-state copies from t = 0.
let start_fast = 9u
let start_slow = 900u
let start_dead = 0
let start_brown = 0
foreach copy fast slow dead brown
  let tail = i(vsense_$copy)
  let tail_end = tail[n]
  let outside = abs(tail - tail_end) - 0.05*abs(tail_end)

  * A sentinel of -1 s shows a failed measure, which would keep its old value.
  let crossing = -1
  meas tran crossing when outside=0 fall=last
  if crossing lt 0
    let failed = failed + 1
  end
  let settle_$copy = 1e6*(crossing - start_$copy)
  if settle_$copy < 0
    let settle_$copy = 0
  end

  * A dead core also settles within 5% of its own final value, so a final tail current
  * under 0.3 uA counts as no start-up and takes the whole 2 ms run.
  if abs(tail_end) < 0.3u
    let settle_$copy = 2000
  end
  if settle_$copy > settle
    let settle = settle_$copy
  end

  let tail_$copy = 1e6*tail_end
end

* START-UP BRANCH
* What the pull-up and the start-up device still carry at the end of the run.
let branch_fast = 1e9*(abs(@m.xbias_fast.xmsp3.msky130_fd_pr__pfet_01v8[id][n]) + abs(@m.xbias_fast.xmsu.msky130_fd_pr__nfet_01v8[id][n]))
let branch_slow = 1e9*(abs(@m.xbias_slow.xmsp3.msky130_fd_pr__pfet_01v8[id][n]) + abs(@m.xbias_slow.xmsu.msky130_fd_pr__nfet_01v8[id][n]))
let branch_dead = 1e9*(abs(@m.xbias_dead.xmsp3.msky130_fd_pr__pfet_01v8[id][n]) + abs(@m.xbias_dead.xmsu.msky130_fd_pr__nfet_01v8[id][n]))
let branch_brown = 1e9*(abs(@m.xbias_brown.xmsp3.msky130_fd_pr__pfet_01v8[id][n]) + abs(@m.xbias_brown.xmsu.msky130_fd_pr__nfet_01v8[id][n]))
foreach copy fast slow dead brown
  if branch_$copy > branch
    let branch = branch_$copy
  end
end

* DEAD-STATE CHECK
* Tail currents at t = 0 and 1 us show that the dead-state copies start with the core off.
foreach copy dead brown
  let at_0 = -1
  let at_1us = -1
  meas tran at_0 find i(vsense_$copy) at=0
  meas tran at_1us find i(vsense_$copy) at=1u
  if (at_0 eq -1) | (at_1us eq -1)
    let failed = failed + 1
  end
  let start_tail_$copy = 1e6*at_0
  let early_tail_$copy = 1e6*at_1us
end

echo "tail_fast_ua = $&tail_fast"
echo "tail_slow_ua = $&tail_slow"
echo "tail_dead_ua = $&tail_dead"
echo "tail_brown_ua = $&tail_brown"
echo "tail_dead_0_ua = $&start_tail_dead"
echo "tail_dead_1us_ua = $&early_tail_dead"
echo "tail_brown_0_ua = $&start_tail_brown"
echo "tail_brown_1us_ua = $&early_tail_brown"
echo "branch_fast_na = $&branch_fast"
echo "branch_slow_na = $&branch_slow"
echo "branch_dead_na = $&branch_dead"
echo "branch_brown_na = $&branch_brown"
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_dead_us = $&settle_dead"
echo "settle_brown_us = $&settle_brown"
if failed eq 0
  echo "startup_branch_na = $&branch"
  echo "settle_us = $&settle"
else
  echo "startup: $&failed failed measures, so settle_us is not printed"
end
.endc
.end
