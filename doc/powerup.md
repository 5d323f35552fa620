# Power-up

Every sign-off transient starts from the settled state. This note records whole-circuit transistor runs that start from supplies at 0 instead, with no initial condition on any node, to show how the gate nodes and outputs come out of power-up, first while the host holds test_mode high and then in normal mode with the saturation recovery and no hold.

## Test mode

### Bench

The bench is the test-mode fixture without its settled start:
- vdda, the digital supply and the vcm source ramp from 0 to their levels over 100 us. vcm reaches the front end through 10 kohm.
- test_mode follows the digital supply up and stays high for the whole run. rst_n is released at 110 us, and the 16 kHz clock (1 kohm, 5 ns edges) starts at 120 us.
- fbctl runs in Icarus through d_cosim, behind single-threshold bridges.
- Each pin has the MEMS model (4 pF source, 0.5 pF pad, 100 Gohm to vcm), and each output carries 1 pF.
- There is no .ic, settled_state or output_offset element, so the gate nodes start wherever the ramp leaves them.

Each run is 150 ms long. It uses ngspice's default gmin, because 1 pS is under 1% of the 160 pS that test-mode injection gives each gate node.

### Figures

The measurement takes each node's settled level as its mean over the last 5 ms. It refuses a run in which a gate node moves more than 1 mV between the last two 5 ms spans, or in which a node still crosses its band inside the last 5 ms.

| Figure | Meaning |
|---|---|
| an_settle_ms, ap_settle_ms, bn_settle_ms, bp_settle_ms | time after which the gate node stays within 10 mV of its settled level |
| gate_settle_ms | the latest of the four |
| gate_drift_mv | largest change of a gate node's mean from the second last 5 ms to the last |
| an_from_ref_mv and the like | settled level less the gate's reference (vrefn or vrefp) |
| output_settle_ms | time after which outp and outn both stay within vcm plus and minus 150 mV |
| vod_end_mv, vocm_end_mv | differential output and output common mode less vcm, over the last 5 ms |
| pin_end_mv | mean of the two pins less vcm, over the last 5 ms |

### Results

The runs are `signoff sim bench/powerup.toml powerup --corner tt` and `--corner ss_cold`, with the OTA and CMFB extracted from their layouts and the bias, saf and clkgen as schematics. They took 2088 s (tt) and 2352 s (ss_cold) of CPU on one thread.

| Figure | tt | ss_cold |
|---|---|---|
| an_settle_ms, bn_settle_ms | 79.1 | 95.7 |
| ap_settle_ms, bp_settle_ms | 109.5 | 65.1 |
| gate_drift_mv | 0.70 | 0.24 |
| an_from_ref_mv, bn_from_ref_mv | +15.9 | +5.7 |
| ap_from_ref_mv, bp_from_ref_mv | -32.6 | +9.9 |
| output_settle_ms | 8.6 | 9.5 |
| vod_end_mv | 0.0001 | 0.0001 |
| vocm_end_mv | -6.7 | -4.2 |
| pin_end_mv | -192.7 | -187.0 |

![Gate nodes and outputs at tt](plots/powerup_transistor.png)

At the end of the ramp at tt the NMOS gates sit at 0.47 V, 0.33 V below vrefn, and the PMOS gates at 0.52 V, 0.52 V below vrefp. The PMOS pair is then fully on and both outputs start at 1.40 V. At ss_cold the gates start 0.29 V (NMOS) and 0.19 V (PMOS) below their references and the outputs at 1.47 V. At both corners the outputs come back inside the window within 10 ms, well before the gates settle, and stay there.

The slower gate pair of each corner is still moving at the end of the run, by 0.7 mV per 5 ms (PMOS, tt) and 0.24 mV per 5 ms (NMOS, ss_cold). Exponentials fitted to their last 50 ms have time constants of 31.8 ms and 35.9 ms, with final levels 3.9 mV and 2.7 mV beyond the mean over the last 5 ms. Against those levels the PMOS gates at tt settle at about 117 ms, and the NMOS gates at ss_cold at about 100 ms. Both sides agree to within 3 uV, because the runs have no mismatch.

The hold-state estimate of the settled level is vref + (vout - vcm) + k (vcm - vref) with k = 0.15.

| Gate | tt, estimate | tt, run | ss_cold, estimate | ss_cold, run |
|---|---|---|---|---|
| NMOS, from vrefn (mV) | +7.4 | +15.9 | -3.8 | +5.7 (fit +8.4) |
| PMOS, from vrefp (mV) | -28.4 | -32.6 (fit -28.8) | +4.5 | +9.9 |

The runs lie within 13 mV of the estimate, mostly above it, and well inside the 60 mV either way at which the headroom rows hold the tails. We have not separated the causes. The leakage bench's gate shift (5.9 mV at tt, 3.7 mV at ss_cold) and the lag behind the rising pins (2 to 3 mV by hand) are of that size.

### Input pins

The pins follow the gate nodes through Cin at the start (at tt from 0.37 V after the ramp up to 0.71 V at 150 ms), and they return to vcm only through their own bias network (100 Gohm and 20.5 pF, 2 s). Within the run they therefore stay away from vcm, and they end 193 mV below it at tt and 187 mV below it at ss_cold. Injection holds the gate nodes while the pins rise, so the figures above are the state at 150 ms of a hold that must go on.

By hand, a gate node follows its pin with a share of 0.7 to 0.8 (Cin against Cin, Cf and the gate capacitance). If test_mode were released here, the remaining 193 mV at the pins would carry the gates 135 to 155 mV from their settled levels, more than the 60 mV that the headroom rows allow, and normal-mode injection takes about a minute to bring them back. These runs therefore do not shorten the hold of five pin time constants (10 s) that the architecture sets in its Phases section. The model rows powerup_hold and powerup_window cover the release.

### Not run

- ff_hot, which would have taken another 40 minutes of CPU.
- Mismatch samples, the crossings beyond the three corners and other supply ramps.
- A clock that runs during the ramp, and digital and analog supplies that ramp at different times.
- The release of test_mode and the return of the pins to vcm, which take seconds and are left to the model.
- A rerun of this test-mode bench with satdet and the static start-up of the bias. The figures above predate both. The rerun with `make powerup` ran beside the crossings and the sign-off run on a loaded machine and was stopped by its 75-minute limit before it ended, so it left no figures.

## Normal mode with recovery

bench/powerup_free.sp is the test-mode fixture with test_mode held low, so the start is left to the
saturation recovery (PERSIST 400, HOLD 2048). It runs 250 ms, long enough for the 25 ms of PERSIST,
the return of the outputs and the 128 ms of HOLD, and its post script (`denmur.powerup free`) prints
the recovery entries, the start and end of recovery, when both outputs stay within vcm plus and
minus 150 mV, and the levels of the outputs, pins and gates over the last 5 ms.

The runs at tt and ss_cold with `make powerup` ran beside the sign-off run and the crossings on a
loaded machine. They reached 250 ms of simulated time in neither case before the bench's 150-minute
limit stopped them, so they left no figures. The datasheet therefore keeps the host's 10 s hold. On
the model, the same start with the pins at vcm brings the outputs inside the window within about
30 ms through the recovery (model bench, free_start_ms), but the model does not start the pins below
vcm as the transistor power-up does.
