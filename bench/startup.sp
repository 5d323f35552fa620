Bias start-up on supply ramps of 10 us and 1 ms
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

.control
tran 0.1u 2m 0 1u
let ifast = i(vsense_fast)
let islow = i(vsense_slow)
let endfast = ifast[length(ifast)-1]
let endslow = islow[length(islow)-1]
let errfast = abs(ifast - endfast) - 0.05*abs(endfast)
let errslow = abs(islow - endslow) - 0.05*abs(endslow)
meas tran lastfast when errfast=0 fall=last
meas tran lastslow when errslow=0 fall=last

* SETTLING FROM 90% OF THE SUPPLY
let settle_fast = 1e6*(lastfast - 9u)
let settle_slow = 1e6*(lastslow - 900u)
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
let settle = settle_fast
if settle_slow > settle_fast
  let settle = settle_slow
end

* A dead core also settles within 5% of its own final value, so a final tail current
* under 0.3 uA counts as no start-up and takes the whole 2 ms run.
if abs(endfast) < 0.3u
  let settle_fast = 2000
  let settle = 2000
end
if abs(endslow) < 0.3u
  let settle_slow = 2000
  let settle = 2000
end
let tail_fast_ua = 1e6*endfast
let tail_slow_ua = 1e6*endslow
echo "tail_fast_ua = $&tail_fast_ua"
echo "tail_slow_ua = $&tail_slow_ua"
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"
.endc
.end
