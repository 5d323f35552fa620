Denmur stab: differential and common-mode loop gain, hold state
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* The loops close inside afe_core, which offers no wire to break. Each loop is
* instead split at its control nodes (the gate nodes, or ncmfb) and the outputs,
* and the parts are measured on identical copies of the front end. Fixtures reach
* the nodes only through 10 uF, so every copy keeps the hold-state operating point.
*   g  forward transadmittance: control nodes driven, outputs shorted, less the
*      passive feedthrough, which by reciprocity equals the current returned into
*      shorted control nodes when the outputs are driven
*   h  return ratio: outputs driven, control nodes free
*   y  output admittance: outputs driven, control nodes free
* The loop gain is T = g h / (y - g h), the one a double injection would give at
* the OTA outputs (differential) and at the OTA's ncmfb gate (common mode).

* ONE FRONT END IN THE HOLD STATE
* clk held high (ph1 static) and inject low, MEMS sources silent.
.subckt stab_copy outp outn an ap bn bp ncmfb vdda vcmsrc
rcm vcmsrc vcm 10k
vclk clksrc 0 {vdd}
rclk clksrc clk 1k
rinject inject 0 1k
xmemsp inp 0 vcm mems
xmemsn inn 0 vcm mems
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
* DC closure of the hold state through 1 TH inductors (bench artifice, open at audio)
xhold an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias hold_state
cloadp outp 0 1p
cloadn outn 0 1p
.ends stab_copy

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}

* DIFFERENTIAL FORWARD, NMOS GATES DRIVEN
xfn fn_outp fn_outn fn_an fn_ap fn_bn fn_bp fn_ncmfb vdda vcmsrc stab_copy
cfn_an fn_an fn_an_drive 10u
vfn_an fn_an_drive 0 dc 0 ac 0.5 180
cfn_bn fn_bn fn_bn_drive 10u
vfn_bn fn_bn_drive 0 dc 0 ac 0.5
cfn_ap fn_ap 0 10u
cfn_bp fn_bp 0 10u
vfn_outp fn_outp fn_outp_short 0
cfn_outp fn_outp_short 0 10u
vfn_outn fn_outn fn_outn_short 0
cfn_outn fn_outn_short 0 10u

* DIFFERENTIAL FORWARD, PMOS GATES DRIVEN
xfp fp_outp fp_outn fp_an fp_ap fp_bn fp_bp fp_ncmfb vdda vcmsrc stab_copy
cfp_ap fp_ap fp_ap_drive 10u
vfp_ap fp_ap_drive 0 dc 0 ac 0.5 180
cfp_bp fp_bp fp_bp_drive 10u
vfp_bp fp_bp_drive 0 dc 0 ac 0.5
cfp_an fp_an 0 10u
cfp_bn fp_bn 0 10u
vfp_outp fp_outp fp_outp_short 0
cfp_outp fp_outp_short 0 10u
vfp_outn fp_outn fp_outn_short 0
cfp_outn fp_outn_short 0 10u

* DIFFERENTIAL RETURN, OUTPUTS DRIVEN
xrd rd_outp rd_outn rd_an rd_ap rd_bn rd_bp rd_ncmfb vdda vcmsrc stab_copy
crd_outp rd_outp rd_outp_drive 10u
vrd_outp rd_outp_drive 0 dc 0 ac 0.5
crd_outn rd_outn rd_outn_drive 10u
vrd_outn rd_outn_drive 0 dc 0 ac 0.5 180

* DIFFERENTIAL FEEDTHROUGH, OUTPUTS DRIVEN, GATES SHORTED
xsd sd_outp sd_outn sd_an sd_ap sd_bn sd_bp sd_ncmfb vdda vcmsrc stab_copy
csd_outp sd_outp sd_outp_drive 10u
vsd_outp sd_outp_drive 0 dc 0 ac 0.5
csd_outn sd_outn sd_outn_drive 10u
vsd_outn sd_outn_drive 0 dc 0 ac 0.5 180
vsd_an sd_an sd_an_short 0
csd_an sd_an_short 0 10u
vsd_ap sd_ap sd_ap_short 0
csd_ap sd_ap_short 0 10u
vsd_bn sd_bn sd_bn_short 0
csd_bn sd_bn_short 0 10u
vsd_bp sd_bp sd_bp_short 0
csd_bp sd_bp_short 0 10u

* COMMON-MODE FORWARD, NCMFB DRIVEN
xfc fc_outp fc_outn fc_an fc_ap fc_bn fc_bp fc_ncmfb vdda vcmsrc stab_copy
cfc_ncmfb fc_ncmfb fc_ncmfb_drive 10u
vfc_ncmfb fc_ncmfb_drive 0 dc 0 ac 1
vfc_outp fc_outp fc_outp_short 0
cfc_outp fc_outp_short 0 10u
vfc_outn fc_outn fc_outn_short 0
cfc_outn fc_outn_short 0 10u

* COMMON-MODE RETURN, OUTPUTS DRIVEN
xrc rc_outp rc_outn rc_an rc_ap rc_bn rc_bp rc_ncmfb vdda vcmsrc stab_copy
crc_outp rc_outp rc_outp_drive 10u
vrc_outp rc_outp_drive 0 dc 0 ac 1
crc_outn rc_outn rc_outn_drive 10u
vrc_outn rc_outn_drive 0 dc 0 ac 1

* COMMON-MODE FEEDTHROUGH, OUTPUTS DRIVEN, NCMFB SHORTED
xsc sc_outp sc_outn sc_an sc_ap sc_bn sc_bp sc_ncmfb vdda vcmsrc stab_copy
csc_outp sc_outp sc_outp_drive 10u
vsc_outp sc_outp_drive 0 dc 0 ac 1
csc_outn sc_outn sc_outn_drive 10u
vsc_outn sc_outn_drive 0 dc 0 ac 1
vsc_ncmfb sc_ncmfb sc_ncmfb_short 0
csc_ncmfb sc_ncmfb_short 0 10u

.control
ac dec 50 100 1g

* DIFFERENTIAL LOOP
* Side b quantities; side a mirrors them.
let g_n = -i(vfn_outp)/v(fn_bn) + i(vsd_bn)/v(sd_outp)
let g_p = -i(vfp_outp)/v(fp_bp) + i(vsd_bp)/v(sd_outp)
let h_n = v(rd_bn)/v(rd_outp)
let h_p = v(rd_bp)/v(rd_outp)
let y_d = -i(vrd_outp)/v(rd_outp)
let ret_d = g_n*h_n + g_p*h_p
let t_diff = ret_d/(y_d - ret_d)
let diff_db = db(t_diff)
let diff_phase = cph(t_diff)*180/pi

* COMMON-MODE LOOP
let g_cm = -(i(vfc_outp) + i(vfc_outn))/v(fc_ncmfb) + i(vsc_ncmfb)/v(sc_outp)
let h_cm = v(rc_ncmfb)/v(rc_outp)
let y_cm = -(i(vrc_outp) + i(vrc_outn))/v(rc_outp)
let ret_cm = g_cm*h_cm
let t_cm = ret_cm/(y_cm - ret_cm)
let cm_db = db(t_cm)
let cm_phase = cph(t_cm)*180/pi

* FIGURES
* Each figure is printed only when its crossing was found, so that a failed
* measure shows as a missing figure rather than as a stale value.
let diff_100hz = 0
let diff_ugf = 0
let diff_phase_ugf = 0
let cm_100hz = 0
let cm_ugf = 0
let cm_phase_ugf = 0
meas ac diff_100hz find diff_db at=100
meas ac diff_ugf when diff_db=0 fall=1
meas ac diff_phase_ugf find diff_phase when diff_db=0 fall=1
meas ac cm_100hz find cm_db at=100
meas ac cm_ugf when cm_db=0 fall=1
meas ac cm_phase_ugf find cm_phase when cm_db=0 fall=1

if diff_ugf > 0
  let diff_pm_deg = 180 + diff_phase_ugf
  let diff_ugf_khz = diff_ugf/1000
  echo "diff_loop_100hz_db = $&diff_100hz"
  echo "diff_ugf_khz = $&diff_ugf_khz"
  echo "diff_pm_deg = $&diff_pm_deg"
end
if cm_ugf > 0
  let cm_pm_deg = 180 + cm_phase_ugf
  let cm_ugf_khz = cm_ugf/1000
  echo "cm_loop_100hz_db = $&cm_100hz"
  echo "cm_ugf_khz = $&cm_ugf_khz"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc
.end
