saf block bench, charge per injection

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vrefn=0.5 vrefp={vdd-0.5}   $ nominal gate levels, set apart from the bias block
.param dcm=0 xa=0.1
.include ../../spice/saf.spice
.include ../../spice/clkgen.spice
.option reltol=1e-5 vntol=1e-9 abstol=1e-16 chgtol=1e-19 method=gear

* SUPPLIES AND REFERENCES
* The references come through 100 kohm, about the output resistance of the
* bias replicas.
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vcm cmsrc 0 {vdd/2+dcm}
Rcm cmsrc vcm 10k
Vrn rnsrc 0 {vrefn}
Rrn rnsrc vrefn 100k
Crn vrefn 0 0.5p
Vrp rpsrc 0 {vrefp}
Rrp rpsrc vrefp 100k
Crp vrefp 0 0.5p

* CLOCK AND TEST MODE
Vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 31.245u 62.5u)
Rclk clksrc clk 1k
Vinj injsrc 0 {vdd}
Rinj injsrc inject 1k
Xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen

* CMFB SWITCH LOADS
Vmid mid 0 {vdd/2}
Xl1n mid ph1 mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xl1p mid ph1b mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xl2n mid ph2 mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xl2p mid ph2b mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4

* OUTPUTS
* Side a sits xa above vcm and side b at vcm.
Von onsrc 0 {vdd/2+dcm+xa}
Ron onsrc outn 10k
Cln outn 0 1p
Vop opsrc 0 {vdd/2+dcm}
Rop opsrc outp 10k
Clp outp 0 1p

* GATE NODES
Cgan an rnsrc 9p
Cgbn bn rnsrc 9p
Cgap ap rpsrc 9p
Cgbp bp rpsrc 9p

Xsaf outp outn vba vbb an ap bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib ph2 ph2b vdda vssa saf

.ic v(an)={vrefn} v(bn)={vrefn} v(ap)={vrefp} v(bp)={vrefp}
+ v(vba)={vdd/2+dcm+xa} v(vbb)={vdd/2+dcm} v(xclkgen.held)={vdd}
+ v(xsaf.xsidea.sample)={vdd/2+dcm+xa} v(xsaf.xsideb.sample)={vdd/2+dcm}

.control
set noaskquit
save v(an) v(ap) v(bn) v(bp) v(vba) v(vbb) v(vcm) v(rnsrc) v(rpsrc) v(vdda)

* One injection, cycle 3. The gates are read in ph1 before and after it, and
* the averaged nodes at the end of the ph1 that charged Cc.
let runs = 2
let r = 0
while r lt runs
  if r eq 1
    alterparam dcm=0.1
    reset
  end
  tran 20n 205u 0 1u
  let v = vecmax(v(vdda))
  meas tran an0 find v(an) at=141u
  meas tran an1 find v(an) at=203u
  meas tran ap0 find v(ap) at=141u
  meas tran ap1 find v(ap) at=203u
  meas tran bn0 find v(bn) at=141u
  meas tran bn1 find v(bn) at=203u
  meas tran bp0 find v(bp) at=141u
  meas tran bp1 find v(bp) at=203u
  meas tran vba0 find v(vba) at=157u
  meas tran vbb0 find v(vbb) at=157u
  meas tran cm0 find v(vcm) at=157u
  meas tran rn0 find v(rnsrc) at=141u
  meas tran rp0 find v(rpsrc) at=141u
  let qn = 9p*(bn1 - bn0)
  let qp = 9p*(bp1 - bp0)
  let xn = (vbb0 - cm0) - (bn0 - rn0)
  let xp = (vbb0 - cm0) - (bp0 - rp0)
  let dn = cm0 - rn0
  let dp = cm0 - rp0
  if r eq 0
    let qan = 9p*(an1 - an0)
    let qap = 9p*(ap1 - ap0)
    let xan = (vba0 - cm0) - (an0 - rn0)
    let xap = (vba0 - cm0) - (ap0 - rp0)
    set qan = "$&qan" qap = "$&qap" xan = "$&xan" xap = "$&xap"
    set qbn = "$&qn" qbp = "$&qp" xbn = "$&xn" xbp = "$&xp" dn = "$&dn" dp = "$&dp"
  else
    set qbn2 = "$&qn" qbp2 = "$&qp" xbn2 = "$&xn" xbp2 = "$&xp" dn2 = "$&dn" dp2 = "$&dp"
  end
  let r = r + 1
end

* CHARGE MODEL
* Q = Cc_eff X + Cp (vcm - vref) + q, with X = (vb - vcm) - (vg - vref).
* A measure that failed leaves its run's variables unset, and valid reads 0.
let valid = $?qan * $?qap * $?qbn * $?qbp * $?qbn2 * $?qbp2
echo "RESULT valid $&valid"
let qan = $qan
let qap = $qap
let xan = $xan
let xap = $xap
let qbn = $qbn
let qbp = $qbp
let xbn = $xbn
let xbp = $xbp
let dn = $dn
let dp = $dp
let qbn2 = $qbn2
let qbp2 = $qbp2
let xbn2 = $xbn2
let xbp2 = $xbp2
let dn2 = $dn2
let dp2 = $dp2
let ccn = (qan - qbn)/(xan - xbn)
let ccp = (qap - qbp)/(xap - xbp)
let cpn = (qbn2 - qbn - ccn*(xbn2 - xbn))/(dn2 - dn)
let cpp = (qbp2 - qbp - ccp*(xbp2 - xbp))/(dp2 - dp)
let kn = cpn/ccn
let kp = cpp/ccp
* Cp also follows from Cc_eff less the drawn Cc, 2 fF/um2 on 2.24 um square.
let kcn = (ccn - 10.035f)/ccn
let kcp = (ccp - 10.035f)/ccp
let q0n = qbn - ccn*xbn
let q0p = qbp - ccp*xbp
let qsn = q0n - cpn*dn
let qsp = q0p - cpp*dp
let ccn_ff = ccn*1e15
let ccp_ff = ccp*1e15
let q0n_fc = q0n*1e15
let q0p_fc = q0p*1e15
let qsn_fc = qsn*1e15
let qsp_fc = qsp*1e15
let offn_mv = q0n/ccn*1e3
let offp_mv = q0p/ccp*1e3
echo "RESULT cc_eff_ff nmos_gate $&ccn_ff pmos_gate $&ccp_ff"
echo "RESULT k nmos_gate $&kn pmos_gate $&kp"
echo "RESULT k_from_cp nmos_gate $&kcn pmos_gate $&kcp"
echo "RESULT q_at_rest_fc nmos_gate $&q0n_fc pmos_gate $&q0p_fc"
echo "RESULT q_switch_fc nmos_gate $&qsn_fc pmos_gate $&qsp_fc"
echo "RESULT gate_offset_mv nmos_gate $&offn_mv pmos_gate $&offp_mv"
echo "RESULT x_v side_a $&xan side_b $&xbn"
.endc
.end
