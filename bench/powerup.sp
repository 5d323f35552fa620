Denmur power-up in test mode: supplies ramp from 0 and the gate nodes start wherever the ramp leaves them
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
* test_mode stays high, so once rst_n is released fbctl holds inject high from the first
* rising clk edge (120 us) and no logic acts in the run. A source with fbctl's bridge
* levels and 5 ns edge takes its place, because d_cosim and its bridges double the
* timepoints of the run. satdet's decisions go nowhere but their load.
vinject injectsrc 0 pwl(0 0 120.0035u 0 120.0085u {vdig})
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
save v(outp) v(outn) v(an) v(ap) v(bn) v(bp) v(vrefn) v(vrefp) v(vcm) v(inp) v(inn)
tran 0.5u 150m 0 2u
rusage all > rusage.txt
set wr_singlescale
set wr_vecnames
wrdata powerup.txt outp outn an ap bn bp vrefn vrefp vcm inp inn
.endc
.end
