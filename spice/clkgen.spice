.subckt clkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa

* CLOCK INPUT
Xclkin clk clkb vdda vssa clkgen_inv
Xclkbuf clkb clkd vdda vssa clkgen_inv

* PHASE 1 CHAIN
Xnora clkb ph2 na vdda vssa clkgen_nor2
Xdlya na da vdda vssa clkgen_delay
Xsqa da ea vdda vssa clkgen_square
Xa1 ea a1 vdda vssa clkgen_inv
Xa2 a1 a2 vdda vssa clkgen_lag
Xa3 a2 a3 vdda vssa clkgen_square
Xa4 a3 a4 vdda vssa clkgen_inv
Xdrv1b a4 ph1b vdda vssa clkgen_driver
Xdrv1 ph1b ph1 vdda vssa clkgen_driver

* PHASE 2 CHAIN
Xnorb clkd ph1 nb vdda vssa clkgen_nor2
Xdlyb nb db vdda vssa clkgen_delay
Xsqb db eb vdda vssa clkgen_square
Xb1 eb b1 vdda vssa clkgen_inv
Xb2 b1 b2 vdda vssa clkgen_lag
Xb3 b2 b3 vdda vssa clkgen_square
Xb4 b3 b4 vdda vssa clkgen_inv
Xdrv2b b4 ph2b vdda vssa clkgen_driver
Xdrv2 ph2b ph2 vdda vssa clkgen_driver

* INJECT LATCH
* Opened by ea and a1, which lead ph1 and close before eb can rise.
Xlatch inject ea a1 held vdda vssa clkgen_latch

* INJECT PHASE
* phi is taken from eb, ahead of the ph2 drivers, so the inject switches open
* before the bottom-plate switches of the saf.
Xnandi eb held phib vdda vssa clkgen_nand2
Xdrvi phib phi vdda vssa clkgen_inv

* WIRE LOADS
* Estimated wire loads, to be replaced by the layout extraction. The delay
* MIM bottom plates sit on vssa.
Cw1 clkb vssa 0.5f
Cw2 clkd vssa 1f
Cw3 na vssa 0.5f
Cw4 nb vssa 0.5f
Cw5 ea vssa 1f
Cw6 eb vssa 1f
Cw7 a1 vssa 1f
Cw8 b1 vssa 0.5f
Cw9 a3 vssa 0.5f
Cw10 b3 vssa 0.5f
Cw11 a4 vssa 0.5f
Cw12 b4 vssa 0.5f
Cw13 held vssa 0.5f
Cw14 ph1 vssa 3f
Cw15 ph1b vssa 3f
Cw16 ph2 vssa 3f
Cw17 ph2b vssa 3f
Cw18 phi vssa 2f
Cw19 phib vssa 2f
.ends clkgen

* The logic runs at 0.3 um, which cuts its leakage at ff_hot about
* tenfold against minimum length.
.subckt clkgen_inv a y vdda vssa
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for a centred trip
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends clkgen_inv

* Holds each phase on for a few ns after phi has fallen.
.subckt clkgen_lag a y vdda vssa
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast turn-on
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 ns phi lead at ff_hot with Cl
Xcl y vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF lag load
.ends clkgen_lag

.subckt clkgen_driver a y vdda vssa
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 30 fF of switch gates
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.3 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 30 fF of switch gates
.ends clkgen_driver

.subckt clkgen_nor2 a b y vdda vssa
Xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum width, stacked
Xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum width, stacked
Xna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends clkgen_nor2

.subckt clkgen_nand2 a b y vdda vssa
Xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum width
Xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum width
Xna y a mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, stacked
Xnb mid b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, stacked
.ends clkgen_nand2

* The pull-down is slow and the pull-up fast, so only the turn-on of a phase
* is delayed.
.subckt clkgen_delay a y vdda vssa
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 ns gap at ff_hot with Cd
Xcd y vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF delay load
.ends clkgen_delay

* Long channels hold the crowbar current down while the delay node ramps.
.subckt clkgen_square a y vdda vssa
Xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ crowbar limit
Xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ crowbar limit
.ends clkgen_square

.subckt clkgen_latch d en enb q vdda vssa
* INPUT CLOCKED INVERTER
Xpi1 pi d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xpi2 x enb pi vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xni2 x en ni vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xni1 ni d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* KEEPER
Xpk1 pk q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xpk2 x en pk vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnk2 x enb nk vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xnk1 nk q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* OUTPUT
Xpo q x vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ centred trip
Xno q x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends clkgen_latch
