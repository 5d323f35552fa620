OTA block bench, differential loop gain with the loop broken at the gate nodes
.include ../spice/bias.spice
.param kcp=0.15 $ saf top-plate share Cp/(Cc + Cp)

* SUPPLIES
vsup vdda 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 10k noisy=0
xbias nbias pbias ncas pcas vrefn vrefp vdda 0 bias

* DRIVEN OTA
* Its gates are driven through 1 F, and its outputs carry the real load: 1 pF, the
* cmfb and saf estimate, and the two Cf into the gate nodes of the second OTA.
xdrv an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda 0 ota
vtest dtest 0 dc 0 ac 1
etesta dra 0 dtest 0 0.5
etestb drb 0 dtest 0 -0.5
can dra an 1
cap dra ap 1
cbn drb bn 1
cbp drb bp 1
cloadp outp 0 1p
cloadn outn 0 1p
cextp outp 0 0.2p $ cmfb and saf load estimate
cextn outn 0 0.2p

* GATE NODES
* The second OTA gives the gate nodes their own device and wiring capacitance. Each
* node has Cin to its pin and Cf from the driven output of its side, in the 1 pF MIM
* unit of the front end with the top plate on the gate node.
xgate gan gap gbn gbp goutp goutn gncmfb nbias pbias ncas pcas vdda 0 ota
rsp vcm inp 1k noisy=0
rsn vcm inn 1k noisy=0
xcinan gan inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=8
xcinap gap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=8
xcinbn gbn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=8
xcinbp gbp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=8
xcfan gan outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfap gap outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfbn gbn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcfbp gbp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cgoutp goutp 0 1p
cgoutn goutn 0 1p

* DC LOOPS
* Bench only. Each gate node sits at its settled injection level through 1 TH, open at
* audio frequencies, and ncmfb follows the output common mode the same way.
ban ean 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(outn) - v(vcm)
bap eap 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(outn) - v(vcm)
bbn ebn 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(outp) - v(vcm)
bbp ebp 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(outp) - v(vcm)
lan ean an 1T
lap eap ap 1T
lbn ebn bn 1T
lbp ebp bp 1T
bcm ecm 0 v = v(nbias) + (v(outp)+v(outn))/2 - v(vcm)
lcm ecm ncmfb 1T
bgan egan 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(goutn) - v(vcm)
bgap egap 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(goutn) - v(vcm)
bgbn egbn 0 v = v(vrefn) + kcp*(v(vcm)-v(vrefn)) + v(goutp) - v(vcm)
bgbp egbp 0 v = v(vrefp) + kcp*(v(vcm)-v(vrefp)) + v(goutp) - v(vcm)
lgan egan gan 1T
lgap egap gap 1T
lgbn egbn gbn 1T
lgbp egbp gbp 1T
bgcm egcm 0 v = v(nbias) + (v(goutp)+v(goutn))/2 - v(vcm)
lgcm egcm gncmfb 1T

.control
op
ac dec 20 10 100meg

* LOOP GAIN
* The return is the mean of the NMOS and PMOS gate nodes, side a less side b.
let loop = ((v(gan) + v(gap)) - (v(gbn) + v(gbp)))/2
let loop_db = db(loop)
meas ac loop_gain_1k_db find loop_db at=1k
meas ac crossover when loop_db=0 fall=1
let loop_crossover_khz = crossover/1e3
print loop_crossover_khz
.endc
.end
