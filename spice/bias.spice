.subckt bias nbias pbias ncas pcas vrefn vrefp vdda vssa

* CORE
* Weak-inversion beta multiplier, Iref = n UT ln(8)/R. The reference ladders are in the same
* poly, so their voltages follow n UT and hardly move with the resistor corner.
xmp1 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xmp2 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xmn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xmn2 pbias nbias ncore vssa sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ K = 8 units
xrcore1 ncore core1 vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ 750 kohm sets Iref
xrcore2 core1 core2 vssa sky130_fd_pr__res_high_po w=0.35 l=250
xrcore3 core2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=250

* NMOS REFERENCES
* A settled gate sits k(vcm - vref) from its reference (k near 0.15). That shift is left
* in the ladders, which keep the OTA tails and inputs out of triode with the gates at their
* settled level and 60 mV either side of it. A fixed pre-distortion would overshoot at
* ss_cold, where vcm comes down to the NMOS gate level.
xmpn ncas pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror
xrn2_1 ncas n2_1 vssa sky130_fd_pr__res_high_po w=0.35 l=550 $ 2.75 Mohm sets the input Vds
xrn2_2 n2_1 n2_2 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrn2_3 n2_2 n2_3 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrn2_4 n2_3 n2_4 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrn2_5 n2_4 vrefn vssa sky130_fd_pr__res_high_po w=0.35 l=550
xmrn vrefn vrefn sn vssa sky130_fd_pr__nfet_01v8 w=8.333 l=2 ad=2.417 as=2.417 pd=17.25 ps=17.25 $ one input finger at its own density
xrn1_1 sn n1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=500 $ 2.5 Mohm sets the tail Vds
xrn1_2 n1_1 n1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrn1_3 n1_2 n1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrn1_4 n1_3 n1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrn1_5 n1_4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=500

* PMOS REFERENCES
xrp1_1 vdda p1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=500 $ 2.5 Mohm sets the tail Vds
xrp1_2 p1_1 p1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrp1_3 p1_2 p1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrp1_4 p1_3 p1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=500
xrp1_5 p1_4 sp vssa sky130_fd_pr__res_high_po w=0.35 l=500
xmrp vrefp vrefp sp vdda sky130_fd_pr__pfet_01v8_lvt w=8.333 l=2 ad=2.417 as=2.417 pd=17.25 ps=17.25 $ one input finger at its own density
xrp2_1 vrefp p2_1 vssa sky130_fd_pr__res_high_po w=0.35 l=550 $ 2.75 Mohm sets the input Vds
xrp2_2 p2_1 p2_2 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrp2_3 p2_2 p2_3 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrp2_4 p2_3 p2_4 vssa sky130_fd_pr__res_high_po w=0.35 l=550
xrp2_5 p2_4 pcas vssa sky130_fd_pr__res_high_po w=0.35 l=550
xmnp pcas nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror

* DECOUPLING
xcrefn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xcrefp vrefp vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* START-UP
* kick follows vdda through its MIM at power-up and pulls pbias down until Iref flows.
xcst kick vdda sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
xmpd kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror releases kick
xms pbias kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit the kick current

* WIRING
* Estimated wire loads and MIM bottom-plate parasitics; the layout extraction will replace them.
* The crefn bottom plate sits on vssa and needs none.
cwnbias nbias vssa 20f
cwpbias pbias vssa 20f
cwncas ncas vssa 10f
cwpcas pcas vssa 10f
cwvrefn vrefn vssa 10f
cwvrefp vrefp vssa 10f
cwkick kick vssa 5f
cwsn sn vssa 10f
cwsp sp vssa 10f
cbrefp vdda vssa 50f $ crefp bottom plate
cbst vdda vssa 5f $ cst bottom plate
.ends bias
