.subckt ota an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda vssa

* PMOS TAIL
xmtp tp pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=12 ad=3.48 as=4.64 pd=27.48 ps=36.64 $ 12 bias units, 1.2 uA

* SIDE A
xmpa xpa ap tp vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=6 ad=14.5 as=7.25 pd=103.44 ps=51.72 $ 100 um2 for 1/f noise
xmpca outn pcas xpa vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short for a high cascode pole
xmnca outn ncas xna vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short for a high cascode pole
xmna xna an tn vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=6 ad=14.5 as=7.25 pd=103.44 ps=51.72 $ 100 um2 for 1/f noise

* SIDE B
xmpb xpb bp tp vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=6 ad=14.5 as=7.25 pd=103.44 ps=51.72 $ 100 um2 for 1/f noise
xmpcb outp pcas xpb vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short for a high cascode pole
xmncb outp ncas xnb vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ short for a high cascode pole
xmnb xnb bn tn vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=6 ad=14.5 as=7.25 pd=103.44 ps=51.72 $ 100 um2 for 1/f noise

* NMOS TAIL
* Every mirror is built from the bias unit finger (w=2, l=4). A single wide finger runs
* several percent stronger through the narrow-width effect.
xmtn tn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=4 nf=9 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ 9 units, fixed 3/4
xmtc tn ncmfb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 3 units, CMFB 1/4

.ends ota
