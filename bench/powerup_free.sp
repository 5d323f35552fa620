Denmur power-up in normal mode with saturation recovery and no test_mode hold: supplies ramp from 0 and the gate nodes start wherever the ramp leaves them
.include ../spice/afe.spice
.include mems.inc

* satdet's decisions are read right only with Gear integration (design note on the
* saturation detector).
.option method=gear

* SUPPLIES AND REFERENCES
vdda vdda 0 pwl(0 0 100u {vdd})
vdig vdig 0 pwl(0 0 100u {vdig})
vcmsrc vcmsrc 0 pwl(0 0 100u {vdd/2})
rcm vcmsrc vcm 10k

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 120u 5n 5n 31.245u 62.5u)
rclk clksrc clk 1k

* CONTROLLER
* Normal mode. The bench compiles fbctl with short PERSIST and HOLD into its run folder,
* so that the entry, the return of both outputs and the exit fit in a few tens of ms.
* The product's timing (PERSIST 400, HOLD 2048) is left to the model. Recovery is logic
* acting, so fbctl stays in d_cosim. The first paced injection comes 761 cycles after
* reset, not counting the recovery, past the end of the run.
.model fbctl_model d_cosim simulation="ivlng" sim_args=["fbctl_powerup.vvp"]
* A single threshold: a band between in_low and in_high gives fbctl an unknown clk
* level, and 0 to x to 1 counts as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=5n t_fall=5n
* test_mode stays low. rst_n is released after the ramp.
vrst rstsrc 0 pwl(0 0 110u 0 110.005u {vdig})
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

.control
save v(outp) v(outn) v(an) v(ap) v(bn) v(bp) v(vrefn) v(vrefp) v(vcm) v(inp) v(inn) v(recovering)
* PERSIST = 16 (1 ms) is long against the averaging pole of vb (0.56 ms). vb charges
* from below vcm once the clock starts and sets the low decisions for a few cycles,
* which must not start recovery.
* HOLD = 256 (16 ms) is long against the return of the outputs. Injection in every
* cycle pulls vb toward vcm, so the decisions clear 1 to 4 ms after the entry with the
* outputs still well outside, and HOLD counts from there. The outputs then return with
* a common-mode time constant of about 3 ms and end near their settled level. The gates
* are still far from theirs, whose time constant in test mode is 20 to 30 ms.
shell iverilog -g2012 -P fbctl_cosim.PERSIST=16 -P fbctl_cosim.HOLD=256 -o fbctl_powerup.vvp $ROOT/rtl/fbctl.sv $ROOT/rtl/fbctl_cosim.sv
* The deck keeps the trtol of 1 that ngspice forces with an XSPICE device, and sets no
* xtrtol. vb rises through a trip level here, and at xtrtol 3 the entry at ss_cold came
* three cycles earlier than at 1.
tran 0.5u 40m 0 2u
rusage all > rusage.txt
set wr_singlescale
set wr_vecnames
let recover = v(recovering)
wrdata powerup.txt outp outn an ap bn bp vrefn vrefp vcm inp inn recover
.endc
.end
