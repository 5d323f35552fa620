Denmur capture: 1 kHz tone through the whole circuit, feedback clocked, normal mode
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* satdet's decisions are read right only with Gear integration (design note on the
* saturation detector).
.option method=gear

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* CLOCK
* clk starts high, so the operating point is taken in ph1 with satdet's comparators
* reset. Taken in ph2 they would sit in a half-regenerated state, and the first edge
* would sample a decision that no comparison made. The first rising edge is at 41.25 us.
vclk clksrc 0 pulse({vdd} 0 10u 5n 5n 31.245u 62.5u)
rclk clksrc clk 1k

* CONTROLLER
* Normal mode. The bench compiles fbctl with a first count of 48 cycles into its
* run folder, so one injection falls near 3 ms, inside the gain window.
.model fbctl_model d_cosim simulation="ivlng" sim_args=["fbctl_capture.vvp"]
* A single threshold: a band between in_low and in_high gives fbctl an unknown clk
* level, and 0 to x to 1 counts as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=5n t_fall=5n
vrst rstsrc 0 pwl(0 0 10u 0 10.005u {vdig})
vtest testsrc 0 0
* satdet's decisions reach fbctl as sat[3:0], the high bits of its input vector.
atologic [sat_bl sat_bh sat_al sat_ah testsrc rstsrc clk] [sbl_d sbh_d sal_d sah_d test_d rst_d clk_d] to_logic
actl [sbl_d sbh_d sal_d sah_d test_d rst_d clk_d] [recovering_d inject_d] fbctl_model
atoanalog [recovering_d inject_d] [recovering injectsrc] to_analog
rinject injectsrc inject 1k

* MEMS SOURCES
* About 5 mV differential at the pins: each pin loads its 4 pF source with
* about 17 pF (pad, two Cin at virtual ground, bottom plates).
vsrcp srcp 0 dc 0 sin(0 13.3m 1k)
vsrcn srcn 0 dc 0 sin(0 -13.3m 1k)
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

* The inject latch starts closed, as it is after any ph2, so that phi does not come
* out of the operating point high.
.ic v(xdut.xclkgen.held)=0

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.phi) v(vdda) v(clk) v(sat_ah) v(sat_al) v(sat_bh) v(sat_bl)
shell iverilog -g2012 -P fbctl_cosim.FIRST_COUNT=48 -o fbctl_capture.vvp $ROOT/rtl/fbctl.sv $ROOT/rtl/fbctl_cosim.sv
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which doubles the
* timepoints. xtrtol restores 7. At 7 satdet set decisions with vb up to 28 mV short of
* its trip level in the recovery bench, and here vb stays over 100 mV from every trip
* (design note on sign-off cost).
set xtrtol=7
tran 0.5u 5m 0 5u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let phi = v(xdut.phi)
let supply = v(vdda)
let clock = v(clk)
let ah = v(sat_ah)
let al = v(sat_al)
let bh = v(sat_bh)
let bl = v(sat_bl)
set wr_singlescale
set wr_vecnames
wrdata capture.txt vid vod phi supply clock ah al bh bl
.endc
.end
