Denmur capture: 1 kHz tone through the whole circuit, feedback clocked, normal mode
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
* Normal mode. The bench compiles fbctl with a first count of 48 cycles into its
* run folder, so one injection falls near 3 ms, inside the gain window.
.model fbctl_model d_cosim simulation="ivlng" sim_args=["fbctl_capture.vvp"]
* A single threshold: a band between in_low and in_high gives fbctl an unknown clk
* level, and 0 to x to 1 counts as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=5n t_fall=5n
vrst rstsrc 0 pwl(0 0 10u 0 10.005u {vdig})
vtest testsrc 0 0
atologic [testsrc rstsrc clk] [test_d rst_d clk_d] to_logic
actl [test_d rst_d clk_d] [inject_d] fbctl_model
atoanalog [inject_d] [injectsrc] to_analog
rinject injectsrc inject 1k

* MEMS SOURCES
* About 5 mV differential at the pins: each pin loads its 4 pF source with
* about 17 pF (pad, two Cin at virtual ground, bottom plates).
vsrcp srcp 0 dc 0 sin(0 13.3m 1k)
vsrcn srcn 0 dc 0 sin(0 -13.3m 1k)
xmemsp inp srcp vcm mems
xmemsn inn srcn vcm mems

* FRONT END AND LOADS
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp vdda 0 afe_core
* Settled start: holds the gate, averaged and ncmfb nodes in the operating point only
xsettle an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias settled_state
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.phi) v(vdda)
shell iverilog -g2012 -P fbctl_cosim.FIRST_COUNT=48 -o fbctl_capture.vvp $ROOT/rtl/fbctl.sv $ROOT/rtl/fbctl_cosim.sv
tran 0.5u 5m 0 2u
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let phi = v(xdut.phi)
let supply = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata capture.txt vid vod phi supply
.endc
.end
