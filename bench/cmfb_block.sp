Denmur cmfb: common-mode settling of the outputs from 100 mV off
.include ../spice/ota.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include hold.inc

* SUPPLY AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 10u 5n 5n {31.25u-5n} 62.5u)
rclk clksrc clk 1k
rinject inject 0 1k

* DEVICE UNDER TEST AND ITS NEIGHBOURS
xota an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda vssa ota
xbias nbias pbias ncas pcas vrefn vrefp vdda vssa bias
xcmfb outp outn ncmfb vcm nbias ph1 ph1b ph2 ph2b vdda vssa cmfb
xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen

* GATE NETWORK AND MEMS PINS
cin_an an inp 8p
cin_ap ap inp 8p
cin_bn bn inn 8p
cin_bp bp inn 8p
cf_an an outn 1p
cf_ap ap outn 1p
cf_bn bn outp 1p
cf_bp bp outp 1p
cmems_p inp 0 4p
cmems_n inn 0 4p
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p
rpin_p inp vcm 100g noisy=0
rpin_n inn vcm 100g noisy=0

* LOADS
cloadp outp 0 1p
cloadn outn 0 1p

* INITIAL STATE
* The gate nodes and ncmfb have only capacitive paths. Bench switches hold them
* for the operating point and open at 2 us, before the first clock edge, because
* 1 TH inductors stall the transient timestep at the clock edges. The ncmfb start
* aims 100 mV above vcm, so C1 starts charged for a 100 mV common-mode error.
vrelease release 0 pulse({vdd} 0 2u 100n 100n 1 2)
ean an_start 0 vol='settled(v(vrefn), v(vcm))'
eap ap_start 0 vol='settled(v(vrefp), v(vcm))'
san an an_start release 0 hold_switch
sap ap ap_start release 0 hold_switch
sbn bn an_start release 0 hold_switch
sbp bp ap_start release 0 hold_switch
ecm ncmfb_start 0 vol='v(nbias) + 0.5*(v(outp) + v(outn)) - v(vcm) - 0.1'
scm ncmfb ncmfb_start release 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0 ron=1k roff=1e18

.options method=gear

.control
save v(outp) v(outn) v(vcm) v(ncmfb)
* Without its own largest step, ngspice steps no further than the 20 ns print step. 2 us
* moved cm_error_mv by 1.4 uV at tt and took an eighth of the time.
tran 20n 3m 0 2u
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_start find cm at=9u

* CYCLE SAMPLES
* The common mode is read 1 us before each rising clock edge, at the end of ph2,
* so that switching spikes stay out of it. A failed measure keeps its old value,
* so each sample starts from a marker.
let count = 47
let sample = vector(count)
let missed = 0
let k = 0
while k < count
  let when = 10u + 62.5u*(k + 1) - 1u
  let cm_k = 1e3
  meas tran cm_k find cm at=$&when
  if cm_k > 10
    let missed = missed + 1
  end
  let sample[k] = cm_k
  let k = k + 1
end
let cm_final = sample[count - 1]

* SETTLING TO 1 MV
* Counted in clock cycles from the first rising edge to the first sample that
* stays within 1 mV of the final value.
let settled = 0
let k = 0
while k < count
  if abs(sample[k] - cm_final) > 1m
    let settled = k + 1
  end
  let k = k + 1
end

* FIGURES
if missed > 0
  echo "error: $&missed common-mode samples failed"
else
  let cm_start_mv = cm_start*1e3
  let cm_16_mv = sample[15]*1e3
  let cm_error_mv = cm_final*1e3
  let cm_settle_us = (settled + 1)*62.5
  echo "cm_start_mv = $&cm_start_mv"
  echo "cm_16_mv = $&cm_16_mv"
  echo "cm_error_mv = $&cm_error_mv"
  echo "cm_settle_us = $&cm_settle_us"
end
.endc
.end
