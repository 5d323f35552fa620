# Saturation detector

The detector compares each averaged node, vba and vbb, with vcm plus and minus a trip level once a cycle, four decisions in all, and holds each decision for the controller until the next one. The trip level is set by a capacitor ratio, so it follows vdda, and the block draws no static current.

## Ports

| Port | Dir | Description |
|---|---|---|
| vba, vbb | in | averaged nodes of the saf, each on a comparator gate of two decisions |
| vcm | in | output common-mode reference, on which the two reference nodes rest in ph1 |
| ph1, ph1b | in | from clkgen, reset the reference nodes and move their plates |
| ph2, ph2b | in | from clkgen, ph2b times the decisions (ph2 is not used) |
| sat_ah, sat_al | out | vba - vcm above the trip level, below minus the trip level |
| sat_bh, sat_bl | out | the same for vbb |
| vdda, vssa | supply | analog supply and ground, between which the outputs swing |

## Circuit

Two reference nodes serve the four comparators: refh for sat_ah and sat_bh, refl for sat_al and sat_bl. Each node carries ten equal cap_mim_m3_1 units of 4.6 um square (42 fF each), one as Ct to a plate and nine to vssa. In ph1 a transmission gate of 0.5 um length holds the node at vcm while its plate sits at one rail. When ph1 falls, after the gate has opened, an inverter moves the plate to the other rail, so in ph2

    refh = vcm + vdda Ct / Ctotal        refl = vcm - vdda Ct / Ctotal

Ctotal is the ten units plus about 12 fF of gates, junctions and wiring, which gives a ratio of 0.097, or vdda/10.3. Equal units keep the ratio free of the MIM edge term, and the bottom plates of Ct (estimated at 5 % with their wiring) hang on the plate drivers, where they do not enter the ratio. Ctotal is close to the capacitance of an averaged node in ph2 (Cavg and Cs), so any charge common to both comparator inputs moves both alike.

Each decision is a StrongARM comparator with NMOS inputs of 1 um by 0.5 um, a tail of 0.42 um by 1 um and minimum regeneration devices at 0.3 um. All five internal nodes, the tail included, are pulled to vdda in reset. Its xp and xn outputs reach a NOR set-reset latch through NOR gates that also take hold, and the latch output is the flag. A high decision has vb on the positive input and refh on the negative one. A low decision has refl on the positive input and vb on the negative one.

Each input also drives a copy of its input device with source and drain on eval. In reset the copy is inverted and the input device is off. In evaluation the input device conducts and its source and drain fall to 0 while those of the copy rise to vdda. The charge on each input is then the same before and after a decision, and each averaged node sees a steady capacitance instead of a charge pulled at every decision.

Three inverters on ph2b give phase2, hold and eval in that order. At the start of ph2 hold falls and eval rises, and the comparators resolve within a few ns of eval. At the rising clock edge ph2 stays high for a few ns, so the flags are steady when the controller samples them. Then hold rises and shuts the latch inputs before eval falls and resets the comparators. The final inverter has 1 um length, which gives eval an edge of a few ns.

The block adds one inverter input to each of ph1, ph1b and ph2b and two gates of 0.42 um by 0.5 um to each of ph1 and ph1b. All logic is at 0.3 um or longer.

## Figures at the corners

From `signoff sim signoff/denmur.toml satdet --corner tt,ss_cold,ff_hot --samples 0`, schematic of satdet and clkgen. Trip levels are vb - vcm in mV. The up and down readings of one decision are the first levels at which it set and cleared on ramps of 1 mV a cycle, and the trip lies between them.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip_ah_up_mv | 174.29 | 157.62 | 190.13 |
| trip_ah_down_mv | 173.29 | 156.62 | 189.13 |
| trip_al_down_mv | -176.73 | -160.28 | -192.97 |
| trip_al_up_mv | -175.73 | -159.28 | -191.96 |
| trip_bh_up_mv | 174.29 | 157.62 | 190.13 |
| trip_bh_down_mv | 173.29 | 156.62 | 189.13 |
| trip_bl_down_mv | -176.73 | -160.28 | -192.97 |
| trip_bl_up_mv | -174.73 | -159.28 | -191.96 |
| trip_min_mv | 173.29 | 156.62 | 189.13 |
| trip_max_mv | 176.73 | 160.28 | 192.97 |
| detector_nw | 14.9 | 10.9 | 18.4 |
| detector_na | 8.28 | 6.73 | 9.27 |
| input_ff | 11.3 | 11.7 | 11.5 |
| kickback_fc | 0.0009 | 0.007 | 0.0013 |
| kickback_decision_fc | 0.008 | 0.006 | 0.009 |

The window of the rows is 125 to 225 mV. The trip level is 0.097 vdda at every corner, so the margin is 31.6 mV at ss_cold (1.62 V) and 32.0 mV at ff_hot (1.98 V). The low decisions trip 2 to 3 mV further from vcm than the high ones.

## Mismatch

From `signoff sim signoff/denmur.toml satdet --corner tt --samples 30`, schematic. Over the 30 samples (240 readings) trip_min_mv ran from 145.8 to 178.8 mV and trip_max_mv from 174.3 to 203.2 mV, so the least margin was 20.8 mV to 125 mV (sample 14, sat_bh) and 21.8 mV to 225 mV (sample 25, sat_al).

| Decision | Mean (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|
| ah | 174.7 | 7.6 | 160.1 to 191.6 |
| al | 177.1 | 11.9 | 157.4 to 203.2 |
| bh | 174.8 | 12.3 | 145.8 to 200.9 |
| bl | 177.6 | 8.6 | 155.4 to 193.0 |

The spread comes from the input pairs, whose 0.5 um2 gives about 10 mV of offset sigma. Larger inputs would narrow it at the cost of input capacitance.

## Load on the averaged nodes

Each averaged node carries 11.3 fF of detector input (11.3 to 11.7 fF over the corners), the same in ph1 and ph2 to within 0.1 fF. That adds 2.8 % to Cavg, which moves the averaging pole by the same fraction. The charge that a node gives to the detector over a whole cycle, and over a decision alone, stays under 0.01 fC at vcm and at 150 mV either side of it. A plain input pair of the same size presents under 2 fF in reset, but in the first version of this bench it took about 4.4 fC from each node at every decision and returned it at reset. With Cs sharing in ph2, that would leave vb about 11 mV from its output in ph1, where Cc samples it. We prefer the steady capacitance.

## Power

The detector draws 8.3 nA from vdda at tt (14.9 nW) with the clocks running and all decisions clear, against 50 nW in the power budget. Nearly all of it is the CV2 of the eval and hold lines, the two Ct plates and the comparator nodes.

## Bench

bench/satdet.sp feeds a real clkgen instance with the 16 kHz clock through 1 kohm and 5 ns edges, ties inject low through 1 kohm, and loads the phases with the saf and cmfb switch gates. vcm is vdd/2 through 10 kohm. Each averaged node is a 400 fF MIM that a bench transmission gate refreshes from a target source in ph1. The node floats through every decision, so kickback lands on a node like Cavg.

The control section moves the targets between cycles. vba and vbb each follow one decision at a time in opposite directions, first ah and bl, then al and bh. For each, nine decisions of a binary search narrow the trip to under 1 mV between 50 and 400 mV. A ramp of 1 mV a cycle then starts 2 mV inside and climbs until the decision sets, and a second ramp starts 2 mV outside that level and falls until it clears. Each reading is the node's own level 30 ns after the clock falls, after the refresh gate has opened and before the comparators start. A ramp that ends without a crossing prints an error line, which voids the run. Four more cycles read the charges at vcm and at 150 mV either side, the input capacitance from 10 mV steps in both phases, and the supply current in the cycle at vcm. Capacitor meters integrate the charges inside the simulation.

The run uses Gear integration with chgtol at 1 fC, and takes 37 s on one thread at tt. Near a trip the same level can give either decision, within about 0.5 mV.

## Simulating the decisions elsewhere

Any bench that reads the flags must integrate by Gear. In runs of this bench at fixed levels (tt, schematic), the default trapezoidal rule and chgtol read sat_ah and sat_bh set in every cycle with vb at vcm. Gear at the default chgtol decided correctly 20 mV from a trip but not always 10 mV from it, and Gear with chgtol at 1 fC resolved 1 mV.

## Planted fault

tests/faults/satdet_reference_units.patch gives the capacitor from refh to vssa four units instead of nine, a slip in the multiplier. refh then steps by about vdda/5, both high decisions trip far outside the window, and satdet_trip_max misses. A first fault that swapped the inputs of the sat_al comparator was caught only by a voided run (its inward ramp never cleared), so it was replaced by one that the bench measures.

## Open points

- The block is not drawn, so the wire loads and the Ct bottom plates are estimates.
- The trip levels of the front end also depend on any offset between vb and its output, which the whole-circuit benches read.
