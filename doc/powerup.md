# Power-up

Every sign-off transient starts from the settled state. This note records whole-circuit transistor runs that start from supplies at 0 instead, with no initial condition on any node, to show how the gate nodes and outputs come out of power-up, first while the host holds test_mode high and then in normal mode with the saturation recovery and no hold.

Both benches simulate the OTA and CMFB as extracted from their layouts and the bias, saf, clkgen and satdet as schematics, with no mismatch. They integrate by Gear, because satdet's decisions are read right only by Gear (design note on the saturation detector).

## Test mode

### Bench

bench/powerup.sp is the test-mode fixture without its settled start:
- vdda, the digital supply and the vcm source ramp from 0 to their levels over 100 us. vcm reaches the front end through 10 kohm.
- The 16 kHz clock (1 kohm, 5 ns edges) starts at 120 us.
- inject rises at the first rising clk edge, from a source with fbctl's bridge levels and 5 ns edge through 1 kohm. With test_mode high and rst_n released after the ramp, fbctl would hold inject high from that edge on, and no logic acts in the run.
- Each pin has the MEMS model (4 pF source, 0.5 pF pad, 100 Gohm to vcm), and each output carries 1 pF. satdet's outputs carry fbctl's input load.
- There is no .ic, settled_state or output_offset element, so the gate nodes start wherever the ramp leaves them.

The source replaces d_cosim and its bridges, whose XSPICE devices force ngspice's trtol to 1. In 1 ms runs of both forms of the deck at tt, the source took 2989 accepted timepoints and 61 s against 7306 and 137 s, and both gave the same phi pulses to within 4 ns and the same gate nodes to within 0.25 mV after the ramp.

Each run is 150 ms long. It uses ngspice's default gmin, because 1 pS is under 1% of the 160 pS that test-mode injection gives each gate node.

### Figures

The measurement takes each node's settled level as its mean over the last 5 ms. It refuses a run in which a gate node moves more than 1 mV between the last two 5 ms spans, or in which a node still crosses its band inside the last 5 ms.

| Figure | Meaning |
|---|---|
| an_settle_ms, ap_settle_ms, bn_settle_ms, bp_settle_ms | time after which the gate node stays within 10 mV of its settled level |
| gate_settle_ms | the latest of the four |
| gate_drift_mv | largest change of a gate node's mean from the second last 5 ms to the last |
| an_from_ref_mv and the like | settled level less the gate's reference (vrefn or vrefp) |
| output_settle_ms | time after which outp and outn both stay within 150 mV of vcm's level over the last 5 ms |
| vod_end_mv, vocm_end_mv | differential output and output common mode less vcm, over the last 5 ms |
| pin_end_mv | mean of the two pins less vcm, over the last 5 ms |

The output window is taken about vcm's final level, not its waveform, because the switches kick vcm through its 10 kohm by up to 0.3 V for under a nanosecond at each clk edge. Read against the waveform, those kicks put the outputs' last excursion 0.5 to 3 ms late in these runs.

### Results

From `make powerup` (`signoff sim bench/powerup.toml powerup powerup_free --corner tt,ss_cold -j 4 --out build/powerup`), with all four runs side by side on a machine shared with other runs (load average 8 to 18 on 8 cores). Wall time is ngspice's own (`rusage`), and CPU time the process's count, sampled every 5 s to its end.

| Figure | tt | ss_cold |
|---|---|---|
| an_settle_ms, bn_settle_ms | 77.2 | 92.7 |
| ap_settle_ms, bp_settle_ms | 107.8 | 65.1 |
| gate_drift_mv | 0.66 | 0.35 |
| an_from_ref_mv, bn_from_ref_mv | +22.4 | +5.1 |
| ap_from_ref_mv, bp_from_ref_mv | -27.1 | +9.2 |
| output_settle_ms | 5.2 | 7.4 |
| vod_end_mv | -0.0001 | 0.0000 |
| vocm_end_mv | -7.6 | -3.6 |
| pin_end_mv | -188.5 | -187.5 |
| Accepted timepoints | 452997 | 412627 |
| Wall time | 175 min | 164 min |
| CPU time | 159 min | 149 min |

![Gate nodes and outputs at tt](plots/powerup_transistor.png)

At the end of the ramp at tt the NMOS gates sit at 0.47 V, 335 mV below vrefn, and the PMOS gates at 0.52 V, 521 mV below vrefp. The PMOS pair is then fully on and both outputs start at 1.39 V. At ss_cold the gates start 287 mV (NMOS) and 191 mV (PMOS) below their references and the outputs at 1.47 V. Once the gates come into the CMFB's range, the output common mode falls with a time constant of 2.8 ms at tt and 3.3 ms at ss_cold (fitted to its mean over each cycle from 150 to 20 mV). The outputs are inside the window within 8 ms, well before the gates settle, and stay there.

The gates settle more slowly. Exponentials fitted from 30 to 90 ms have time constants of 21 ms (NMOS) and 26 ms (PMOS) at tt and 24.5 and 19 ms at ss_cold. The PMOS gates at tt are still moving at the end of the run, by 0.66 mV per 5 ms, and a fit over their last 45 ms ends 3.7 mV beyond their mean over the last 5 ms. Both sides agree to within 3 uV, because the runs have no mismatch.

The hold-state estimate of the settled level is vref + (vout - vcm) + k (vcm - vref), with the saf's rest level k (vcm - vref) of the corner from the datasheet's block figures (8.5 and -27.5 mV at tt, 4.2 and 5.7 mV at ss_cold, NMOS and PMOS).

| Gate | tt, estimate | tt, run | ss_cold, estimate | ss_cold, run |
|---|---|---|---|---|
| NMOS, from vrefn (mV) | +0.9 | +22.4 | +0.6 | +5.1 |
| PMOS, from vrefp (mV) | -35.1 | -27.1 | +2.1 | +9.2 |

The runs lie 4.5 to 21.5 mV above the estimate, inside the 60 mV either way at which the headroom rows hold the tails. We have not separated the causes. The leakage bench's gate shift (5.9 mV at tt, 3.7 mV at ss_cold) and the lag behind the rising pins (2 to 3 mV by hand) are of that size.

### Input pins

The pins follow the gate nodes through Cin. At tt they stand 0.37 V after the ramp, 526 mV below vcm, and rise with the gates to 188.5 mV below vcm at 150 ms (ss_cold 393 and 187.5 mV). They return to vcm only through their own bias network (100 Gohm and 20.5 pF, 2 s), so within the run they stay away from vcm. Injection holds the gate nodes while the pins rise, so the figures above are the state at 150 ms of a hold that must go on.

By hand, a gate node follows its pin with a share of 0.7 to 0.8 (Cin against Cin, Cf and the gate capacitance), and in the normal-mode runs below it follows nearly one for one. If test_mode were released here, the remaining 188 mV at the pins would carry the gates 130 to 190 mV from their settled levels, more than the 60 mV that the headroom rows allow, and normal-mode injection takes about a minute to bring them back. These runs therefore do not shorten the hold of five pin time constants (10 s) that the architecture sets in its Phases section. The model rows powerup_hold and powerup_window cover the release.

## Normal mode with recovery

### Bench

bench/powerup_free.sp is the test-mode deck with test_mode held low and fbctl in d_cosim, so the start is left to the saturation recovery. rst_n is released at 110 us. The bench compiles fbctl into its run folder with PERSIST 16 and HOLD 256, so that the entry, the return of the outputs and the exit fit in 40 ms. With the product's timing (PERSIST 400, HOLD 2048) the run would need over 160 ms of whole circuit, which is left to the model and to the test-mode run above.
- PERSIST of 16 cycles (1 ms) is long against the averaging pole of vb (0.56 ms). vb charges from below vcm once the clock starts, and the low decisions were set in the first six cycles of a 3 ms run of the deck at tt that saved them. Those must not start recovery.
- HOLD of 256 cycles (16 ms) is long against the return of the outputs. The output common mode returns with a time constant of about 3 ms (test-mode results above), so the outputs end near their settled level. The gate nodes do not, because their time constant is 20 to 30 ms.

The deck keeps the trtol of 1 that ngspice forces with d_cosim's XSPICE devices and sets no xtrtol, because vb rises through a trip level and xtrtol 3 moved the entry (results below). Like the test-mode run it keeps ngspice's default gmin.

### Figures

The post script (`denmur.powerup free`) refuses a run that never enters recovery, is still recovering at its end, or leaves recovery inside its last 5 ms, because the end state must be that of normal mode.

| Figure | Meaning |
|---|---|
| recovery_entries | rising edges of recovering |
| recovery_start_ms, recovery_end_ms | first rise and last fall of recovering |
| output_settle_ms | time after which outp and outn both stay within 150 mV of vcm's level over the last 5 ms |
| outp_end_mv, outn_end_mv | each output less vcm, over the last 5 ms |
| vod_end_mv, vocm_end_mv, pin_end_mv | as in test mode |
| an_end_from_ref_mv and the like | each gate node less its reference, over the last 5 ms |

### Results

From the same `make powerup` run. Its post script gave the first output_settle_ms figures against the vcm waveform (9.1 and 10.5 ms), and the figures below are from the same script rerun on the run's waveforms once it took the window about vcm's level.

| Figure | tt | ss_cold |
|---|---|---|
| recovery_entries | 1 | 1 |
| recovery_start_ms | 1.87 | 1.87 |
| output_settle_ms | 6.2 | 8.3 |
| recovery_end_ms | 19.0 | 21.6 |
| outp_end_mv, outn_end_mv | +2.8 | +4.6 |
| vod_end_mv | -0.009 | -0.019 |
| vocm_end_mv | +2.8 | +4.6 |
| pin_end_mv | -389.4 | -304.0 |
| an_end_from_ref_mv, bn_end_from_ref_mv | -179.6 | -161.2 |
| ap_end_from_ref_mv, bp_end_from_ref_mv | -332.4 | -102.1 |
| Accepted timepoints | 302300 | 304370 |
| Wall time | 104 min | 108 min |
| CPU time | about 90 min | about 93 min |

The CPU times are estimates from samples of the process's count that end a minute or more before the run ends. With the test-mode runs they add up to the 492 CPU-minutes that /usr/bin/time gave for the whole command.

![Gate nodes, outputs and recovery in normal mode at tt](plots/powerup_free_transistor.png)

The ramp leaves the same state as in test mode. Both outputs stand about 0.49 V (tt) and 0.66 V (ss_cold) above vcm, so the high decisions are set from 0.93 ms on, and fbctl enters recovery at the sixteenth of them. Injection in every cycle then pulls vb toward vcm through the returning Cc, so the decisions clear 1.1 ms (tt) and 3.6 ms (ss_cold) after the entry, while the output common mode still stands 370 and 310 mV above vcm. HOLD counts from there, and the exit comes HOLD and one cycle after the last decision (a 3 ms run of the deck at tt that saved the decisions showed the last one at 2.93 ms). The outputs come inside the window at 6.2 and 8.3 ms, and at the exit (19.0 and 21.6 ms) their common mode is 3.8 and 5.3 mV above vcm. Recovery does not enter again, and the outputs stay inside the window to the end.

The gate nodes end far from their settled levels, which the test-mode runs put at +22.4 and -27.1 mV (tt) and +5.1 and +9.2 mV (ss_cold) from their references. The NMOS and PMOS gates stand 202 and 305 mV below them at tt, and 166 and 111 mV below them at ss_cold, because 17 to 20 ms of injection in every cycle covers under one time constant of the gates. After the exit the pins and the gates move up together, the pins by 0.77 mV per ms and the gates by 0.70 to 0.85 mV per ms at tt (0.58 and 0.53 to 0.63 at ss_cold). With the gates floating, the pins relax with a time constant of about 0.5 s instead of 2 s, and the gates follow them nearly one for one. ngspice's default gmin of 1 pS at each junction of a gate node is of the order of the 4 pA that the pin's 100 Gohm carries here, so these rates are not leakage figures.

A rerun of this bench with `set xtrtol=3` (`signoff sim bench/powerup.toml powerup_free --corner tt,ss_cold -j 2 --out build/powerup_x3`) took 32% fewer timepoints and 40 and 42 min on a quiet machine. It entered recovery three cycles earlier at ss_cold (1.68 ms) and left it one cycle earlier at tt (18.93 ms) and four at ss_cold (21.31 ms). Its outputs came inside the window at 6.2 and 8.2 ms, and its end state lies within 1 mV of the figures above. Because satdet's decisions moved, the deck keeps the trtol of 1.

### The product's timing

With PERSIST 400 and HOLD 2048, fbctl enters recovery 25 ms after the clock starts. The state at the entry is close to the one the ramp left, because nothing injects before it, and only the pins' relaxation moves it, by 20 to 25 mV in 25 ms at the rates seen after the exit here. The decisions then clear within a few ms as above, and fbctl injects in every cycle for about another 128 ms. That is the test-mode run of this note, 25 ms later. After 130 ms of it the gate nodes stand within 10 mV of their settled levels and the outputs inside the window, so recovery ends with the gates and outputs clean, but with the pins still about 190 mV below vcm.

The pins then return to vcm, and in normal mode the gates follow them nearly one for one, as the runs above show after the exit. At the rates above, that moves the gates about 170 to 190 mV above their settled levels within a second or two, beyond the 60 mV at which the headroom rows hold the tails, and normal-mode injection takes about a minute to bring them back. No transistor run covers that tail, and the model's normal-mode start (free_start_ms) puts the pins at vcm, so it does not show it either. The datasheet therefore keeps the host's 10 s test-mode hold.

## Not run

- ff_hot, mismatch samples, the crossings beyond the three corners and other supply ramps.
- A clock that runs during the ramp, and digital and analog supplies that ramp at different times.
- The normal-mode start with the product's PERSIST and HOLD as transistors.
- The release of test_mode, and the return of the pins to vcm after a hold or a recovery, which take seconds. The model carries the release (rows powerup_hold and powerup_window), but its starts put the pins at vcm.
