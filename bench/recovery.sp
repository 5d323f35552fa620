Denmur saturation recovery: the whole circuit from an output offset beyond a trip level, fbctl with short PERSIST and HOLD
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* common = 0 starts from a differential offset of the outputs, with every gate at its
* settled level. common = 1 starts with both outputs high, held there by the NMOS gates
* sitting past the CMFB's range, the state a supply event leaves.
.param common=0 offset=0.4 cm_offset=0.22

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
* Normal mode. The bench compiles fbctl with PERSIST = 8 and HOLD = 16 into its run
* folder, so entry, every-cycle injection and exit fit in 2.2 ms. The first paced
* injection comes 761 cycles after reset, past the end of the run.
* vb is furthest inside its trip level at the exit and moves back out in normal mode,
* where the outputs keep most of their start offset. The run ends 0.28 ms or more after
* the exit, with vb at least 21 mV inside every trip level. HOLD = 8 left vb 3.6 mV
* further out at tt, more than the 1 mV margin that ss_cold kept at 3 ms with HOLD = 16.
.model fbctl_model d_cosim simulation="ivlng" sim_args=["fbctl_recovery.vvp"]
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
vsrcp srcp 0 0
vsrcn srcn 0 0
xmemsp inp srcp vcm mems
xmemsn inn srcn vcm mems

* FRONT END AND LOADS
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
cloadp outp 0 1p
cloadn outn 0 1p
* fbctl's sat inputs, about one gate each
csat_ah sat_ah 0 2f
csat_al sat_al 0 2f
csat_bh sat_bh 0 2f
csat_bl sat_bl 0 2f

* START
* Each element conducts only in the operating point, as settled_state does. In the
* common-mode start the NMOS gates are servoed until each output stands cm_offset
* above vcm, and the PMOS gates, averaged nodes and ncmfb sit where they would settle.
.subckt recovery_start an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias common=0
ban an 0 i='time > 0 ? 0 : (common > 0.5 ? -1m*(v(outn) - v(vcm) - cm_offset) : 1m*(v(an) - settled(v(vrefn), v(vcm))))'
bbn bn 0 i='time > 0 ? 0 : (common > 0.5 ? -1m*(v(outp) - v(vcm) - cm_offset) : 1m*(v(bn) - settled(v(vrefn), v(vcm))))'
bap ap 0 i='time > 0 ? 0 : 1m*(v(ap) - settled(v(vrefp), v(vcm)))'
bbp bp 0 i='time > 0 ? 0 : 1m*(v(bp) - settled(v(vrefp), v(vcm)))'
bba vba 0 i='time > 0 ? 0 : 1m*(v(vba) - v(outn))'
bbb vbb 0 i='time > 0 ? 0 : 1m*(v(vbb) - v(outp))'
bcm ncmfb 0 i='time > 0 ? 0 : 1m*(v(ncmfb) - v(nbias) - 0.5*(v(outp) + v(outn)) + v(vcm))'
bop outp 0 i='time > 0 || common > 0.5 ? 0 : 1m*(v(outp) - v(vcm) - offset/2)'
bon outn 0 i='time > 0 || common > 0.5 ? 0 : 1m*(v(outn) - v(vcm) + offset/2)'
.ends recovery_start
xstart an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias recovery_start common={common}
.ic v(xdut.xclkgen.held)=0

.control
save v(clk) v(xdut.phi) v(recovering) v(outp) v(outn) v(vba) v(vbb) v(vcm) v(vdda) v(sat_ah) v(sat_al) v(sat_bh) v(sat_bl)
shell iverilog -g2012 -P fbctl_cosim.PERSIST=8 -P fbctl_cosim.HOLD=16 -o fbctl_recovery.vvp $ROOT/rtl/fbctl.sv $ROOT/rtl/fbctl_cosim.sv
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which doubles the
* timepoints. vb crosses a trip level here. At 3 the differential start at ss_cold
* returned one edge early, with satdet clear 3 mV past its trip level, and at 2 every
* decision matched 1 (design note on sign-off cost).
set xtrtol=2
tran 0.5u 2.2m 0 5u
let clock = v(clk)
let phi = v(xdut.phi)
let recover = v(recovering)
let vod = v(outp) - v(outn)
let vocm = 0.5*(v(outp) + v(outn)) - v(vcm)
let vba_cm = v(vba) - v(vcm)
let vbb_cm = v(vbb) - v(vcm)
let supply = v(vdda)
let ah = v(sat_ah)
let al = v(sat_al)
let bh = v(sat_bh)
let bl = v(sat_bl)
set wr_singlescale
set wr_vecnames
wrdata recovery.txt clock phi recover vod vocm vba_cm vbb_cm supply ah al bh bl
.endc
.end
