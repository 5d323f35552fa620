.subckt saf outp outn vba vbb an ap bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib phref phrefb vdda vssa

* SIDE A
Xsidea outn vba an ap vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib phref phrefb vdda vssa saf_side

* SIDE B
Xsideb outp vbb bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib phref phrefb vdda vssa saf_side
.ends saf

.subckt saf_side out vb gn gp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib phref phrefb vdda vssa

* SAMPLE
Xsn out ph1 sample vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, Cs settles in ns
Xsp out ph1b sample vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xcs sample vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cs 50 fF

* AVERAGE
Xan sample ph2 vb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xap sample ph2b vb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xcavg vb vssa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ Cavg 400 fF

* NMOS GATE INJECTION
Xcn vb ph1 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, top diffusion shared with Xin
Xcpn vb ph1b topn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xccn topn botn sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ Cc 10 fF
Xbcn vcm ph1 botn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbcpn vcm ph1b botn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* phref must open after phi, so that the inject switch opens while its bottom
* plate is still held.
Xbrn vrefn phref botn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbrpn vrefn phrefb botn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes vrefn near mid-rail
Xin gn phi topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum channel charge and drain
* A p+ diffusion with its gate tied to the node balances the n+ leakage of Xin
* at 70 C. A PMOS switch here would add GIDL, because its gate sits at vdda.
* Its source gets a token area, because with as and ps both zero the junction
* model falls back to a fixed 10 fA at any temperature.
Xkn gn gn gn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=1e-4 pd=1.42 ps=0 $ matches Xin drain leakage, no source diffusion

* PMOS GATE INJECTION
Xcp vb ph1 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, top diffusion shared with Xipn
Xcpp vb ph1b topp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, top diffusion shared with Xip
Xccp topp botp sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ Cc 10 fF
Xbcp vcm ph1 botp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbcpp vcm ph1b botp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbrp vrefp phrefb botp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xbrnp vrefp phref botp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes vrefp near mid-rail
* The n+ drain of Xipn balances the p+ leakage of Xip at 70 C.
Xip gp phib topp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ 0.3 um stops subthreshold leakage when hot
Xipn gp phi topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum drain

* PARASITICS
* Estimated wire loads and MIM bottom-plate capacitance, to be replaced by
* the layout extraction. The Cs and Cavg bottom plates sit on vssa.
Cwout out vssa 0.5f
Cwsample sample vssa 0.3f
Cwvb vb vssa 1.5f
Cwtopn topn vssa 0.2f
Cwtopp topp vssa 0.2f
Cwbotn botn vssa 0.2f
Cwbotp botp vssa 0.2f
Cbpn botn vssa 0.4f
Cbpp botp vssa 0.4f
Cwgn gn vssa 0.3f
Cwgp gp vssa 0.3f
Cwph1 ph1 vssa 1.5f
Cwph1b ph1b vssa 1.5f
Cwph2 ph2 vssa 0.5f
Cwph2b ph2b vssa 0.5f
Cwphref phref vssa 0.5f
Cwphrefb phrefb vssa 0.5f
Cwphi phi vssa 0.5f
Cwphib phib vssa 0.5f
.ends saf_side
