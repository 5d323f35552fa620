Denmur power: analog supply power with the clocks running, test mode
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 20u 5n 5n 31.245u 62.5u)
rclk clksrc clk 1k

* CONTROLLER
.model fbctl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/fbctl.vvp"]
* A single threshold: a band between in_low and in_high gives fbctl an unknown clk
* level, and 0 to x to 1 counts as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=5n t_fall=5n
vrst rstsrc 0 pwl(0 0 10u 0 10.005u {vdig})
vtest testsrc 0 {vdig}
* satdet's decisions reach fbctl as sat[3:0], the high bits of its input vector.
atologic [sat_bl sat_bh sat_al sat_ah testsrc rstsrc clk] [sbl_d sbh_d sal_d sah_d test_d rst_d clk_d] to_logic
actl [sbl_d sbh_d sal_d sah_d test_d rst_d clk_d] [recovering_d inject_d] fbctl_model
atoanalog [recovering_d inject_d] [recovering injectsrc] to_analog
rinject injectsrc inject 1k

* MEMS SOURCES
vsrcp srcp 0 0
vsrcn srcn 0 0
xmemsp inp srcp vcm mems
xmemsn inn srcn vcm mems

* FRONT END AND LOADS
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
* Settled start: holds the gate, averaged and ncmfb nodes in the operating point only
xsettle an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias settled_state
cloadp outp 0 1p
cloadn outn 0 1p
* fbctl's sat inputs, about one gate each
csat_ah sat_ah 0 2f
csat_al sat_al 0 2f
csat_bh sat_bh 0 2f
csat_bl sat_bl 0 2f

.control
save i(vdda) v(vdda)
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which doubles the
* timepoints. xtrtol restores 7. At 7 satdet set decisions with vb up to 28 mV short of
* its trip level in the recovery bench, and here vb stays over 100 mV from every trip
* (design note on sign-off cost).
set xtrtol=7
* Test mode switches phi on every cycle, the most switching the front end sees.
tran 0.5u 2m 0 2u
let supply_power = -v(vdda)*i(vdda)
meas tran mean_power avg supply_power from=1m to=2m
let analog_uw = mean_power*1e6
echo "analog_uw = $&analog_uw"

.endc
.end
