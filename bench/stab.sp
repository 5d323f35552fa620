Denmur stab: differential and common-mode loop gain, hold state
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* The loops close inside afe_core, which offers no wire to break. Each loop is
* instead split at its control nodes (the gate nodes, or ncmfb) and the outputs,
* and the parts are measured in turn on one front end, whose port fixtures are
* switched between ac analyses. Fixtures reach the nodes only through 10 uF, so
* every configuration keeps the hold-state operating point.
*   g  forward transadmittance: control nodes driven, outputs shorted, less the
*      passive feedthrough, which by reciprocity equals the current returned into
*      shorted control nodes when the outputs are driven
*   h  return ratio: outputs driven, control nodes free
*   y  output admittance: outputs driven, control nodes free
* The loop gain is T = g h / (y - g h), the one a double injection would give at
* the OTA outputs (differential) and at the OTA's ncmfb gate (common mode).

* Plain Newton fails at the operating point of every configuration before gmin
* stepping finds it, so Newton gets 300 iterations (itl1) here, not the 1000 that
* every bench is given.
.option itl1=300

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* FRONT END IN THE HOLD STATE
* clk held high (ph1 static) and inject low, MEMS sources silent.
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

* PORT FIXTURES
* Each port has a sense source, 10 uF and a drive source at ac 0 until a
* configuration sets it. The outputs are always held, by a drive or by a short. A
* control node is freed by taking its 10 uF to 1e-30 F, which leaves it as open
* as a bare node, so ncmfb starts free.
vsense_outp outp outp_fixture 0
cfixture_outp outp_fixture outp_drive 10u
vdrive_outp outp_drive 0 dc 0 ac 0
vsense_outn outn outn_fixture 0
cfixture_outn outn_fixture outn_drive 10u
vdrive_outn outn_drive 0 dc 0 ac 0
vsense_an an an_fixture 0
cfixture_an an_fixture an_drive 10u
vdrive_an an_drive 0 dc 0 ac 0
vsense_ap ap ap_fixture 0
cfixture_ap ap_fixture ap_drive 10u
vdrive_ap ap_drive 0 dc 0 ac 0
vsense_bn bn bn_fixture 0
cfixture_bn bn_fixture bn_drive 10u
vdrive_bn bn_drive 0 dc 0 ac 0
vsense_bp bp bp_fixture 0
cfixture_bp bp_fixture bp_drive 10u
vdrive_bp bp_drive 0 dc 0 ac 0
vsense_ncmfb ncmfb ncmfb_fixture 0
cfixture_ncmfb ncmfb_fixture ncmfb_drive 1e-30
vdrive_ncmfb ncmfb_drive 0 dc 0 ac 0

.control
* Every ac analysis solves its own operating point, which the fixtures do not move.
* Each configuration keeps the vectors that the loop gains need in its own plot,
* ac1 to ac7 in the order below.

* DIFFERENTIAL FORWARD, NMOS GATES DRIVEN
alter @vdrive_an[acmag] = 0.5
alter @vdrive_an[acphase] = 180
alter @vdrive_bn[acmag] = 0.5
ac dec 50 100 1g
let i_outp = i(vsense_outp)
let v_bn = v(bn)
alter @vdrive_an[acmag] = 0
alter @vdrive_bn[acmag] = 0

* DIFFERENTIAL FORWARD, PMOS GATES DRIVEN
alter @vdrive_ap[acmag] = 0.5
alter @vdrive_ap[acphase] = 180
alter @vdrive_bp[acmag] = 0.5
ac dec 50 100 1g
let i_outp = i(vsense_outp)
let v_bp = v(bp)
alter @vdrive_ap[acmag] = 0
alter @vdrive_bp[acmag] = 0

* DIFFERENTIAL FEEDTHROUGH, OUTPUTS DRIVEN, GATES SHORTED
alter @vdrive_outp[acmag] = 0.5
alter @vdrive_outn[acmag] = 0.5
alter @vdrive_outn[acphase] = 180
ac dec 50 100 1g
let i_bn = i(vsense_bn)
let i_bp = i(vsense_bp)
let v_outp = v(outp)

* DIFFERENTIAL RETURN, OUTPUTS DRIVEN
alter cfixture_an = 1e-30
alter cfixture_ap = 1e-30
alter cfixture_bn = 1e-30
alter cfixture_bp = 1e-30
ac dec 50 100 1g
let i_outp = i(vsense_outp)
let v_outp = v(outp)
let v_bn = v(bn)
let v_bp = v(bp)

* COMMON-MODE RETURN, OUTPUTS DRIVEN
alter @vdrive_outp[acmag] = 1
alter @vdrive_outn[acmag] = 1
alter @vdrive_outn[acphase] = 0
ac dec 50 100 1g
let i_out = i(vsense_outp) + i(vsense_outn)
let v_outp = v(outp)
let v_ncmfb = v(ncmfb)

* COMMON-MODE FEEDTHROUGH, OUTPUTS DRIVEN, NCMFB SHORTED
alter cfixture_ncmfb = 10u
ac dec 50 100 1g
let i_ncmfb = i(vsense_ncmfb)
let v_outp = v(outp)

* COMMON-MODE FORWARD, NCMFB DRIVEN
alter @vdrive_outp[acmag] = 0
alter @vdrive_outn[acmag] = 0
alter @vdrive_ncmfb[acmag] = 1
ac dec 50 100 1g
let i_out = i(vsense_outp) + i(vsense_outn)
let v_ncmfb = v(ncmfb)

* DIFFERENTIAL LOOP
* Side b quantities; side a mirrors them.
let g_n = -ac1.i_outp/ac1.v_bn + ac3.i_bn/ac3.v_outp
let g_p = -ac2.i_outp/ac2.v_bp + ac3.i_bp/ac3.v_outp
let h_n = ac4.v_bn/ac4.v_outp
let h_p = ac4.v_bp/ac4.v_outp
let y_d = -ac4.i_outp/ac4.v_outp
let ret_d = g_n*h_n + g_p*h_p
let t_diff = ret_d/(y_d - ret_d)
let diff_db = db(t_diff)
let diff_phase = cph(t_diff)*180/pi

* COMMON-MODE LOOP
let g_cm = -i_out/v_ncmfb + ac6.i_ncmfb/ac6.v_outp
let h_cm = ac5.v_ncmfb/ac5.v_outp
let y_cm = -ac5.i_out/ac5.v_outp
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
