Bias block bench, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.spice
.include ../../spice/ota.spice
.temp 27
.param vdd=1.8

* SUPPLY AND LOAD
vsup vdda 0 pwl(0 0 10u {vdd})
vbias_sense vdda vdda_bias 0
vota_sense vdda vdda_ota 0
xbias nbias pbias ncas pcas vrefn vrefp vdda_bias 0 bias
xota an ap an ap out out nbias nbias pbias ncas pcas vdda_ota 0 ota

* ncmfb sits at nbias, so the NMOS tail parts show their balance with the PMOS tail.
* Held OTA gates and outputs; they ramp with the supply to keep the junctions reverse biased.
vn an 0 pwl(0 0 10u 0.75)
vp ap 0 pwl(0 0 10u {vdd-0.8})
vout out 0 pwl(0 0 10u {vdd/2})

.control
save all @m.xbias.xmpm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmpr1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xmpn1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmnp1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp4.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmnp5.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp6.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp7.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp8.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp9.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp10.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmnp11.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp12.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp13.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp14.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp15.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnp16.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsp3.msky130_fd_pr__pfet_01v8[id]
+ @m.xota.xmtn.msky130_fd_pr__nfet_01v8[id] @m.xota.xmtc.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 300u 0 1u

* VALUES AT THE END OF THE RUN
let n = length(time) - 1
let core_left_na = 1e9*@m.xbias.xmpm1.msky130_fd_pr__pfet_01v8_lvt[id][n]
let core_right_na = 1e9*@m.xbias.xmpr1.msky130_fd_pr__pfet_01v8_lvt[id][n]
let nref_na = 1e9*@m.xbias.xmpn1.msky130_fd_pr__pfet_01v8_lvt[id][n]
* The PMOS ladder sink is 16 separate units.
let pref_na = 0
let pref_na = pref_na + 1e9*@m.xbias.xmnp1.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp2.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp3.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp4.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp5.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp6.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp7.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp8.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp9.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp10.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp11.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp12.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp13.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp14.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp15.msky130_fd_pr__nfet_01v8[id][n]
let pref_na = pref_na + 1e9*@m.xbias.xmnp16.msky130_fd_pr__nfet_01v8[id][n]
let startup_pa = 1e12*@m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id][n]
let pullup_pa = 1e12*@m.xbias.xmsp3.msky130_fd_pr__pfet_01v8[id][n]
let wake_v = v(xbias.wake)[n]
let bias_total_na = 1e9*i(vbias_sense)[n]
let ota_ptail_ua = 1e6*i(vota_sense)[n]
let ota_ntail_fixed_ua = 1e6*@m.xota.xmtn.msky130_fd_pr__nfet_01v8[id][n]
let ota_ntail_cmfb_ua = 1e6*@m.xota.xmtc.msky130_fd_pr__nfet_01v8[id][n]
let nbias_v = v(nbias)[n]
let pbias_v = v(pbias)[n]
let ncas_v = v(ncas)[n]
let pcas_v = v(pcas)[n]
let vrefn_v = v(vrefn)[n]
let vrefp_v = v(vrefp)[n]
let tail_level_n_v = v(xbias.sn)[n]
let tail_level_p_v = v(vdda)[n] - v(xbias.sp)[n]
echo "core_left_na = $&core_left_na"
echo "core_right_na = $&core_right_na"
echo "nref_na = $&nref_na"
echo "pref_na = $&pref_na"
echo "bias_total_na = $&bias_total_na"
echo "startup_pa = $&startup_pa"
echo "pullup_pa = $&pullup_pa"
echo "wake_v = $&wake_v"
echo "ota_ptail_ua = $&ota_ptail_ua"
echo "ota_ntail_fixed_ua = $&ota_ntail_fixed_ua"
echo "ota_ntail_cmfb_ua = $&ota_ntail_cmfb_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "ncas_v = $&ncas_v"
echo "pcas_v = $&pcas_v"
echo "vrefn_v = $&vrefn_v"
echo "vrefp_v = $&vrefp_v"
echo "tail_level_n_v = $&tail_level_n_v"
echo "tail_level_p_v = $&tail_level_p_v"
.endc
.end
