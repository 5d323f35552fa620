saf block bench, gate node leakage in hold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param vdd=1.98
.param vrefn=0.4 vrefp={vdd-0.4}   $ bias outputs assumed for ff at 70 C
.include ../../spice/saf.spice
.include ../../spice/clkgen.spice

* Junction leakage is tens of fA here, and the default gmin of 1 pS across
* every junction would swamp it, so gmin is lowered.
.option gmin=1e-15 reltol=1e-5 abstol=1e-17

* SUPPLIES AND REFERENCES
* The references come through 100 kohm, about the output resistance of the
* bias replicas.
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vcm cmsrc 0 {vdd/2}
Rcm cmsrc vcm 10k
Vrn rnsrc 0 {vrefn}
Rrn rnsrc vrefn 100k
Crn vrefn 0 0.5p
Vrp rpsrc 0 {vrefp}
Rrp rpsrc vrefp 100k
Crp vrefp 0 0.5p

* CLOCK AND INJECT
* Two clock cycles refresh every Cc, then the clock rests low (ph2) and
* then high (ph1), with inject low throughout.
Vclk clksrc 0 pwl(0 0 1u 0 1.005u {vdd} 32.25u {vdd} 32.255u 0 63.5u 0 63.505u {vdd}
+ 94.75u {vdd} 94.755u 0 140u 0 140.005u {vdd})
Rclk clksrc clk 1k
Vinj injsrc 0 0
Rinj injsrc inject 1k
Xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen

* OUTPUTS AT VCM
Von onsrc 0 {vdd/2}
Ron onsrc outn 10k
Cln outn 0 1p
Vop opsrc 0 {vdd/2}
Rop opsrc outp 10k
Clp outp 0 1p

* GATE NODES HELD AT THEIR REFERENCES
Van an 0 {vrefn}
Vbn bn 0 {vrefn}
Vap ap 0 {vrefp}
Vbp bp 0 {vrefp}

Xsaf outp outn vba vbb an ap bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib vdda vssa saf

.ic v(xclkgen.held)=0 v(vba)={vdd/2} v(vbb)={vdd/2}
+ v(xsaf.xsidea.sample)={vdd/2} v(xsaf.xsideb.sample)={vdd/2}

.control
set noaskquit
save i(van) i(vbn) i(vap) i(vbp) v(vdda)
let runs = 2
let r = 0
while r lt runs
  if r eq 1
    alterparam vdd=1.62
    reset
  end
  tran 100n 190u 0 1u
  let v = vecmax(v(vdda))
  let ph = 2
  while ph gt 0
    * Sentinels of 1 A show a failed measure, which would keep its old value.
    let ian = 1
    let ibn = 1
    let iap = 1
    let ibp = 1
    if ph eq 2
      meas tran ian avg i(van) from=120u to=140u
      meas tran ibn avg i(vbn) from=120u to=140u
      meas tran iap avg i(vap) from=120u to=140u
      meas tran ibp avg i(vbp) from=120u to=140u
    else
      meas tran ian avg i(van) from=170u to=190u
      meas tran ibn avg i(vbn) from=170u to=190u
      meas tran iap avg i(vap) from=170u to=190u
      meas tran ibp avg i(vbp) from=170u to=190u
    end
    * A holding source absorbs the leakage into its node, so its current is
    * the net current into the gate node.
    let ian_fa = ian*1e15
    let ibn_fa = ibn*1e15
    let iap_fa = iap*1e15
    let ibp_fa = ibp*1e15
    * offset I/(fb Cc) with fb = 16 Hz and Cc = 10 fF
    let oan = ian/(16*10f)*1e3
    let obn = ibn/(16*10f)*1e3
    let oap = iap/(16*10f)*1e3
    let obp = ibp/(16*10f)*1e3
    echo "RESULT vdd $&v ph$&ph leak_fa an $&ian_fa bn $&ibn_fa ap $&iap_fa bp $&ibp_fa"
    echo "RESULT vdd $&v ph$&ph offset_mv an $&oan bn $&obn ap $&oap bp $&obp"
    let ph = ph - 1
  end
  let r = r + 1
end
.endc
.end
