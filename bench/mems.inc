.subckt mems pin source vcm
cmems source pin 4p
cpad pin 0 0.5p
rbias pin vcm 100G noisy=0
.ends mems
