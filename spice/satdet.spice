.subckt satdet vba vbb vcm ph1 ph1b ph2 ph2b sat_ah sat_al sat_bh sat_bl vdda vssa

* HIGH REFERENCE
* refh rests at vcm in ph1. Its plate rises by vdda when ph1 falls, after the
* reset switch has opened, so refh stands at vcm + vdda Ct / Ctotal in ph2.
Xrhn vcm ph1 refh vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um holds the float through ph2 at ff_hot
Xrhp vcm ph1b refh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the NMOS charge
Xtrh refh plateh sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ Ct, one unit
Xcrh refh vssa sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=9 $ nine units, Ctotal near Cavg + Cs
Xdhp plateh ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 45 fF plate in a few ns
Xdhn plateh ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* LOW REFERENCE
Xrln vcm ph1 refl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xrhn
Xrlp vcm ph1b refl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xrhp
Xtrl refl platel sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ Ct, one unit
Xcrl refl vssa sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 m=9 $ nine units
Xdlp platel ph1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xdhp
Xdln platel ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xdhn

* EVALUATE CLOCK
* hold rises before eval falls, so the set and clear gates are shut before the
* comparators reset. The reset lifts x before its source node and can pull the
* other x low for a moment, which once cleared a held decision.
Xe1p phase2 ph2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate on ph2b
Xe1n phase2 ph2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xe2p hold phase2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 30 fF of gate inputs
Xe2n hold phase2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as Xe2p
Xe3p eval hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 40 fF of tail, reset and copy gates in a few ns
Xe3n eval hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as Xe3p

* DECISIONS
Xah vba refh eval hold sat_ah vdda vssa satdet_compare
Xal refl vba eval hold sat_al vdda vssa satdet_compare
Xbh vbb refh eval hold sat_bh vdda vssa satdet_compare
Xbl refl vbb eval hold sat_bl vdda vssa satdet_compare

* PARASITICS
* Estimated wire loads and the Ct bottom plates at 5 %, to be replaced by the
* layout extraction.
Cwrefh refh vssa 2f
Cwrefl refl vssa 2f
Cbph plateh vssa 2.5f
Cbpl platel vssa 2.5f
Cwvba vba vssa 1f
Cwvbb vbb vssa 1f
Cweval eval vssa 2f
Cwhold hold vssa 2f
.ends satdet

* q holds the last decision, high when inp was above inn.
.subckt satdet_compare inp inn eval hold q vdda vssa

* INPUT PAIR
Xtail tail eval vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 um keeps the start of integration gentle
Xinp dp inp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um2, 10 mV sigma against 4 fF of gate
Xinn dn inn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xinp

* KICKBACK CANCELLATION
* Each input also drives a copy of its device with source and drain on eval.
* The copy gives up its channel as eval rises while the input device forms
* its own, so a decision leaves the input charge where it was.
Xdmp eval inp eval vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xinp
Xdmn eval inn eval vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xinn

* REGENERATION
Xlnp xp xn dp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlnn xn xp dn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlpp xp xn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlpn xn xp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* RESET
Xrxp xp eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrxn xn eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrdp dp eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision
Xrdn dn eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision
Xrt tail eval vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a floating tail drifted from cycle to cycle

* SET AND CLEAR
* NOR gates with hold, so xp and xn see the same load whatever the latch
* holds. A latch gate on xp itself loads it by state, and that tilted the race
* by 1 mV towards the other decision at ff_hot.
Xspa smid xp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xspb set hold smid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xsna set xp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xsnb set hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xcpa cmid xn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xcpb clear hold cmid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xcna clear xn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xcnb clear hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* HOLD
Xholdq q clear qb vdda vssa satdet_nor2
Xholdqb qb set q vdda vssa satdet_nor2

* PARASITICS
Cwtail tail vssa 0.3f
Cwdp dp vssa 0.3f
Cwdn dn vssa 0.3f
Cwxp xp vssa 0.5f
Cwxn xn vssa 0.5f
Cwq q vssa 1f
.ends satdet_compare

.subckt satdet_nor2 y a b vdda vssa
Xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked
Xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends satdet_nor2
