Denmur noise: input-referred noise 20 Hz to 10 kHz, .noise estimate in the hold state
.include ../spice/afe.spice
.include hold.inc
.include mems.inc

* Plain Newton fails at each of the three operating points (ac and both noise runs) after
* its 1000 iterations (itl1), so the deck starts with gmin stepping.
.option noopiter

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

* AMPLIFIER NOISE
* Pins driven through a noiseless 1 kohm each.
vin srcp 0 dc {vdd/2} ac 1
vref srcn 0 dc {vdd/2}
rsrcp srcp inp 1k noisy=0
rsrcn srcn inn 1k noisy=0
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
* DC closure of the hold state through 1 TH inductors (bench artifice, open at audio)
xhold an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias hold_state
cloadp outp 0 1p
cloadn outn 0 1p

* MEMS-REFERRED NOISE
* A second front end with the MEMS model on each pin, for the datasheet.
vmems msrcp 0 dc 0 ac 1
xmemsp minp msrcp vcm mems
xmemsn minn 0 vcm mems
xmdut minp minn moutp moutn vcm clk inject mvba mvbb man map mbn mbp mncmfb mnbias mvrefn mvrefp msat_ah msat_al msat_bh msat_bl vdda 0 afe_core
* DC closure of the hold state through 1 TH inductors (bench artifice, open at audio)
xmhold man map mbn mbp mvba mvbb mncmfb moutp moutn vcm mvrefn mvrefp mnbias hold_state
cmloadp moutp 0 1p
cmloadn moutn 0 1p

.control
ac lin 1 1k 1k
let pin_gain = mag(v(outp, outn)/v(inp, inn))
let mems_gain = mag(v(moutp, moutn))
noise v(outp, outn) vin dec 20 20 10k
setplot noise1
let irn_density = onoise_spectrum/ac1.pin_gain
set wr_singlescale
set wr_vecnames
wrdata noise.txt irn_density
setplot noise2
let pin_irn_uvrms = onoise_total/ac1.pin_gain*1e6
echo "irn_uvrms = $&pin_irn_uvrms"
noise v(moutp, moutn) vmems dec 20 20 10k
setplot noise4
let mems_irn_uvrms = onoise_total/ac1.mems_gain*1e6
echo "irn_mems_uvrms = $&mems_irn_uvrms"
.endc
.end
