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

From `signoff sim signoff/denmur.toml satdet --corner tt,ss_cold,ff_hot -j 3 --samples 0`, schematic of satdet and clkgen, the nominal run of each corner. Trip levels are vb - vcm in mV. The up and down readings of one decision are the first levels at which it set and cleared on ramps of 1 mV a cycle, and the trip lies between them.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip_ah_up_mv | 174.37 | 157.37 | 190.61 |
| trip_ah_down_mv | 173.37 | 156.37 | 189.60 |
| trip_al_down_mv | -176.73 | -159.96 | -193.34 |
| trip_al_up_mv | -175.73 | -158.96 | -192.34 |
| trip_bh_up_mv | 174.37 | 157.37 | 190.61 |
| trip_bh_down_mv | 173.37 | 156.37 | 189.60 |
| trip_bl_down_mv | -176.73 | -159.96 | -193.34 |
| trip_bl_up_mv | -175.73 | -158.96 | -192.34 |
| trip_min_mv | 173.37 | 156.37 | 189.60 |
| trip_max_mv | 176.73 | 159.96 | 193.34 |
| wrong_decisions | 0 | 0 | 0 |
| detector_nw | 16.5 | 10.9 | 18.4 |
| detector_na | 9.17 | 6.73 | 9.27 |
| input_ff | 11.3 | 11.6 | 11.5 |
| kickback_fc | 0.0011 | 0.0077 | 0.0010 |
| kickback_decision_fc | 0.008 | 0.006 | 0.009 |

The window of the rows is 125 to 225 mV. The trip level is 0.097 vdda at every corner, so the margin is 31.4 mV at ss_cold (1.62 V) and 31.7 mV at ff_hot (1.98 V). The low decisions trip up to 3 mV further from vcm than the high ones. detector_na includes the false flips described under Flags at the start of ph2.

The earlier form of the bench, with nine-step searches, ramps from 2 mV inside and outside the trip and six more decisions for the sense, read the same wrong_decisions at the three corners, detector_na within 0.01 nA, trip levels within 0.9 mV and input_ff within 0.1 fF. The one exception is the inward reading of bl at ss_cold, which cleared 3 mV inside the outward reading in that run and 1 mV inside it now, 1.7 mV apart. Its ramps stood on another grid of levels, which alone can move a reading by up to one step.

## Mismatch

From `signoff sim signoff/denmur.toml satdet --corner tt --samples 30 -j 3` and the same command at ss_cold and at ff_hot, 30 mismatch samples at each corner, schematic. Over the 30 samples at tt (240 readings) trip_min_mv ran from 145.9 to 178.7 mV and trip_max_mv from 174.4 to 203.2 mV, so the least margin was 20.9 mV to 125 mV (sample 14, sat_bh) and 21.8 mV to 225 mV (sample 25, sat_al). Every sample read wrong_decisions = 0.

| Decision | Mean (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|
| ah | 174.8 | 7.7 | 160.7 to 192.0 |
| al | 177.1 | 11.8 | 157.1 to 203.2 |
| bh | 174.8 | 12.3 | 145.9 to 200.9 |
| bl | 177.7 | 8.5 | 155.2 to 193.4 |

The same samples set the extremes at the other corners. At ss_cold the trips ran from 130.9 mV (sample 14, sat_bh) to 186.4 mV (sample 25, sat_al), and at ff_hot from 162.2 mV to 219.8 mV, so the least margins over all 90 samples were 5.9 mV to 125 mV at ss_cold and 5.2 mV to 225 mV at ff_hot. Every sample at every corner read wrong_decisions = 0.

Against the earlier form of the bench on the nominal run and the same 30 samples at tt, trip_min_mv moved by at most 0.8 mV and trip_max_mv by at most 1.2 mV, and 245 of the 248 trip readings by at most 1 mV. The largest move, 2.8 mV, was the inward reading of ah in sample 24, which in the earlier run cleared 2 mV outside the level at which it had set. wrong_decisions stayed 0 in every sample, input_ff moved by at most 0.11 fF and detector_na by at most 0.9 nA. The earlier runs at ss_cold and ff_hot, of which only the extremes are kept, ran from 131.2 to 186.5 mV and from 162.3 to 220.7 mV.

The spread comes from the input pairs, whose 0.5 um2 gives about 10 mV of offset sigma. Larger inputs would narrow it at the cost of input capacitance.

## Load on the averaged nodes

Each averaged node carries 11.3 fF of detector input (11.3 to 11.6 fF over the corners), the same in ph1 and ph2 to within 0.15 fF. That adds 2.8 % to Cavg, which moves the averaging pole by the same fraction. The charge that a node gives to the detector over a whole cycle, and over a decision alone, stays under 0.01 fC at vcm and at 150 mV either side of it. A plain input pair of the same size presents under 2 fF in reset, but in the first version of this bench it took about 4.4 fC from each node at every decision and returned it at reset. With Cs sharing in ph2, that would leave vb about 11 mV from its output in ph1, where Cc samples it. We prefer the steady capacitance.

Over the 90 mismatch samples the charge per decision reached 0.11 fC (sample 28 at every corner), and input_ff stayed between 11.2 and 11.8 fF. At ss_cold single steps read as low as 10.1 fF (sample 14, vbb), against 11.3 to 11.5 fF at tt and ff_hot. The earlier form of the bench read 14.4 and 14.8 fF for the ph2 step of samples 7 and 22 at ss_cold, where this run reads 11.5 fF. We have not traced these readings, which no row reads and the model takes from a run without mismatch.

## Power

The detector draws 7.4 nA from vdda at tt (13.3 nW) with the clocks running and all decisions clear, against 50 nW in the power budget. Nearly all of it is the CV2 of the eval and hold lines, the two Ct plates and the comparator nodes. That figure comes from the 10-cycle copy of the bench at reltol 1e-4 described under Flags at the start of ph2. The bench itself reads 9.17 nA at tt, because false flips of the latches add their charge.

## Bench

bench/satdet.sp feeds a real clkgen instance with the 16 kHz clock through 1 kohm and 5 ns edges, ties inject low through 1 kohm, and loads the phases with the saf and cmfb switch gates. vcm is vdd/2 through 10 kohm. Each averaged node is a 400 fF MIM that a bench transmission gate refreshes from a target source in ph1. The node floats through every decision, so kickback lands on a node like Cavg. Two idle sources end a slow ramp at the end of every clk edge, because ngspice-45 at times drops the breakpoint there and steps over the whole edge. One such step set a decision that had resolved clear.

The control section moves the targets between cycles. vba and vbb each follow one decision at a time in opposite directions, first ah and bl, then al and bh. Each search starts with a probe 300 mV out from vcm, which splits the range of 50 to 400 mV, and seven more decisions of a binary search narrow the trip to under 2 mV. A ramp of 1 mV a cycle then climbs from the lower end of that bracket until the decision sets, and a falling ramp continues from that level in steps of 1 mV until it clears. A rising ramp whose first decision is already set steps back 1 mV at a time until one clears. Every up reading is thus the first set on a rising ramp after a clear decision, and every down reading the first clear on a falling ramp after a set one. A pair whose ramps need no step back takes 11 cycles. Each reading is the node's own level 30 ns after the clock falls, after the refresh gate has opened and before the comparators start. Four more cycles read the charges at vcm and at 150 mV either side, the input capacitance from 10 mV steps in both phases, and the supply current in the cycle at vcm. Capacitor meters integrate the charges inside the simulation.

The probes also check the sense of every comparator. In a pair the two nodes stand on opposite sides of vcm, so over the two probes each flag is read once with its node 300 mV above vcm and once with it 300 mV below, 5 us into the ph1 after the probe's decision. The first probe is the first decision of the run, after a whole ph1 of reset. A high decision must be set above vcm and clear below it, and a low decision the other way round. wrong_decisions counts the flags that are not within a tenth of the supply of the rail they must be at, and a flag that was not read at its own time counts as wrong. The eight flags are printed as well (sense_ah_above_v to sense_bl_below_v).

A ramp that ends without a crossing prints a line in place of the trip, load and power figures, so the trip rows are not measured and fail, while the sense figures are still printed. The control section pauses the run at each reading with a stop window of 10 fs either side of its time and checks, after every resume, that the run stands within 1 ns of that time. A run that passed a stop, or ended before the last meter reading, prints an error line, which voids it.

The run uses Gear integration with chgtol at 1 fC. At tt it runs 28 cycles and accepts 10,900 timepoints in 64,500 iterations (rusage in a copy of the tt deck), where the earlier form of the bench ran 44 cycles and accepted 16,800 timepoints in 98,500 iterations. Run side by side with it at tt, the deck took 61 s of CPU against 103 s on a quiet machine, and 85 s against 116 s with the machine loaded by other simulations (load about 9 on 8 cores). Near a trip the same level can give either decision, within about 0.5 mV, so a reading can move by one step of its ramp between runs that differ only in their timepoints.

## Simulating the decisions elsewhere

Any bench that reads the flags must integrate by Gear. In runs of this bench at fixed levels (tt, schematic), the default trapezoidal rule and chgtol read sat_ah and sat_bh set in every cycle with vb at vcm. Gear at the default chgtol decided correctly 20 mV from a trip but not always 10 mV from it, and Gear with chgtol at 1 fC resolved 1 mV.

A bench that clocks clkgen from a pulse source should also give the end of each clk edge a breakpoint of its own, as this bench does with its two idle sources. In a run of this bench at tt without them, four rises of clk began with a first step of 4 to 146 ns in place of 0.5 ns, and the step of 4 ns set a decision that had resolved clear with its input 62 mV below the trip.

## Flags at the start of ph2

In transient runs at the default reltol of 1e-3, a flag that is clear often rises for about 15 ns at the start of ph2 with vb at vcm, and falls again when the comparator resolves. This is a simulation artifact and not a decision of the circuit. About 52 ns after the clock falls, while hold is still high, eval is low and both latch inputs are at 0, the latch changes state within one time step (2.6 ns in this bench, 1.1 ns in the capture bench). The pulse ends when eval rises and the comparator drives clear.

- In a 10-cycle copy of this bench with both nodes at vcm (tt, schematic), sat_ah and sat_bh pulsed in every cycle, and sat_al and sat_bl in the first. At reltol 1e-4, or with the step held to 0.5 ns, no flag pulsed.
- In a 0.75 ms copy of the capture run (tt, schematic satdet), sat_ah pulsed in 5 of 12 cycles and sat_bh in 8 at the default reltol, and neither pulsed at reltol 1e-4.
- The losing x falls no lower than 1.69 V at vcm and the set gate output stays under 10 mV, so no dip of the comparator reaches the latch.

fbctl samples the flags at the rising clock edge, 31 us later, so no decision that the controller sees moves. The supply charge does, because each false flip and its clearing charge the latch nodes and the output load. In the 10-cycle copy, with two flags pulsing in each cycle, the detector drew 8.3 nA at the default reltol and 7.4 nA at reltol 1e-4, and detector_na carries the same error.

## Planted faults

tests/faults/satdet_reference_units.patch gives the capacitor from refh to vssa four units instead of nine, a slip in the multiplier. refh then steps by about vdda/5, both high decisions trip far outside the window, and satdet_trip_max misses. In `signoff sim signoff/denmur.toml satdet --corner tt --samples 0` on a patched copy (schematic), trip_max_mv read 344.9 mV. The probes found sat_ah and sat_bh clear at 300 mV, so wrong_decisions was 2 and satdet_sense missed as well.

tests/faults/satdet_swapped_inputs.patch puts vba on the positive input of the sat_al comparator and refl on the negative one, the order of a high decision. In `signoff sim signoff/denmur.toml satdet --corner tt --samples 0` on a patched copy (schematic), sat_al read set above vcm and clear below it, wrong_decisions was 2 and satdet_sense missed. The search for sat_al ran to the top of the range without a crossing, so the trip rows were not measured.

## Open points

- The block is not drawn, so the wire loads and the Ct bottom plates are estimates.
- The trip levels of the front end also depend on any offset between vb and its output, which the whole-circuit benches read.
