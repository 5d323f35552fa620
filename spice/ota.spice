.subckt ota an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda vssa

* PMOS TAIL
xmtp tp pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 12 bias units, 1.2 uA

* SIDE A
xmpa xpa ap tp vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99 $ 100 um2 for 1/f noise
xmpca outn pcas xpa vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for a high cascode pole
xmnca outn ncas xna vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for a high cascode pole
xmna xna an tn vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99 $ 100 um2 for 1/f noise

* SIDE B
xmpb xpb bp tp vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99 $ 100 um2 for 1/f noise
xmpcb outp pcas xpb vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for a high cascode pole
xmncb outp ncas xnb vssa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for a high cascode pole
xmnb xnb bn tn vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.99 $ 100 um2 for 1/f noise

* NMOS TAIL
* Every mirror is built from the bias unit finger (w=2, l=4). A single wide finger runs
* several percent stronger through the narrow-width effect.
xmtn tn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=4 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 units, fixed 3/4
xmtc tn ncmfb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units, CMFB 1/4

* WIRING
* Estimated wire loads; the layout extraction will replace them.
cwan an vssa 20f
cwap ap vssa 20f
cwbn bn vssa 20f
cwbp bp vssa 20f
cwoutp outp vssa 10f
cwoutn outn vssa 10f
cwtp tp vssa 10f
cwtn tn vssa 10f
cwxpa xpa vssa 5f
cwxpb xpb vssa 5f
cwxna xna vssa 5f
cwxnb xnb vssa 5f
.ends ota
