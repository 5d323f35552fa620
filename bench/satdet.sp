Denmur satdet: trip levels, decision sense, supply current, input capacitance and kickback of the saturation detector
.include ../spice/clkgen.spice
.include ../spice/satdet.spice

* The latches race on a few mV carried by nodes that swing by the supply. The
* default chgtol of 10 fC lets the step size blur that race, and the
* trapezoidal rule let a latch flip between two points or settle on the wrong
* side a few times in thirty mismatch samples. Gear with chgtol at 1 fC kept
* every decision in order.
.option method=gear chgtol=1e-15

* SUPPLIES AND REFERENCES
* clkgen and the detector draw from separate sources, so the detector's own
* current can be read.
vdda vdda 0 {vdd}
vdet vdet 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* CLOCK
* ngspice-45 at times drops the breakpoint at the end of a clk rise and steps
* over the whole edge, and one such step set a decision that had resolved
* clear. Two idle sources end a long ramp at the end of each clk edge, and
* every other corner of theirs falls on a corner of vclk.
vclk clksrc 0 pulse(0 {vdd} 20u 5n 5n 31.245u 62.5u)
rclk clksrc clk 1k
vedgea edgea 0 pulse(0 1 51.255u 31.25u 5n 31.245u 62.5u) $ ramp ends where clk has risen
vedgeb edgeb 0 pulse(0 1 20.005u 31.25u 5n 31.245u 62.5u) $ ramp ends where clk has fallen
vinj injsrc 0 0
rinj injsrc inject 1k
xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda 0 clkgen

* SWITCH LOADS ON THE PHASES
* Gates of the saf switches (10 on ph1, 6 on ph2, 4 on phi) and of eight cmfb
* transmission gates, four on each phase, with the saf clock wiring.
vmid mid 0 {vdd/2}
xl1n mid ph1 mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
xl1p mid ph1b mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
xl2n mid ph2 mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
xl2p mid ph2b mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
xlin mid phi mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xlip mid phib mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
cl1 ph1 0 8f
cl1b ph1b 0 8f
cl2 ph2 0 5f
cl2b ph2b 0 5f
cli phi 0 4f
clib phib 0 4f

* AVERAGED NODES
* Each node is a 400 fF MIM, as Cavg, that a target source refreshes through
* a transmission gate in ph1. The node floats on its MIM through every
* decision, so kickback lands as it will in the front end. Where the input
* capacitance is read, cinon also closes the gate in ph2. The control section
* moves the targets between cycles.
vtga tga 0 dc {vdd/2}
vtgb tgb 0 dc {vdd/2}
vcinon cinon 0 dc 0
bgate sgate 0 v = max(v(ph1), v(cinon)*v(ph2))
bgateb sgateb 0 v = v(vdda) - v(sgate)
xsna tga sgate nodea 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspa tga sgateb nodea vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnb tgb sgate nodeb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb tgb sgateb nodeb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcavga nodea 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcavgb nodeb 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
cwa nodea 0 1.5f
cwb nodeb 0 1.5f
* Zero-volt sources carry each node's charge into the detector.
vsna nodea vba 0
vsnb nodeb vbb 0

* CHARGE METERS
* Each sense current charges an ideal capacitor, which the simulator integrates
* exactly as it integrates the circuit. Sampled currents, integrated after the
* run, missed most of a 10 mV step at the default tolerance.
fqa 0 qa vsna 1
cqa qa 0 100f
fqb 0 qb vsnb 1
cqb qb 0 100f
fqd 0 qd vdet 1
cqd qd 0 10p

* DETECTOR AND ITS LOADS
* Each output drives a wire and an adc_bridge into the controller.
xdut vba vbb vcm ph1 ph1b ph2 ph2b sat_ah sat_al sat_bh sat_bl vdet 0 satdet
cah sat_ah 0 5f
cal sat_al 0 5f
cbh sat_bh 0 5f
cbl sat_bl 0 5f

.ic v(xclkgen.held)=0 v(qa)=0 v(qb)=0 v(qd)=0

.control
save v(vba) v(vbb) v(vcm) v(vdet) v(sat_ah) v(sat_al) v(sat_bh) v(sat_bl) v(qa) v(qb) v(qd)
let period = 62.5u
let first = 20u
let failed = 0
let missed = 0

* TRIP LEVELS AND DECISION SENSE
* Each side follows one decision at a time, vba one way and vbb the other:
* first ah and bl, then al and bh. A side tracks u, its level outward from vcm
* (vb - vcm for a high decision, vcm - vb for a low one). Its first decision is
* a probe at 300 mV, which splits the range of 50 to 400 mV, and seven more
* decisions of a binary search narrow u to under 2 mV. A ramp of 1 mV a cycle
* then climbs from the lower end of that bracket until the decision sets, and
* a falling ramp of 1 mV a cycle continues from that level until it clears. A
* target set early in ph1 is on the node for the rest of that ph1 and decided
* in the following ph2, and the decision is read early in the next ph1. Each
* reading is the node's level 30 ns after the clock falls, once the refresh
* gate has let go and before the comparators start.
* reading index: 0 ah out, 1 ah in, 2 al out, 3 al in, 4 bh out, 5 bh in, 6 bl out, 7 bl in
let reading = 0*vector(8)
let found = 0*vector(8)
let decision = 0*vector(2)
let sign = 0*vector(2)
let lo = 0*vector(2)
let hi = 0*vector(2)
let u = 0*vector(2)
let step = 0*vector(2)
let phase = 0*vector(2)
let armed = 0*vector(2)
let seen = 0*vector(2)
let level = 0*vector(2)

* The probes give the sense figures. In a pair the two nodes stand on opposite
* sides of vcm, so over both pairs every flag is read once with its node 300 mV
* above vcm and once with it 300 mV below.
* flag index: ah, al, bh, bl above vcm, then the same below
let flags = 0*vector(8)
let reached = 0*vector(8)

let pair = 0
let cycle = 0
* STOPS
* Each stop is a window of 10 fs either side of its time, and the stop sets a
* breakpoint at the window's end. A plain 'time =' stop once left the run 4 fs
* past its time, after which every resume found the run over, so every resume
* also checks where the run stopped.
let tstop = 25u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
* The run stops at its last reading. A search whose ramps all run to their
* limit still ends it by 4.3 ms.
tran 1u 6m 0 10u
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
let vdd = v(vdet)[length(time) - 1]
let half = vdd/2

while pair lt 2
  * side 0 is vba and side 1 is vbb; decisions 0 ah, 1 al, 2 bh, 3 bl
  let decision[0] = 0
  let decision[1] = 3
  let sign[0] = 1
  let sign[1] = -1
  if pair eq 1
    let decision[0] = 1
    let decision[1] = 2
    let sign[0] = -1
    let sign[1] = 1
  end
  let lo = 0.05*unitvec(2)
  let hi = 0.40*unitvec(2)
  let u = 0.30*unitvec(2)
  let phase = 0*unitvec(2)
  let step = 0*unitvec(2)
  let armed = 0*unitvec(2)

  while (phase[0] lt 3) | (phase[1] lt 3)
    let target = half + sign[0]*u[0]
    alter vtga dc = $&target
    let target = half + sign[1]*u[1]
    alter vtgb dc = $&target
    let tstop = first + (cycle + 1)*period + 5u
    let early = tstop - 10f
    let late = tstop + 10f
    stop when time le $&late when time ge $&early
    resume
    let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)

    * LEVELS AND DECISIONS
    let n = length(time) - 1
    let tlevel = first + cycle*period + period/2 + 30n
    let k = floor(mean(time lt tlevel)*length(time))
    let share = (tlevel - time[k - 1])/(time[k] - time[k - 1])
    let va = v(vba)[k - 1] + share*(v(vba)[k] - v(vba)[k - 1])
    let vb = v(vbb)[k - 1] + share*(v(vbb)[k] - v(vbb)[k - 1])
    let vc = v(vcm)[k - 1] + share*(v(vcm)[k] - v(vcm)[k - 1])
    let level[0] = sign[0]*(va - vc)
    let level[1] = sign[1]*(vb - vc)
    let seen[0] = v(sat_ah)[n]
    let seen[1] = v(sat_bl)[n]
    if pair eq 1
      let seen[0] = v(sat_al)[n]
      let seen[1] = v(sat_bh)[n]
    end

    * SENSE AT THE PROBE
    * A flag counts as read only if the run stopped at its own time.
    if (phase[0] eq 0) & (step[0] eq 0)
      if abs(time[n] - tstop) lt 1n
        let cell = 2*(1 - sign[0])
        let flags[$&cell] = v(sat_ah)[n]
        let reached[$&cell] = 1
        let cell = cell + 1
        let flags[$&cell] = v(sat_al)[n]
        let reached[$&cell] = 1
        let cell = 2*(1 - sign[1]) + 2
        let flags[$&cell] = v(sat_bh)[n]
        let reached[$&cell] = 1
        let cell = cell + 1
        let flags[$&cell] = v(sat_bl)[n]
        let reached[$&cell] = 1
      end
    end
    let cycle = cycle + 1
    echo cycle $&cycle pair $&pair levels $&level flags $&seen

    * NEXT LEVEL ON EACH SIDE
    * A rising ramp whose first decision is already set steps back 1 mV at a
    * time until one clears, so every reading is approached from the other side.
    let side = 0
    while side lt 2
      let is_set = seen[side] gt half
      let index = 2*decision[side]
      let index1 = index + 1
      if phase[side] eq 0
        if is_set
          let hi[$&side] = u[side]
        else
          let lo[$&side] = u[side]
        end
        let step[$&side] = step[side] + 1
        let u[$&side] = (lo[side] + hi[side])/2
        if step[side] ge 8
          let phase[$&side] = 1
          let step[$&side] = 0
          let u[$&side] = lo[side]
        end
      else
        if phase[side] eq 1
          if is_set & armed[side]
            let reading[$&index] = level[side]
            let found[$&index] = 1
            let phase[$&side] = 2
            let step[$&side] = 0
            let u[$&side] = u[side] - 0.001
          else
            if is_set
              let u[$&side] = u[side] - 0.001
            else
              let armed[$&side] = 1
              let u[$&side] = u[side] + 0.001
            end
            let step[$&side] = step[side] + 1
            if step[side] ge 12
              let phase[$&side] = 3
            end
          end
        else
          if phase[side] eq 2
            if is_set
              let step[$&side] = step[side] + 1
              let u[$&side] = u[side] - 0.001
              if step[side] ge 12
                let phase[$&side] = 3
              end
            else
              let reading[$&index1] = level[side]
              let found[$&index1] = 1
              let phase[$&side] = 3
            end
          end
        end
      end
      if phase[side] eq 3
        let u[$&side] = 0.05
      end
      let side = side + 1
    end
  end
  let pair = pair + 1
end
echo search took $&cycle cycles

* LOAD ON THE AVERAGED NODES
* The run goes on for four more cycles: both nodes at vcm, then vba 150 mV
* above vcm and vbb 150 mV below, then the other way round, each for one
* cycle. The charge that each node gives to the detector is read from just
* after its target moves to just before the next move, which is a whole
* decision and reset, and over the decision alone. The search leaves every
* decision clear, so the cycle at vcm flips no latch and gives the supply
* current at rest. The 2 us of ph1 left out of its window carry leakage
* alone, so the window's charge is taken as the whole cycle's. The last cycle
* steps both targets by 10 mV in ph1, closes the gates in ph2 as well and
* steps back, for the input capacitance in both states.
let base = first + cycle*period
alter vtga dc = $&half
alter vtgb dc = $&half
let tstop = base + period + 5u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
let target = half + 0.15
alter vtga dc = $&target
let target = half - 0.15
alter vtgb dc = $&target
let tstop = base + 2*period + 5u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
let target = half - 0.15
alter vtga dc = $&target
let target = half + 0.15
alter vtgb dc = $&target
let tstop = base + 3*period + 5u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
alter vtga dc = $&half
alter vtgb dc = $&half
let tstop = base + 3*period + 10u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
let target = half + 0.01
alter vtga dc = $&target
alter vtgb dc = $&target
alter vcinon dc = 1
let tstop = base + 3*period + period/2 + 10u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)
alter vtga dc = $&half
alter vtgb dc = $&half
let tstop = base + 3*period + period/2 + 12u
let early = tstop - 10f
let late = tstop + 10f
stop when time le $&late when time ge $&early
resume
let missed = missed + (abs(time[length(time) - 1] - tstop) gt 1n)

* METER READINGS
* windows: the cycles at 0, +150 and -150 mV on vba, the decisions of those
* cycles, the steps in ph1 and ph2, and the supply charge of the cycle at vcm
let times = 0*vector(18)
let w = 0
while w lt 3
  let cell = 2*w
  let cell1 = cell + 1
  let times[$&cell] = base + w*period + 6u
  let times[$&cell1] = base + (w + 1)*period + 4u
  let cell = 6 + 2*w
  let cell1 = cell + 1
  let times[$&cell] = base + w*period + period/2 - 0.5u
  let times[$&cell1] = base + w*period + period/2 + 1u
  let w = w + 1
end
let times[12] = base + 3*period + 9.9u
let times[13] = base + 3*period + 10.9u
let times[14] = base + 3*period + period/2 + 9.9u
let times[15] = base + 3*period + period/2 + 10.9u
let times[16] = base + 6u
let times[17] = base + period + 4u
let meter_a = 0*vector(18)
let meter_b = 0*vector(18)
let meter_d = 0*vector(18)
let last = time[length(time) - 1]
let j = 0
while j lt 18
  let tread = times[j]
  if tread gt last
    let failed = 1
  else
    let k = floor(mean(time lt tread)*length(time))
    let share = (tread - time[k - 1])/(time[k] - time[k - 1])
    let meter_a[$&j] = v(qa)[k - 1] + share*(v(qa)[k] - v(qa)[k - 1])
    let meter_b[$&j] = v(qb)[k - 1] + share*(v(qb)[k] - v(qb)[k - 1])
    let meter_d[$&j] = v(qd)[k - 1] + share*(v(qd)[k] - v(qd)[k - 1])
  end
  let j = j + 1
end

* SENSE FIGURES
* A high decision must be set above vcm and clear below it, and a low decision
* the other way round. A flag that is not within a tenth of the supply of its
* rail counts as wrong, and so does a flag that the run never reached.
let expect = 0*vector(8)
let expect[0] = 1
let expect[2] = 1
let expect[5] = 1
let expect[7] = 1
let wrong_decisions = 0
let j = 0
while j lt 8
  let right = reached[j]*(expect[j]*(flags[j] gt 0.9*vdd) + (1 - expect[j])*(flags[j] lt 0.1*vdd))
  if right lt 1
    let wrong_decisions = wrong_decisions + 1
  end
  let j = j + 1
end
let sense_ah_above_v = flags[0]
let sense_al_above_v = flags[1]
let sense_bh_above_v = flags[2]
let sense_bl_above_v = flags[3]
let sense_ah_below_v = flags[4]
let sense_al_below_v = flags[5]
let sense_bh_below_v = flags[6]
let sense_bl_below_v = flags[7]
echo "sense_ah_above_v = $&sense_ah_above_v"
echo "sense_al_above_v = $&sense_al_above_v"
echo "sense_bh_above_v = $&sense_bh_above_v"
echo "sense_bl_above_v = $&sense_bl_above_v"
echo "sense_ah_below_v = $&sense_ah_below_v"
echo "sense_al_below_v = $&sense_al_below_v"
echo "sense_bh_below_v = $&sense_bh_below_v"
echo "sense_bl_below_v = $&sense_bl_below_v"
echo "wrong_decisions = $&wrong_decisions"

* FIGURES
* Trip levels are signed as vb - vcm in mV and named by the direction in which
* vb moved. The first ramp of a side moves out through its trip, up for a high
* decision and down for a low one. Positive charge leaves a node for the
* detector.
if failed + missed
  echo ERROR: the run ended before the last meter reading or passed a stop, missed $&missed
else
  if vecmin(found) lt 1
    echo no trip level printed: a ramp ended without a crossing, found $&found
  else
    let trip_ah_up_mv = 1000*reading[0]
    let trip_ah_down_mv = 1000*reading[1]
    let trip_al_down_mv = -1000*reading[2]
    let trip_al_up_mv = -1000*reading[3]
    let trip_bh_up_mv = 1000*reading[4]
    let trip_bh_down_mv = 1000*reading[5]
    let trip_bl_down_mv = -1000*reading[6]
    let trip_bl_up_mv = -1000*reading[7]
    let magnitude = 1000*abs(reading)
    let trip_min_mv = vecmin(magnitude)
    let trip_max_mv = vecmax(magnitude)
    * fC on the 100 fF meters
    let charge_a = 1e15*100f*meter_a
    let charge_b = 1e15*100f*meter_b
    let net = 0*vector(6)
    let dec = 0*vector(6)
    let w = 0
    while w lt 3
      let cell = 2*w
      let cell1 = cell + 1
      let net[$&cell] = charge_a[cell1] - charge_a[cell]
      let net[$&cell1] = charge_b[cell1] - charge_b[cell]
      let dec[$&cell] = charge_a[cell + 7] - charge_a[cell + 6]
      let dec[$&cell1] = charge_b[cell + 7] - charge_b[cell + 6]
      let w = w + 1
    end
    let cin = 0*vector(4)
    let cin[0] = (charge_a[13] - charge_a[12])/10m
    let cin[1] = (charge_b[13] - charge_b[12])/10m
    let cin[2] = -(charge_a[15] - charge_a[14])/10m
    let cin[3] = -(charge_b[15] - charge_b[14])/10m
    let kickback_fc = vecmax(abs(net))
    let kickback_decision_fc = vecmax(abs(dec))
    let input_ff = vecmax(cin)
    let detector_na = -1e9*10p*(meter_d[17] - meter_d[16])/period
    let detector_nw = detector_na*vdd
    echo "trip_ah_up_mv = $&trip_ah_up_mv"
    echo "trip_ah_down_mv = $&trip_ah_down_mv"
    echo "trip_al_down_mv = $&trip_al_down_mv"
    echo "trip_al_up_mv = $&trip_al_up_mv"
    echo "trip_bh_up_mv = $&trip_bh_up_mv"
    echo "trip_bh_down_mv = $&trip_bh_down_mv"
    echo "trip_bl_down_mv = $&trip_bl_down_mv"
    echo "trip_bl_up_mv = $&trip_bl_up_mv"
    echo "trip_min_mv = $&trip_min_mv"
    echo "trip_max_mv = $&trip_max_mv"
    echo "kickback_fc = $&kickback_fc"
    echo "kickback_decision_fc = $&kickback_decision_fc"
    echo "input_ff = $&input_ff"
    echo "detector_na = $&detector_na"
    echo "detector_nw = $&detector_nw"
    echo net charge per cycle in fC, vba and vbb at 0, +150 and -150 mV: $&net
    echo charge per decision in fC, same order: $&dec
    echo input capacitance in fF, vba and vbb in ph1 then ph2: $&cin
  end
end
.endc
.end
