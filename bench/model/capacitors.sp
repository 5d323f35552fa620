Denmur model: MIM capacitors of the front end at the corner
* Each capacitor is driven by its own source, and its current at 1 kHz gives its value.
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcavg cavg 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
vunit unit 0 dc 0 ac 1
vcs cs 0 dc 0 ac 1
vcavg cavg 0 dc 0 ac 1

.control
ac lin 1 1k 1k
let unit_pf = abs(i(vunit))/(2*pi*1k)*1e12
let cs_ff = abs(i(vcs))/(2*pi*1k)*1e15
let cavg_ff = abs(i(vcavg))/(2*pi*1k)*1e15
echo "unit_pf = $&unit_pf"
echo "cs_ff = $&cs_ff"
echo "cavg_ff = $&cavg_ff"
.endc
.end
