Denmur ac: gain at 1 kHz from the pins and upper -3 dB frequency, hold state
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* HOLD STATE
* clk held high (ph1 static) and inject low, so the inject switches are open.
vclk clksrc 0 {vdd}
rclk clksrc clk 1k
vinject injectsrc 0 0
rinject injectsrc inject 1k

* MEMS SOURCES
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
xmemsp inp srcp vcm mems
xmemsn inn srcn vcm mems

* FRONT END AND LOADS
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
* DC closure of the hold state through 1 TH inductors (bench artifice, open at audio)
xhold an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias nshift pshift hold_state_stepped
* vnshift and vpshift move the gates for junction leakage (rows tail_headroom, output_window).
vnshift nshift 0 0
vpshift pshift 0 0
* Every operating point starts from outputs at vcm. From the default start Newton once settled
* on a state of the closure with both outputs near 0.27 V (design note on a false operating
* point of the ac bench).
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
* Plain Newton from the nodeset often spends its itl1 iterations and fails, or stops up to 0.6 mV
* short of the solution. At one crossing it reached a false state that drew 17 uA from vcm, with
* three of satdet's decisions near mid-supply. Every operating point starts with gmin stepping.
.option noopiter
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
* HEADROOM
let ptail_vds = v(vdda) - v(xdut.xota.tp)
let ntail_vds = v(xdut.xota.tn)
* The output window assumes 100 mV of saturation voltage on each cascode.
let swing_up = min(v(xdut.xota.xpa), v(xdut.xota.xpb)) - 0.1 - max(v(outp), v(outn))
let swing_down = min(v(outp), v(outn)) - max(v(xdut.xota.xna), v(xdut.xota.xnb)) - 0.1
print ptail_vds ntail_vds swing_up swing_down
let ptail_vds_mv = ptail_vds*1000
let ntail_vds_mv = ntail_vds*1000
let swing_up_mv = swing_up*1000
let swing_down_mv = swing_down*1000
let out_cm_mv = (0.5*(v(outp) + v(outn)) - v(vcm))*1000
let out_offset_mv = (v(outp) - v(outn))*1000
echo "ptail_vds_mv = $&ptail_vds_mv"
echo "ntail_vds_mv = $&ntail_vds_mv"
echo "swing_up_mv = $&swing_up_mv"
echo "swing_down_mv = $&swing_down_mv"
echo "out_cm_error_mv = $&out_cm_mv"
echo "out_offset_mv = $&out_offset_mv"
let vcm_drop_mv = (v(vcmsrc) - v(vcm))*1000
echo "vcm_drop_mv = $&vcm_drop_mv"
let tail_vds_min_mv = min(ptail_vds_mv, ntail_vds_mv)
let swing_min_mv = min(swing_up_mv, swing_down_mv)
echo "tail_vds_min_mv = $&tail_vds_min_mv"
echo "swing_min_mv = $&swing_min_mv"

* GAIN AND BANDWIDTH
ac dec 50 10 10meg
let gain = vdb(outp, outn) - vdb(inp, inn)
meas ac gain_db find gain at=1k
let droop = gain - gain_db + 3
meas ac f3db when droop=0 fall=last
let f3db_khz = f3db/1000
echo "f3db_khz = $&f3db_khz"
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain

* GATES MOVED FOR LEAKAGE
* Each shifted operating point starts from the nodeset like the first. The worst values live in
* the const plot, which every later op plot can see, and are printed only if all four
* combinations gave numbers, because a nan never compares below them.
setplot const
let tail_vds_shifted_min_mv = 1e6
let swing_shifted_min_mv = 1e6
let shifted_count = 0
echo "shifted: nshift pshift ptail_vds_mv ntail_vds_mv swing_up_mv swing_down_mv out_cm_error_mv vcm_drop_mv"
foreach nshift -0.06 0.06
  foreach pshift -0.06 0.06
    alter vnshift dc = $nshift
    alter vpshift dc = $pshift
    op
    let shifted_ptail_mv = (v(vdda) - v(xdut.xota.tp))*1000
    let shifted_ntail_mv = v(xdut.xota.tn)*1000
    let shifted_up_mv = (min(v(xdut.xota.xpa), v(xdut.xota.xpb)) - 0.1 - max(v(outp), v(outn)))*1000
    let shifted_down_mv = (min(v(outp), v(outn)) - max(v(xdut.xota.xna), v(xdut.xota.xnb)) - 0.1)*1000
    let shifted_cm_mv = (0.5*(v(outp) + v(outn)) - v(vcm))*1000
    let shifted_drop_mv = (v(vcmsrc) - v(vcm))*1000
    echo "shifted: $nshift $pshift $&shifted_ptail_mv $&shifted_ntail_mv $&shifted_up_mv $&shifted_down_mv $&shifted_cm_mv $&shifted_drop_mv"
    let shifted_tail_mv = min(shifted_ptail_mv, shifted_ntail_mv)
    let shifted_swing_mv = min(shifted_up_mv, shifted_down_mv)
    if shifted_tail_mv > -1e6 & shifted_swing_mv > -1e6
      let shifted_count = shifted_count + 1
    end
    if shifted_tail_mv < tail_vds_shifted_min_mv
      let tail_vds_shifted_min_mv = shifted_tail_mv
    end
    if shifted_swing_mv < swing_shifted_min_mv
      let swing_shifted_min_mv = shifted_swing_mv
    end
  end
end
if shifted_count = 4
  echo "tail_vds_shifted_min_mv = $&tail_vds_shifted_min_mv"
  echo "swing_shifted_min_mv = $&swing_shifted_min_mv"
end
.endc
.end
