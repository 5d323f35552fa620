OTA block bench, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/ota.spice
.temp 27
.param vdd=1.8
.param kcp=0.15 $ saf top-plate share Cp/(Cc + Cp)
.param swing=0 nshift=0 pshift=0

* SUPPLIES
vsup vdda 0 {vdd}
vbias_sense vdda vdda_bias 0
vota_sense vdda vdda_ota 0
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 10k noisy=0

* CLOSED LOOP
xbias nbias pbias ncas pcas vrefn vrefp vdda_bias 0 bias
xota an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda_ota 0 ota

vin inp_s vcm dc 0 ac 1
rsp inp_s inp 1k noisy=0
rsn vcm inn 1k noisy=0
cinan inp an 8p
cinap inp ap 8p
cinbn inn bn 8p
cinbp inn bp 8p
cfan outn an 1p
cfap outn ap 1p
cfbn outp bn 1p
cfbp outp bp 1p
cloadp outp 0 1p
cloadn outn 0 1p
cextp outp 0 0.2p $ cmfb and saf load estimate
cextn outn 0 0.2p

* GATE EQUILIBRIUM
* Bench only. Each gate node sits at its settled injection level through 1 TH, which is
* open at audio frequencies. swing offsets the outputs, nshift and pshift the gates.
ban ean 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(outn) - v(vcm) + swing + nshift
bap eap 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(outn) - v(vcm) + swing + pshift
bbn ebn 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(outp) - v(vcm) - swing + nshift
bbp ebp 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(outp) - v(vcm) - swing + pshift
lan ean an 1T
lap eap ap 1T
lbn ebn bn 1T
lbp ebp bp 1T

* BENCH CMFB
* Bench only, in place of cmfb: ncmfb follows the output common mode through 1 TH.
bcm ecm 0 v = v(nbias) + (v(outp)+v(outn))/2 - v(vcm)
lcm ecm ncmfb 1T

* OPEN-LOOP COPY
* Bench only. A second OTA and bias with the same DC loops, driven through 1 F so that
* the loops are open at 1 mHz. Its 3 pF loads stand for the output load in the afe.
xbias2 nbias2 pbias2 ncas2 pcas2 vrefn2 vrefp2 vdda 0 bias
xota2 an2 ap2 bn2 bp2 outp2 outn2 ncmfb2 nbias2 pbias2 ncas2 pcas2 vdda 0 ota
cl2p outp2 0 3p
cl2n outn2 0 3p
ban2 ean2 0 v = v(vrefn2) + kcp*(v(vcm)-v(vrefn2)) + v(outn2) - v(vcm) + swing + nshift
bap2 eap2 0 v = v(vrefp2) + kcp*(v(vcm)-v(vrefp2)) + v(outn2) - v(vcm) + swing + pshift
bbn2 ebn2 0 v = v(vrefn2) + kcp*(v(vcm)-v(vrefn2)) + v(outp2) - v(vcm) - swing + nshift
bbp2 ebp2 0 v = v(vrefp2) + kcp*(v(vcm)-v(vrefp2)) + v(outp2) - v(vcm) - swing + pshift
lan2 ean2 an2 1T
lap2 eap2 ap2 1T
lbn2 ebn2 bn2 1T
lbp2 ebp2 bp2 1T
bcm2 ecm2 0 v = v(nbias2) + (v(outp2)+v(outn2))/2 - v(vcm)
lcm2 ecm2 ncmfb2 1T
vola dola 0 dc 0 ac 0.5
volb dolb 0 dc 0 ac -0.5
can2 dola an2 1
cap2 dola ap2 1
cbn2 dolb bn2 1
cbp2 dolb bp2 1

.control

* OPERATING POINT
op
let tail_p_vds = v(vdda) - v(xota.tp)
let tail_n_vds = v(xota.tn)
let in_pa_vds = v(xota.tp) - v(xota.xpa)
let in_pb_vds = v(xota.tp) - v(xota.xpb)
let in_na_vds = v(xota.xna) - v(xota.tn)
let in_nb_vds = v(xota.xnb) - v(xota.tn)
let gm_na_us = 1e6*@m.xota.xmna.msky130_fd_pr__nfet_01v8[gm]
let gm_nb_us = 1e6*@m.xota.xmnb.msky130_fd_pr__nfet_01v8[gm]
let gm_pa_us = 1e6*@m.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_pb_us = 1e6*@m.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[gm]
let cgg_na_ff = 1e15*@m.xota.xmna.msky130_fd_pr__nfet_01v8[cgg]
let cgg_pa_ff = 1e15*@m.xota.xmpa.msky130_fd_pr__pfet_01v8_lvt[cgg]
let ota_ua = 1e6*i(vota_sense)
let bias_ua = 1e6*i(vbias_sense)
let power_uw = v(vdda)*(ota_ua + bias_ua)
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print tail_p_vds tail_n_vds in_pa_vds in_pb_vds in_na_vds in_nb_vds
print gm_na_us gm_nb_us gm_pa_us gm_pb_us cgg_na_ff cgg_pa_ff
print ota_ua bias_ua power_uw out_cm_mv
print v(an) v(ap) v(bn) v(bp) v(vrefn) v(vrefp) v(nbias) v(pbias) v(ncas) v(pcas) v(ncmfb)

* GAIN AND BANDWIDTH
ac dec 20 1m 10meg
let gcl = vdb(outp,outn)
meas ac cl_gain_1k_db find gcl at=1k
let gol = vdb(outp2,outn2)
meas ac ol_gain_dc_db find gol at=1m
let g3 = cl_gain_1k_db - 3
meas ac f3db when gcl=g3 fall=last
* Cf over the gate-node total (Cin + Cf + Cgg + wiring) is the feedback factor
let tmag = vdb(outp2,outn2) + 20*log10(0.106)
let tph = 180/pi*cph(v(outp2)-v(outn2))
meas ac funity when tmag=0 fall=1
meas ac ph_unity find tph at=funity
let f3db_khz = f3db/1e3
let funity_khz = funity/1e3
let pm_est_deg = 180 + ph_unity
set g1k = $&cl_gain_1k_db
print cl_gain_1k_db ol_gain_dc_db f3db_khz funity_khz pm_est_deg

* NOISE
noise v(outp,outn) vin dec 20 20 10k
setplot noise2
let irn_uvrms = 1e6*onoise_total/10^($g1k/20)
print irn_uvrms

* OUTPUT WINDOW AND GATE SHIFTS
* Each case offsets the outputs by swing (outp up, outn down), moves the NMOS gates by shift
* and the PMOS gates by -shift (the leakage worst cases), and reads the drop of the 1 kHz
* closed-loop gain in percent. window_mv is the largest swing that keeps every case under 1%.
set window = 0
foreach level 0.15 0.2 0.25 0.3
  set allok = 1
  foreach shift 0 -0.06 0.06
    alterparam nshift = $shift
    let pmove = -$shift
    alterparam pshift = $&pmove
    foreach sign 1 -1
      let offset = $sign*$level
      alterparam swing = $&offset
      reset
      op
      let outp_mv = 1e3*(v(outp) - v(vcm))
      let outn_mv = 1e3*(v(outn) - v(vcm))
      let tp = v(vdda) - v(xota.tp)
      let tn = v(xota.tn)
      let pa = v(xota.tp) - v(xota.xpa)
      let pb = v(xota.tp) - v(xota.xpb)
      let na = v(xota.xna) - v(xota.tn)
      let nb = v(xota.xnb) - v(xota.tn)
      set row = "shift $shift outp_mv $&outp_mv outn_mv $&outn_mv tails $&tp $&tn inputs $&pa $&pb $&na $&nb"
      ac lin 1 1k 1k
      let loss = 100*(1 - 10^((vdb(outp,outn) - $g1k)/20))
      echo "$row loss_pct $&loss"
      if loss > 1
        set allok = 0
      end
    end
  end
  if $allok = 0
    break
  end
  let window_level = 1e3*$level
  set window = $&window_level
end
echo "window_mv = $window"
.endc
.end
