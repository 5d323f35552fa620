.subckt cmfb outp outn ncmfb vcm nbias ph1 ph1b ph2 ph2b vdda vssa

* SENSING CAPACITORS
xc1p ncmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, outputs to ncmfb
xc1n ncmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, outputs to ncmfb

* SWITCHED CAPACITORS
* C2 sits across output and ncmfb in ph1 and is refreshed to (vcm, nbias) in ph2.
* ph1 is the static phase of the hold-state benches, so their ac and stab runs
* see the full sensing capacitance C1 + C2 and the larger common-mode loop gain.
xc2p topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, error falls to 2/3 each cycle
xc2n topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, error falls to 2/3 each cycle

* PHASE 1 SWITCHES
xs1p_out botp outp ph1 ph1b vdda vssa cmfb_switch
xs1p_top topp ncmfb ph1 ph1b vdda vssa cmfb_switch
xs1n_out botn outn ph1 ph1b vdda vssa cmfb_switch
xs1n_top topn ncmfb ph1 ph1b vdda vssa cmfb_switch

* PHASE 2 SWITCHES
xs2p_ref botp vcm ph2 ph2b vdda vssa cmfb_switch
xs2p_top topp nbias ph2 ph2b vdda vssa cmfb_switch
xs2n_ref botn vcm ph2 ph2b vdda vssa cmfb_switch
xs2n_top topn nbias ph2 ph2b vdda vssa cmfb_switch
.ends cmfb

.subckt cmfb_switch a b on onb vdda vssa
xn a on b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a 31 us phase needs no more
xp a onb b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels part of the n charge
.ends cmfb_switch
