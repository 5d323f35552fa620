Denmur leakage: shift of a settled gate node from the net leakage into it
.include hold.inc

* Junction leakage is tens of fA when hot, and the default gmin of 1 pS across
* every junction would swamp it, so gmin is lowered. The trapezoidal rule
* rings by nA in the current of a source that holds a capacitive node, so the
* run integrates by Gear.
.option gmin=1e-15 reltol=1e-5 abstol=1e-17 method=gear
.param dva=0 dvb=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k
xbias nbias pbias ncas pcas vrefn vrefp vdda 0 bias

* CLOCK AND INJECT
* The first cycle injects and the second refreshes every Cc. Then the clock
* rests low (ph2) and then high (ph1), with inject low.
vclk clksrc 0 pwl(0 0 1u 0 1.005u {vdd} 32.25u {vdd} 32.255u 0 63.5u 0 63.505u {vdd}
+ 94.75u {vdd} 94.755u 0 140u 0 140.005u {vdd})
rclk clksrc clk 1k
vinj injsrc 0 pwl(0 0 1.5u 0 1.505u {vdd} 63.5u {vdd} 63.505u 0)
rinj injsrc inject 1k
xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda 0 clkgen

* OUTPUTS AND AVERAGED NODES
* Side a sits dva from vcm and side b dvb. Sources hold the averaged nodes
* there, because Cavg takes far longer than this run to follow its output.
vona onsrc 0 {vdd/2+dva}
rona onsrc outn 10k
cona outn 0 1p
vopb opsrc 0 {vdd/2+dvb}
ropb opsrc outp 10k
copb outp 0 1p
vvba vba 0 {vdd/2+dva}
vvbb vbb 0 {vdd/2+dvb}

* GATE NODES HELD AT THEIR SETTLED LEVEL
* Each holding source takes what reaches its node, so its current is the net
* current into the gate node.
egn gneq 0 vol='settled(v(vrefn), v(vcm))'
egp gpeq 0 vol='settled(v(vrefp), v(vcm))'
vsan an gneq 0
vsbn bn gneq 0
vsap ap gpeq 0
vsbp bp gpeq 0

* SAF
* Wired as in afe, with the bottom-plate switches on ph2.
xsaf outp outn vba vbb an ap bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib ph2 ph2b vdda 0 saf

.ic v(xclkgen.held)=0
+ v(xsaf.xsidea.sample)={vdd/2+dva} v(xsaf.xsideb.sample)={vdd/2+dvb}

.control
save i(vsan) i(vsbn) i(vsap) i(vsbp) v(vba) v(vbb) v(vrefn) v(vrefp) v(vcm)
let failed = 0
let qn_step = 0
let qp_step = 0
let dv_step = 0

* RUNS
* Side a at +150 mV and side b at -150 mV, then the reverse, then both at
* vcm, so that every gate node meets every level.
let run = 0
while run lt 3
  if run eq 0
    alterparam dva = 0.15
    alterparam dvb = -0.15
  end
  if run eq 1
    alterparam dva = -0.15
    alterparam dvb = 0.15
  end
  if run eq 2
    alterparam dva = 0
    alterparam dvb = 0
  end
  reset
  tran 100n 190u 0 1u

  * CHARGE PER INJECTION
  * From 32 us to 94 us the top plates leave vb and come back to it, so what
  * reaches a gate node is the charge of the one phi pulse.
  let va = 0
  let vb = 0
  let qan = 1
  let qbn = 1
  let qap = 1
  let qbp = 1
  meas tran va avg v(vba) from=32u to=94u
  meas tran vb avg v(vbb) from=32u to=94u
  meas tran qan integ i(vsan) from=32u to=94u
  meas tran qbn integ i(vsbn) from=32u to=94u
  meas tran qap integ i(vsap) from=32u to=94u
  meas tran qbp integ i(vsbp) from=32u to=94u
  if (abs(qan) ge 1) | (abs(qbn) ge 1) | (abs(qap) ge 1) | (abs(qbp) ge 1) | (va eq 0) | (vb eq 0)
    let failed = failed + 1
  end

  * REST LEVELS
  * With vb at vcm the charge per injection gives the top-plate share k.
  if run eq 2
    let vrefn_v = 0
    let vrefp_v = 0
    let vcm_v = 0
    meas tran vrefn_v avg v(vrefn) from=32u to=94u
    meas tran vrefp_v avg v(vrefp) from=32u to=94u
    meas tran vcm_v avg v(vcm) from=32u to=94u
    if (vrefn_v eq 0) | (vrefp_v eq 0) | (vcm_v eq 0)
      let failed = failed + 1
    end
    let q_mid_n_fc = (qan + qbn)/2*1e15
    let q_mid_p_fc = (qap + qbp)/2*1e15
  end
  if abs(va - vb) gt 0.1
    let qn_step = qn_step + abs(qan - qbn)
    let qp_step = qp_step + abs(qap - qbp)
    let dv_step = dv_step + abs(va - vb)
  end

  * NET CURRENT
  * The mean of the ph2 rest (120 to 140 us) and the ph1 rest (170 to
  * 190 us), the two halves of a clock cycle. Sentinels of 1 A show a
  * failed measure, which would keep its old value.
  foreach node an bn ap bp
    let ia = 1
    let ib = 1
    meas tran ia avg i(vs$node) from=120u to=140u
    meas tran ib avg i(vs$node) from=170u to=190u
    if (abs(ia) ge 1) | (abs(ib) ge 1)
      let failed = failed + 1
    end
    let m$node = (ia + ib)/2
  end
  if run eq 0
    set an_up = "$&man" ap_up = "$&map" bn_down = "$&mbn" bp_down = "$&mbp"
  end
  if run eq 1
    set an_down = "$&man" ap_down = "$&map" bn_up = "$&mbn" bp_up = "$&mbp"
  end
  if run eq 2
    set an_mid = "$&man" ap_mid = "$&map" bn_mid = "$&mbn" bp_mid = "$&mbp"
  end
  let run = run + 1
end

* EFFECTIVE CC
* Both sides see the same gate levels, so the charge between them over the
* vb between them is Cc_eff.
let ccn = qn_step/dv_step
let ccp = qp_step/dv_step
let cc_eff_n_ff = ccn*1e15
let cc_eff_p_ff = ccp*1e15
echo "cc_eff_n_ff = $&cc_eff_n_ff"
echo "cc_eff_p_ff = $&cc_eff_p_ff"
echo "q_mid_n_fc = $&q_mid_n_fc"
echo "q_mid_p_fc = $&q_mid_p_fc"
echo "vrefn_v = $&vrefn_v"
echo "vrefp_v = $&vrefp_v"
echo "vcm_v = $&vcm_v"

* CURRENTS IN FA
* up, mid and down are vb at vcm plus 150 mV, vcm and vcm less 150 mV.
let fa = $an_up*1e15
echo "leak_an_up_fa = $&fa"
let fa = $an_mid*1e15
echo "leak_an_mid_fa = $&fa"
let fa = $an_down*1e15
echo "leak_an_down_fa = $&fa"
let fa = $bn_up*1e15
echo "leak_bn_up_fa = $&fa"
let fa = $bn_mid*1e15
echo "leak_bn_mid_fa = $&fa"
let fa = $bn_down*1e15
echo "leak_bn_down_fa = $&fa"
let fa = $ap_up*1e15
echo "leak_ap_up_fa = $&fa"
let fa = $ap_mid*1e15
echo "leak_ap_mid_fa = $&fa"
let fa = $ap_down*1e15
echo "leak_ap_down_fa = $&fa"
let fa = $bp_up*1e15
echo "leak_bp_up_fa = $&fa"
let fa = $bp_mid*1e15
echo "leak_bp_mid_fa = $&fa"
let fa = $bp_down*1e15
echo "leak_bp_down_fa = $&fa"

* SHIFT
compose leak_n values ($an_up) ($an_mid) ($an_down) ($bn_up) ($bn_mid) ($bn_down)
compose leak_p values ($ap_up) ($ap_mid) ($ap_down) ($bp_up) ($bp_mid) ($bp_down)
let fb = 16
let shift_n = vecmax(abs(leak_n))/(fb*ccn)
let shift_p = vecmax(abs(leak_p))/(fb*ccp)
let gate_shift_max_mv = shift_n*1e3
if shift_p gt shift_n
  let gate_shift_max_mv = shift_p*1e3
end
echo "leakage: $&failed failed measures"
if (failed eq 0) & (dv_step gt 0.5)
  echo "gate_shift_max_mv = $&gate_shift_max_mv"
else
  echo "leakage: a measure failed, so gate_shift_max_mv is not printed"
end
.endc
.end
