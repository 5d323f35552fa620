saf block bench, gate node leakage in hold, both bottom-plate timings

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.param vdd=1.98 dvb=0
.include ../../spice/saf.spice
.include ../../spice/clkgen.spice
.include ../../spice/bias.spice
.include ../hold.inc

* Junction leakage is tens of fA here, and the default gmin of 1 pS across
* every junction would swamp it, so gmin is lowered. The trapezoidal rule
* rings by nA in the current of a source that holds a capacitive node, so the
* run integrates by Gear.
.option gmin=1e-15 reltol=1e-5 abstol=1e-17 method=gear

* SUPPLIES AND REFERENCES
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vcm cmsrc 0 {vdd/2}
Rcm cmsrc vcm 10k
Xbias nbias pbias ncas pcas vrefn vrefp vdda vssa bias

* CLOCK AND INJECT
* The first cycle injects and the second refreshes every Cc. Then the clock
* rests low (ph2) and then high (ph1), with inject low.
Vclk clksrc 0 pwl(0 0 1u 0 1.005u {vdd} 32.25u {vdd} 32.255u 0 63.5u 0 63.505u {vdd}
+ 94.75u {vdd} 94.755u 0 140u 0 140.005u {vdd})
Rclk clksrc clk 1k
Vinj injsrc 0 pwl(0 0 1.5u 0 1.505u {vdd} 63.5u {vdd} 63.505u 0)
Rinj injsrc inject 1k
Xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen

* INJECT-ONLY PHASE
* ph2 and the latched inject, built from clkgen's own cells on its lagged ph2
* node, so that it opens after phi as ph2 does.
Xnandr xclkgen.b4 xclkgen.held phrefb vdda vssa clkgen_nand2
Xinvr phrefb phref vdda vssa clkgen_inv
Cwr phref vssa 2f
Cwrb phrefb vssa 2f

* OUTPUTS AND AVERAGED NODES
* Both outputs sit dvb from vcm. A source holds the averaged nodes there too,
* because Cavg takes far longer than this run to settle to its output.
Vvb vb 0 {vdd/2+dvb}
Von onsrc 0 {vdd/2+dvb}
Ron onsrc outn 10k
Cln outn 0 1p
Vop opsrc 0 {vdd/2+dvb}
Rop opsrc outp 10k
Clp outp 0 1p

* GATE NODES HELD AT THEIR SETTLED LEVEL
* Each holding source absorbs what leaks into its node, so its current is the
* net current into the gate node.
Egn gneq 0 vol='settled(v(vrefn), v(vcm))'
Egp gpeq 0 vol='settled(v(vrefp), v(vcm))'
Vane ane gneq 0
Vbne bne gneq 0
Vape ape gpeq 0
Vbpe bpe gpeq 0
Vani ani gneq 0
Vbni bni gneq 0
Vapi api gpeq 0
Vbpi bpi gpeq 0

* EVERY-PH2 TIMING
* The bottom-plate switches run on ph2, so they close in every ph2.
Xsafe outp outn vb vb ane ape bne bpe vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib
+ ph2 ph2b vdda vssa saf

* INJECT-ONLY TIMING
Xsafi outp outn vb vb ani api bni bpi vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib
+ phref phrefb vdda vssa saf

.ic v(xclkgen.held)=0
+ v(xsafe.xsidea.sample)={vdd/2+dvb} v(xsafe.xsideb.sample)={vdd/2+dvb}
+ v(xsafi.xsidea.sample)={vdd/2+dvb} v(xsafi.xsideb.sample)={vdd/2+dvb}

.control
set noaskquit
save i(vane) i(vbne) i(vape) i(vbpe) i(vani) i(vbni) i(vapi) i(vbpi)
+ v(vdda) v(vcm) v(vb) v(vrefn) v(vrefp) v(gneq) v(gpeq) v(phi) v(phref)
let worst_added = 0
let failed = 0
foreach sup 1.98 1.62
  foreach dv 0 0.15 -0.15
    alterparam vdd=$sup
    alterparam dvb=$dv
    reset
    tran 100n 190u 0 1u
    let v = vecmax(v(vdda))
    meas tran vbe find v(vb) at=130u
    meas tran cm find v(vcm) at=130u
    meas tran rn find v(vrefn) at=130u
    meas tran rp find v(vrefp) at=130u
    meas tran gn find v(gneq) at=130u
    meas tran gp find v(gpeq) at=130u
    let dvb_mv = (vbe - cm)*1e3
    echo "RESULT vdd $&v dvb_mv $&dvb_mv vcm $&cm vrefn $&rn vrefp $&rp gate_n $&gn gate_p $&gp"

    * LAG OF PHREF BEHIND PHI
    let tphi = -1
    let tref = -1
    let half = v/2
    meas tran tphi when v(phi)=$&half fall=1
    meas tran tref when v(phref)=$&half fall=1
    let lag_ns = (tref - tphi)*1e9
    echo "RESULT vdd $&v dvb_mv $&dvb_mv phref_lag_ns $&lag_ns phi_fall_s $&tphi"

    * PHASE AVERAGES
    * ph2 rests from 120 to 140 us and ph1 from 170 to 190 us. Sentinels of
    * 1 A show a failed measure, which would keep its old value.
    foreach node ane bne ape bpe ani bni api bpi
      let q2 = 1
      let q1 = 1
      meas tran q2 avg i(v$node) from=120u to=140u
      meas tran q1 avg i(v$node) from=170u to=190u
      if (abs(q2) ge 1) | (abs(q1) ge 1)
        let failed = failed + 1
      end
      let p2_$node = q2*1e15
      let p1_$node = q1*1e15
      let mean_$node = (q1 + q2)/2*1e15
    end
    echo "RESULT vdd $&v dvb_mv $&dvb_mv every_ph2 ph2_fa an $&p2_ane bn $&p2_bne ap $&p2_ape bp $&p2_bpe"
    echo "RESULT vdd $&v dvb_mv $&dvb_mv every_ph2 ph1_fa an $&p1_ane bn $&p1_bne ap $&p1_ape bp $&p1_bpe"
    echo "RESULT vdd $&v dvb_mv $&dvb_mv inject_only ph2_fa an $&p2_ani bn $&p2_bni ap $&p2_api bp $&p2_bpi"
    echo "RESULT vdd $&v dvb_mv $&dvb_mv inject_only ph1_fa an $&p1_ani bn $&p1_bni ap $&p1_api bp $&p1_bpi"

    * ADDED BY THE EVERY-PH2 TIMING
    * The cycle mean is what a gate node sees with the clock running.
    let add_an = abs(mean_ane) - abs(mean_ani)
    let add_bn = abs(mean_bne) - abs(mean_bni)
    let add_ap = abs(mean_ape) - abs(mean_api)
    let add_bp = abs(mean_bpe) - abs(mean_bpi)
    echo "RESULT vdd $&v dvb_mv $&dvb_mv every_ph2 mean_fa an $&mean_ane bn $&mean_bne ap $&mean_ape bp $&mean_bpe"
    echo "RESULT vdd $&v dvb_mv $&dvb_mv inject_only mean_fa an $&mean_ani bn $&mean_bni ap $&mean_api bp $&mean_bpi"
    echo "RESULT vdd $&v dvb_mv $&dvb_mv added_fa an $&add_an bn $&add_bn ap $&add_ap bp $&add_bp"
    foreach add add_an add_bn add_ap add_bp
      if $add gt worst_added
        let worst_added = $add
      end
    end
  end
end
echo "RESULT worst_added_fa $&worst_added failed_measures $&failed"
.endc
.end
