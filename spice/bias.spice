.subckt bias nbias pbias ncas pcas vrefn vrefp vdda vssa

* CORE
* Weak-inversion beta multiplier, Iref = n UT ln(8)/R. The reference ladders are in the same
* poly, so their voltages follow n UT and hardly move with the resistor corner.
* The core and every copy of Iref that feeds a ladder are separate unit instances. A single
* PMOS unit has a threshold sigma of 3.9 mV, which moved a ladder current by 7% at ss_cold.
* Iref comes out near 75 nA at ss_cold, 95 nA at tt and 125 nA at ff_hot.
xmpr1 pr1 pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units in series, long for matching
xmpr2 pr2 pref pr1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr3 pr3 pref pr2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr4 pr4 pref pr3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr5 pr5 pref pr4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr6 pr6 pref pr5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr7 pr7 pref pr6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr8 pref pref pr7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm1 pm1 pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmpr
xmpm2 pm2 pref pm1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm3 pm3 pref pm2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm4 pm4 pref pm3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm5 pm5 pref pm4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm6 pm6 pref pm5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm7 pm7 pref pm6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm8 nref pref pm7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr1 nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units average the diode offset
xmnr2 nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk1 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 8, 16 units
xmnk2 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk3 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk4 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk5 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk6 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk7 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk8 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk9 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk10 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk11 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk12 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk13 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk14 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk15 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnk16 pref nref ncore vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcore1 ncore core1 vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ 750 kohm sets Iref
xrcore2 core1 core2 vssa sky130_fd_pr__res_high_po w=0.35 l=250
xrcore3 core2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=250

* OTA TAIL DIODES
* nbias copies pbias rather than the core, so an offset of xmp2 moves both tails alike and
* leaves the output common mode alone.
xmp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xmnf1 pbias nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnr
xmnf2 pbias nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xmpfa1 fa1 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 by 2 units, unit ratio at half the offset
xmpfa2 nfeed pbias fa1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfb1 fb1 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpfb2 nfeed pbias fb1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt nfeed pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ adds the 7% that a stack loses to a lone unit
xmpg nbias pcas nfeed vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a small drop, holds the feed drains near the pbias level

* NMOS REFERENCES
* A settled gate sits k(vcm - vref) from its reference (k near 0.15). That shift is left
* in the ladders, which keep the OTA tails and inputs out of triode with the gates at their
* settled level and 60 mV either side of it. A fixed pre-distortion would overshoot at
* ss_cold, where vcm comes down to the NMOS gate level.
xmpn1 pn1 pref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmpr
xmpn2 pn2 pref pn1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn3 pn3 pref pn2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn4 pn4 pref pn3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn5 pn5 pref pn4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn6 pn6 pref pn5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn7 pn7 pref pn6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn8 ncas pref pn7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2_1 ncas n2_1 vssa sky130_fd_pr__res_high_po w=0.35 l=610 $ 3.05 Mohm sets the input Vds at this Iref
xrn2_2 n2_1 n2_2 vssa sky130_fd_pr__res_high_po w=0.35 l=610
xrn2_3 n2_2 n2_3 vssa sky130_fd_pr__res_high_po w=0.35 l=610
xrn2_4 n2_3 n2_4 vssa sky130_fd_pr__res_high_po w=0.35 l=610
xrn2_5 n2_4 vrefn vssa sky130_fd_pr__res_high_po w=0.35 l=610
xmrn vrefn vrefn sn vssa sky130_fd_pr__nfet_01v8 w=8.333 l=2 ad=2.417 as=2.417 pd=17.25 ps=17.25 $ one input finger at its own density
xrn1_1 sn n1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=590 $ 2.95 Mohm sets the tail Vds at this Iref
xrn1_2 n1_1 n1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrn1_3 n1_2 n1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrn1_4 n1_3 n1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrn1_5 n1_4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=590

* PMOS REFERENCES
* The sink repeats the K branch with its resistor, so its current is Iref itself and not a
* copy of the weak-inversion diode xmnr.
xrp1_1 vdda p1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=600 $ 3.0 Mohm sets the tail Vds at this Iref
xrp1_2 p1_1 p1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=600
xrp1_3 p1_2 p1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=600
xrp1_4 p1_3 p1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=600
xrp1_5 p1_4 sp vssa sky130_fd_pr__res_high_po w=0.35 l=600
xmrp vrefp vrefp sp vdda sky130_fd_pr__pfet_01v8_lvt w=8.333 l=2 ad=2.417 as=2.417 pd=17.25 ps=17.25 $ one input finger at its own density
xrp2_1 vrefp p2_1 vssa sky130_fd_pr__res_high_po w=0.35 l=590 $ 2.95 Mohm sets the input Vds at this Iref
xrp2_2 p2_1 p2_2 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrp2_3 p2_2 p2_3 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrp2_4 p2_3 p2_4 vssa sky130_fd_pr__res_high_po w=0.35 l=590
xrp2_5 p2_4 pcas vssa sky130_fd_pr__res_high_po w=0.35 l=590
xmnp1 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnk
xmnp2 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp3 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp4 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp5 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp6 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp7 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp8 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp9 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp10 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp11 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp12 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp13 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp14 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp15 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp16 pcas nref snp vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnp1 snp np1 vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ matches xrcore
xrnp2 np1 np2 vssa sky130_fd_pr__res_high_po w=0.35 l=250
xrnp3 np2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=250

* DECOUPLING
xcrefn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xcrefp vrefp vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* START-UP
* xmsu pulls pref down while the core is dead. Its gate wake is pulled up by a weak stack with
* its gates on ncas and pulled down by a copy of Iref. With the core dead ncas is at vssa and
* the stack wins. Once the core runs ncas is near 1.1 V, the regular-threshold stack is in
* weak inversion at 2 nA or less, and the copy holds wake within a millivolt of vssa.
xmsu pref wake vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the start-up current
xmsp1 wake1 ncas vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 in series, weak once the core runs
xmsp2 wake2 ncas wake1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp3 wake ncas wake2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsm1 wake nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmnr, sinks Iref
xmsm2 wake nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRING
* Estimated wire loads and MIM bottom-plate parasitics; the layout extraction will replace them.
* The crefn bottom plate sits on vssa and needs none.
cwnbias nbias vssa 20f
cwpbias pbias vssa 20f
cwncas ncas vssa 10f
cwpcas pcas vssa 10f
cwvrefn vrefn vssa 10f
cwvrefp vrefp vssa 10f
cwsn sn vssa 10f
cwsp sp vssa 10f
cwpref pref vssa 20f
cwnref nref vssa 20f
cwnfeed nfeed vssa 5f
cwwake wake vssa 5f
cwsnp snp vssa 10f
cbrefp vdda vssa 50f $ crefp bottom plate
.ends bias
