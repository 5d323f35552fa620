* MEMS microphone model for one pin: ideal source behind 4 pF, 0.5 pF of pad
* capacitance and a noiseless 100 Gohm to vcm.
.subckt mems pin source vcm
cmems source pin 4p
cpad pin 0 0.5p
rbias pin vcm 100G noisy=0
.ends mems
