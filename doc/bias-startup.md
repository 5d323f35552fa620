# Bias start-up

The beta multiplier in bias.spice has two equilibria, the running one and a state with no current at all. The start-up is static, so the core leaves the zero-current state whatever brought it there: a supply ramp, a brown-out that stops the core with the supply still up, or an operating point that a simulator finds there.

## Circuit

| Device | Size | Role |
|---|---|---|
| xmsu | nfet_01v8, 0.42/4 | pulls pref, the core's PMOS gate, towards vssa while wake is high |
| xmsp1 to xmsp3 | pfet_01v8, 0.42/20 each, in series | weak pull-up of wake, gates on ncas |
| xmsm1, xmsm2 | nfet_01v8, 2/4 each, gates on nref | pull wake down with a copy of Iref (75 nA at ss_cold, 123 nA at ff_hot) |

With the core dead, nref and ncas sit at vssa. The mirror is off and the pull-up stack has its full supply across the gate, so wake rises to vdda and xmsu pulls pref down. The core then runs away to its operating point through its own positive feedback.

Once the core runs, ncas is between 1.01 and 1.18 V over the corners and crossings. The pull-up stack uses the regular-threshold PMOS, which is in weak inversion with 0.50 to 0.86 V from vdda to its gates, so it carries at most 1.5 nA. The mirror could sink Iref, so it holds wake within 0.6 mV of vssa and xmsu is off with no gate drive. A single 0.42/20 device carried 4.0 nA at ff_rc_high, so three are placed in series, which keep the running current near 2 nA at most there in mismatch samples as well. An lvt stack of the same size would carry 40 nA at ff_hot with the core running.

The start-up adds 5 fF of estimated wiring on wake. Its three pull-up gates add 45 fF (ss_cold) to 114 fF (ff_rc_high) to ncas, which also drives the OTA cascode gates.

xmpg, the cascode in the nbias feed, stays in place. It also held nbias off while the kick was in use, but its main job is to keep the feed drains near the pbias level, where the 7% trim of xmpt was set.

## Start-up bench

bench/startup.sp has four copies of the bias, each loaded with an OTA whose gates and outputs are held:
- a supply ramp of 10 us,
- a supply ramp of 1 ms,
- a dead copy, with the supply steady from t = 0 and the core's PMOS gates (pref, pbias, pcas) held at vdda and its NMOS gates (nref, nbias, ncas) at vssa in the operating point, with wake at vdda, where a dead core holds it,
- a brown-out copy, the same but with wake at vssa, where the running core left it.

The held nodes are set by .ic without uic, so every other node starts at its DC level for that state and the hold is released at t = 0. The tail current of both dead-state copies is printed at t = 0 and 1 us. settle_us is the worst of the four copies, each counted from 90% of its supply or from t = 0. The start-up branch current (startup_branch_na) is read from the model currents of xmsp3 and xmsu at the end of the 2 ms run. It is read from the devices because a sense source cannot be placed inside the block. The run integrates by Gear, because the trapezoidal rule rang by 5% in the tail current of a mismatch sample.

## Results

Each figure comes from `signoff sim signoff/denmur.toml startup --corner C` at the three corners, or from `signoff sim bench/crossings.toml startup --corner C` at the crossings. The bias is the schematic, and the OTA is extracted from its layout.

| Corner | fast ramp (us) | slow ramp (us) | dead (us) | brown-out (us) | settle_us | startup_branch_na | final tail (uA) |
|---|---|---|---|---|---|---|---|
| tt | 6.71 | 0 | 7.73 | 7.81 | 7.81 | 0.038 | 1.234 |
| ss_cold | 7.51 | 29.75 | 8.61 | 8.97 | 29.75 | 0.0002 | 0.893 |
| ff_hot | 5.98 | 0 | 7.66 | 7.72 | 7.72 | 1.166 | 1.642 |
| ss_1v62_m20 | 7.22 | 34.17 | 6.28 | 6.65 | 34.17 | 0.0002 | 1.015 |
| ff_1v62_70 | 7.62 | 0 | 8.56 | 8.65 | 8.65 | 0.005 | 1.336 |
| sf_1v62_m20 | 6.79 | 56.84 | 7.54 | 7.88 | 56.84 | 0.0002 | 0.945 |
| sf_1v98_70 | 5.80 | 0 | 7.32 | 7.39 | 7.39 | 0.662 | 1.365 |
| fs_1v62_m20 | 7.87 | 0 | 8.21 | 8.29 | 8.29 | 0.0005 | 1.078 |
| fs_1v98_70 | 6.93 | 0 | 8.91 | 9.00 | 9.00 | 1.173 | 1.468 |
| ss_rc_low | 6.52 | 39.74 | 6.48 | 6.46 | 39.74 | 0.0002 | 1.188 |
| ff_rc_high | 7.27 | 0 | 9.30 | 9.39 | 9.39 | 1.468 | 1.237 |

The final tail current is the same in all four copies at every corner. Both dead-state copies start with a tail current of 3 pA (the cold corners) to 8 nA (fs_1v98_70). At the hot corners the start-up overshoots, and at ff_hot the tail reaches 7.4 uA at 1 us, 4.5 times its final value, before it settles.

Ten mismatch samples of the same bench (scratch runs with the OTA schematic) read a branch current from 1.64 to 2.01 nA at ff_rc_high, with settle_us up to 9.8 us, and settle_us from 28.9 to 35.9 us at ss_cold.

## Effect on the references

A scratch deck ran the bias with the kick and with the static start-up side by side, each loaded with an OTA (schematic), and read them 1 ms after a 10 us ramp. The currents are averages over the last 200 us.

| Corner | Iref with kick (nA) | Iref change | vrefn change (uV) | vrefp change (uV) | nbias change (uV) | PMOS tail change | NMOS tail change | bias supply change (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 96.49 | +0.002% | +8 | -4 | 0 | +0.001% | +0.001% | +0.05 |
| ss_cold | 75.21 | +0.002% | +6 | -3 | +1 | +0.001% | +0.002% | +0.01 |
| ff_hot | 123.07 | +0.003% | +12 | -4 | +1 | +0.001% | +0.001% | +1.18 |
| ff_rc_high | 91.64 | +0.004% | +16 | -6 | +1 | +0.002% | +0.002% | +1.48 |

The other crossings fall inside these figures. xmsu leaks at most 1.0 pA (sf_1v98_70) into pref once the core runs.

## Other benches after the change

| Bench | Figure | tt | ss_cold | ff_hot | fs_1v62_m20 |
|---|---|---|---|---|---|
| leakage | gate_shift_max_mv | 5.89 | 3.73 | 40.60 | 4.16 |
| ac | gain_db | 18.041 | 18.041 | 18.041 | |
| ac | tail_vds_min_mv | 285.5 | 227.8 | 336.2 | |
| ac | swing_min_mv | 312.5 | 299.6 | 327.8 | |
| ac | tail_headroom row (gates moved 60 mV) | 236.6 | 181.7 | 287.5 | |
| ac | output_window row (gates moved 60 mV) | 310.5 | 297.3 | 326.0 | |
| power | analog_uw | 3.33 | | | |

The leakage figures come from `signoff sim signoff/denmur.toml leakage --corner C`, and at fs_1v62_m20 from `signoff sim bench/crossings.toml leakage --corner fs_1v62_m20`, where the kick had read 988 mV. The ac and power figures come from `signoff sim signoff/denmur.toml ac --corner C` and `power --corner tt`. All have the schematic bias, saf and clkgen with the extracted OTA and CMFB. The power figure includes the front end's other blocks as they stood at that run.

## Planted fault

tests/faults/bias_startup_gate.patch wires the gate of xmsu to vssa. The bias_startup row then reads 2000 us at tt and ss_cold, where no copy starts, and 1033 us at ff_hot, where the dead copy starts by leakage after about 1 ms (startup bench on the patched tree, schematic bias).
