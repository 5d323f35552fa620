# Denmur datasheet

Denmur is a microphone front end on SKY130 that amplifies the voltage at its input pins by
Cin/Cf = 8 (18.1 dB). It is a fully differential, capacitively coupled amplifier around an
inverter-based cascode OTA whose NMOS and PMOS inputs have gate nodes of their own. Its DC feedback
is sample-and-average injection: each output is averaged on a switched capacitor at the 16 kHz
sampling rate and injected back into the opposite side's gate nodes through a 10 fF capacitor 16
times a second on average, which is a feedback resistance of about 6 Tohm and a high-pass corner
near 30 mHz. fbctl paces the injections by dividing the clock by 761 or 1279 cycles, chosen by a
delta-sigma modulator whose input is slowly modulated, so that the mean interval is exactly
1000 cycles and the instants keep no fixed phase to an in-band tone. The test_mode pin makes fbctl
inject on every cycle, which moves the corner to about 20 Hz for production test and for power-up. A
saturation detector (satdet) on the averaged nodes lets fbctl do the same on its own when a charge
error or a supply event clips the outputs.

Gain, noise and the high-pass corner are taken from the input pins, as the specification's rows
are. A MEMS source's own capacitance divides its signal before the pins, because its 4 pF
(Operating conditions below) is about a fifth of the 20.5 pF that each pin carries in all with its
pad and its two Cin, so the gain from the MEMS voltage is far lower than 8. The source's bias
network (100 Gohm and 20.5 pF, 2 s) also adds a high-pass of its own from the MEMS voltage, above
the front end's corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | input pins from the MEMS source |
| outp, outn | out | outputs, outp - outn = 8 (inp - inn), 1 pF each |
| vcm | in | output common-mode reference, vdda/2 |
| clk | in | 16 kHz sampling clock, rail to rail |
| vba, vbb | out | averaged feedback nodes, read by satdet |
| sat_ah, sat_al, sat_bh, sat_bl | out | satdet decisions vba high, vba low, vbb high, vbb low, vdda logic, held from the end of the ph2 decision through the rising edge of clk, where fbctl samples them. A transient run at the default reltol of 1e-3 shows a false flip of about 15 ns at the start of ph2 that is gone at 1e-4, a simulation artifact that no sampled decision sees |
| vdda, vssa | supply | analog supply and ground |
| rst_n | in | fbctl reset, active low, digital supply |
| test_mode | in | fbctl injects on every cycle while high, digital supply |
| recovering | out | fbctl is in its saturation recovery, changes on rising clk edges, low in test mode and reset, digital supply |

fbctl's inject output drives clkgen's inject input inside the front end, and satdet's four
decisions drive fbctl's sat[3:0] (sat[0] vba high, sat[1] vba low, sat[2] vbb high, sat[3] vbb low).

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.62 to 1.98 V |
| Digital supply | equal to vdda at the sign-off corners |
| Temperature | -20 to 70 C |
| Sampling clock clk | 16 kHz |
| Load | 1 pF on each output |
| Source | MEMS capacitance of about 4 pF per pin with 0.5 pF of pad, biased to vcm through 100 Gohm |

## Power-up

The gate nodes have no DC path other than the injection, and the input pins return to vcm only
through their own bias network (100 Gohm and 20.5 pF, 2 s). After power-up the host must hold
test_mode high for five time constants of that network (10 s with the source above), then release
it. A shorter hold leaves the pins away from vcm, and as they return they drag the gate nodes from
their settled levels, where normal-mode injection takes about a minute to bring them back. The bias
needs no supply edge: its static start-up brings the core up within 30 us from a ramp or from a dead
state at a steady supply (row bias_startup).

On the model, with every gate node starting 0.5 V below its reference and the pins at vcm, 10 s of
test mode and 30 s of normal mode leave the gate nodes within 13.1, 7.6 and 32.1 mV of their
settled levels after the release and the outputs within 0.45, 0.58 and 8.6 mV of vcm at tt, ss_cold
and ff_hot (rows powerup_hold, at most 60 mV, and powerup_window, at most 150 mV). The same start in
normal mode with no hold brings the outputs inside vcm plus and minus 150 mV within 31, 32 and 29 ms
through the saturation recovery, against 10.2, 12.6 and 8.0 s without it, and they stay there for
the 40 s of the run.

A whole-circuit transistor run of power-up in test mode with no settled start (`make powerup`,
doc/powerup.md) brings the outputs inside vcm plus and minus 150 mV within 5.2 ms at tt and 7.4 ms
at ss_cold and the gate nodes within 10 mV of their settled levels within 108 and 93 ms, and leaves
the pins 188 mV below vcm after 150 ms. The same run in normal mode with no hold
(fbctl with PERSIST 16 and HOLD 256 so that the sequence fits in 40 ms) enters recovery at 1.87 ms, brings the outputs inside vcm plus and minus 150 mV within 6.2 ms
at tt and 8.3 ms at ss_cold, and leaves recovery at 19.0 and 21.6 ms. At the end of the run the
outputs stand within 5 mV of vcm, but the gate nodes stand 102 to 332 mV from their references and
the pins 304 to 389 mV below vcm. Recovery brings the outputs back, not the pins, which then relax
through their bias network over seconds and drag the gates with them. The host's 10 s test-mode
hold therefore stays. The model's start above puts the pins at vcm, so it does not show their drag.

## Results

Each row is held at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 70 C)
by `signoff run signoff/denmur.toml`, unless it names fewer corners. The figures come from the
clean-clone run of .ci/run on 12a1486. "Extracted" means the OTA and
CMFB extracted from their layouts with the bias, saf, clkgen and satdet as schematics. The model takes its
block figures from simulations of the same netlists at the same corner. The same figures come from
`signoff sim signoff/denmur.toml BENCH --corner C`.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| gain, from the pins | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.04 | ac, extracted |
| gain_mismatch, 30 samples at tt | 17.5 to 18.5 dB | 18.039 to 18.043 | | | ac, extracted |
| bandwidth | at least 20 kHz | 148.1 | 115.2 | 189.5 | ac, extracted |
| noise, referred to the pins, .noise estimate in the hold state | at most 15 uVrms | 8.12 | 7.81 | 8.39 | noise, extracted |
| noise_stretch | at most 10 uVrms | 8.12 | 7.81 | 8.39 | noise, extracted |
| noise referred to the MEMS source, printed, not a row | | 15.4 | 15.3 | 15.5 | noise, extracted, `signoff sim` of be6e04b |
| power, tt only, satdet running | at most 5 uW | 3.34 | | | power, extracted |
| capture_typical and capture | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.04 | capture, extracted |
| test_tau | 3.5 to 12 ms | 7.31 | 7.10 | 7.65 | testmode, extracted |
| diff_phase_margin | at least 60 deg | 88.3 | 88.9 | 88.3 | stab, extracted |
| cm_phase_margin | at least 45 deg | 89.9 | 89.8 | 89.8 | stab, extracted |
| bias_startup, two supply ramps and two dead-state starts | at most 500 us | 7.8 | 29.7 | 7.7 | startup, extracted OTA |
| hp_corner, from the pins | 15 to 40 mHz | 29.49 | 30.71 | 27.24 | model |
| test_settle | at most 40 ms | 17.8 | 17.1 | 18.9 | model |
| phase_offset | at most 5 mV | 0.70 | 0.70 | 0.69 | model |
| model_agreement | at most 15% | 1.56 | 1.81 | 0.36 | model against its own testmode run, extracted |
| hp_ratio_stretch | at most 1.5 | 1.006 | 1.007 | 0.979 | model |
| area_ota, area_cmfb (stretch, no limit) | | 1864.2 um2, 424.2 um2 | | | layout |
| ctl_bench, tt only | 0 failures | 0 | | | ctl, Icarus |
| ctl_reset, tt only | 0 unknown outputs | 0 | | | ctl, Icarus |
| flow_route, tt only | 0 violations | 0 | | | flow, routed |
| flow_setup_slow and flow_setup_fast, tt only | at least 0 ns | 31247.49, 31248.95 | | | flow, routed and extracted |
| flow_hold_slow and flow_hold_fast, tt only | at least 0 ns | 1.056, 0.168 | | | flow, routed and extracted |
| inject_once, inject_never_missed | exactly 1 phi pulse | 1 | 1 | 1 | inject, extracted |
| inject_no_stray | 0 | 0 | 0 | 0 | inject, extracted |
| tail_headroom, gates moved 60 mV either way | at least 150 mV | 237 | 182 | 288 | ac, extracted |
| tail_headroom_mismatch, 30 samples at tt | at least 150 mV | 221 | | | ac, extracted |
| output_window, gates moved 60 mV either way | at least 150 mV | 311 | 297 | 326 | ac, extracted |
| output_window_mismatch, 30 samples at tt | at least 150 mV | 295 | | | ac, extracted |
| gate_leakage_shift, gmin 1e-15 | at most 60 mV | 5.9 | 3.7 | 40.6 | leakage, schematic saf |
| powerup_hold | at most 60 mV | 13.1 | 7.6 | 32.1 | model |
| powerup_window | at most 150 mV | 0.45 | 0.58 | 8.64 | model |
| leakage_offset, sides 50% apart | at most 40 mV | 0.87 | 1.12 | 16.8 | model |
| satdet_trip_min and satdet_trip_max, four decisions, ramps from both sides | 125 to 225 mV | 173.4 to 176.7 | 156.4 to 160.0 | 189.6 to 193.3 | satdet, schematic |
| satdet_trip_min_mismatch and satdet_trip_max_mismatch, 30 samples at tt | 125 to 225 mV | 145.9 to 203.2 | | | satdet, schematic |
| recovery_differential | at most 300 ms | 53.1 | 52.1 | 55.1 | model |
| recovery_common_mode, worse sign | at most 300 ms | 56.2 | 57.2 | 57.3 | model |
| no_false_recovery_tones, no_false_recovery_phase | 0 recovering cycles | 0 | 0 | 0 | model |
| recovery_entry, differential and common-mode starts | exactly 8 decisions (PERSIST) | 8 | 8 | 8 | recovery, extracted |
| recovery_every_cycle, recovery_no_early_injection | 0 | 0 | 0 | 0 | recovery, extracted |
| recovery_return, decisions set at the last 5 edges | 0 | 0 | 0 | 0 | recovery, extracted |
| capture_no_decision | 0 edges with a decision | 0 | 0 | 0 | capture, extracted |

The rows from gain to flow_hold are the specification's. The rows from inject_once on are the
project's own. The figures come from a run of `.ci/run` on a clean clone of this revision. The OTA's loop gain (ota_loop_gain) and the CMFB's residual (cm_residual) are held
by signoff/ota.toml and signoff/cmfb.toml, which also run DRC, LVS and extraction. The flow's setup
slack is large because clk runs at 62.5 us.

## Curves

The plots are drawn by denmur/plots.py (`make plots`) from typical-corner runs of the benches they
name and from the sweep's table (`make sweep`).

![Gain from the pins, hold state](plots/ac_gain.png)

![Input-referred noise density, hold state (.noise estimate)](plots/noise.png)

![Whole-circuit capture of a 1 kHz tone](plots/capture.png)

![Test-mode decay from a 100 mV differential offset, transistors and model](plots/testmode.png)

![Power-up on the model](plots/powerup_model.png)

![Power-up of the whole circuit in test mode from supplies at 0, transistors, tt (make powerup)](plots/powerup_transistor.png)

![Phase offset against tone frequency for three pacings, model](plots/phase_offset.png)

## Phase offset against tone frequency

`make sweep` ran the model from 20 to 200 Hz in 0.125 Hz steps, and at every tone from 200 Hz to
10 kHz at which the pacing screen finds both counts within 0.08 of a tone cycle, with 0.125 and
0.25 Hz either side. Each point is the worst spread over 8 tone phases of a 10 mV tone at the pins
for start states 0 and 4, after 26 s of settling and over 400 s, with block figures from the model
bench at tt (doc/sweep.md, and the table doc/sweep.csv). The sign-off row itself, at 32 Hz over
all eight start states and averaged over 104 s, reads 0.69 to 0.70 mV at the three corners.

From 20 to 200 Hz the product pacing stays under 5 mV at every point, with a median of 0.78 mV and
a worst of 3.61 mV at 62.75 Hz. Three in-band tones miss the limit. Each is a lock of the two
counts, where f X1 / fs and f X2 / fs both lie within 0.003 of whole numbers:

| Tone | f X1 / fs, f X2 / fs | Offset over 8 phases |
|---|---|---|
| 988.24 Hz | 47.003, 78.997 | 9.42 mV |
| 2501.96 Hz | 119.000, 200.000 | 16.75 mV |
| 5003.92 Hz | 238.000, 400.001 | 7.04 mV |

Each lock is narrow: 0.125 Hz to either side every one of them reads under 5 mV. For comparison, a
fixed 1000-cycle rate reads 157.5 mV at 32 Hz and 132 to 155 mV at the other multiples of 16 Hz
up to 192 Hz, and the pacing first landed (953 and 1033 cycles, mean rate 16.06 Hz) reads 146.0 mV
at 32.12 Hz and 128.5 mV at 48.18 Hz.

## Controller

fbctl divides clk by X1 = 761 or X2 = 1279. A second-order delta-sigma modulator counting in
cycles (full scale 518) chooses the count, and its input, 239 cycles, is moved by a triangle of
+-160 stepped by 5 at each injection (period 128 injections, 8 s). The mean interval is therefore
exactly 1000 cycles over each whole modulation period, up to the modulator's bounded error, and fb
is 16.000 Hz. While test_mode is high, inject is high on every cycle. inject changes only at a
rising edge of clk, and an asynchronous reset clears it. The design note on injection pacing gives
the choice of counts and modulation.

The ctl bench (bench/ctl, Icarus) runs fbctl around the model and checks every normal-mode
interval, the cycle count over whole modulation periods against 1000 per injection plus the
modulator's change of error, inject on every test-mode cycle, the edge on
which inject moves, and the test-mode decay of the model's offset. For the recovery it checks entry
after exactly PERSIST consecutive decisions and none after PERSIST - 1, none on the high and low
decisions of one vb set in turn, each decision entering on its own, injection on every recovering
cycle, the exit HOLD cycles after the last decision held for PERSIST cycles, a held decision that
returns during HOLD and reloads it, short runs during recovery (one decision, the high and low of one
vb in turn, all four at once, and a clipped tone on the product's timing) that do not extend it,
test_mode and reset during recovery, and the injections after a recovery against an instance that
never entered one, on short settings and on the product's. Its reset test checks inject and
recovering on both clock edges for known levels after reset in either mode. flow/run takes fbctl
through the stock OpenROAD flow on sky130_fd_sc_hd (doc/flow.md): 107 flip-flops, 8827 um2 of
cells with taps on a 132.9 um square die, no route violation, and at least 0.99 ns of hold slack at
the slow corner and 0.16 ns at the fast one with a 5% derate.

![Routed controller](plots/fbctl_layout.png)

## Saturation recovery

satdet compares vba and vbb, the averaged copies of outn and outp, with vcm plus and minus a trip
level of 0.097 vdda in every ph2, four decisions in all, and holds them through the rising edge of
clk. fbctl samples them there as sat[3:0] and counts each one on its own. Once one decision has
been set in PERSIST consecutive cycles, fbctl injects on every cycle until HOLD cycles have passed
since a decision was last held for PERSIST cycles, then returns to its pacing with the count,
modulator and modulation it held. recovering is high for that whole time, so the host can mark the
audio, and test_mode and rst_n override it. The exit is the same DC test as the entry, because
during recovery the returning Cc let vb follow the output with a gain of about 0.6 at 200 Hz, and a
tone at the clip level sets a decision in part of every period. Reloading HOLD on any set decision
would keep the front end recovering, with its corner near 25 Hz, for as long as such a tone plays.

| Parameter | Value | Reason |
|---|---|---|
| Trip level | 0.097 vdda from vcm, 173 to 177 mV at tt, 157 to 160 mV at ss_cold, 190 to 193 mV at ff_hot | above the 104 mV that a 250 mV tone at 200 Hz puts on vb, below the clip level, which follows vdda too |
| PERSIST | 400 cycles (25 ms) | half a period at 20 Hz, so no tone keeps one decision set that long |
| HOLD | 2048 cycles (128 ms) | about four common-mode time constants of test mode, so the outputs end near their settled level |
| satdet power at tt | 16.5 nW (9.2 nA) in its bench, 13.3 nW (7.4 nA) at reltol 1e-4, 0.5% of the front end's | nearly all of it the switching of its clock lines, reference plates and comparator nodes; the difference is the false flips of the latches at the default reltol (doc/satdet.md) |
| satdet load on each averaged node | 11.3 to 11.7 fF | a steady capacitance, 2.8% of Cavg, with under 0.01 fC moved per decision |

The table gives the model's recovery from a charge error on the gate nodes that clips the outputs,
with the block figures of each corner, from the sign-off run of `signoff run signoff/denmur.toml`.
The time is until both outputs stay within 20 mV of an instance without the error. The common-mode
error puts 0.4 V on every gate node, and the worse of its two signs is given.

| Figure (model) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Differential charge error, recovery on | at most 300 ms | 53.1 ms | 52.1 ms | 55.2 ms |
| Differential charge error, satdet cut off | | 20.1 s | 19.5 s | 21.5 s |
| Common-mode charge error, recovery on | at most 300 ms | 56.2 ms | 57.2 ms | 57.3 ms |
| Common-mode charge error, satdet cut off | | 24.4 s | 25.8 s | 23.5 s |
| Recovering cycles in 2 s of 500 mV at 20 Hz, 50 Hz and 1 kHz and 250 mV at 200 Hz | 0 | 0 | 0 | 0 |
| Recovering cycles in the phase-offset run | 0 | 0 | 0 | 0 |
| Power-up in normal mode, gates 0.5 V below their references, outputs within 150 mV of vcm, recovery on | | 31.1 ms | 32.3 ms | 29.1 ms |
| The same with satdet cut off | | 10.2 s | 12.6 s | 8.0 s |

Of the recovery time, 25 ms is PERSIST and the rest the test-mode decay. A step of the MEMS
source is a different case, because the pins then relax through their own bias network (2 s) and
the output follows them. A 100 mV differential step puts about 160 mV on the outputs, trips no
decision, and the outputs are back within 20 mV after 1.64 to 1.68 s either way. A 500 mV step
clips them. Recovery then enters twice, and the outputs settle within 20 mV after 15.6, 14.8 and
16.8 s against 13.2, 13.2 and 13.3 s with satdet cut off, because recovery removes the first error
and the pins' relaxation then drives the outputs the other way. It does shorten the time beyond a
trip level, from 1.06 to 1.11 s to 29 ms. These step figures are printed by the model bench and
carry no limit.

The whole circuit, every analog block as transistors and fbctl in d_cosim built with PERSIST 8 and
HOLD 16, starts from 400 mV of differential output offset and, in a second run, from both outputs
220 mV above vcm with the NMOS gates beyond the CMFB's range. At every corner fbctl enters recovery
at the eighth sampled decision, injects in every recovering cycle, and every decision is clear at
the end of the 6 ms run (bench recovery, rows recovery_entry, recovery_every_cycle,
recovery_no_early_injection and recovery_return). The capture run sets no decision at any corner
(row capture_no_decision). The trip levels hold between 125 and 225 mV at every corner and in every
one of 30 mismatch samples at tt (satdet bench, rows satdet_trip_min and satdet_trip_max).

![Outputs after a clipping charge error on the gate nodes, recovery on and off, model](plots/recovery.png)

## Layout

The OTA and the CMFB are drawn by layout/ota.tcl and layout/cmfb.tcl from the kit's device
generators, with the wiring drawn by the scripts. `signoff run signoff/ota.toml` and
`signoff run signoff/cmfb.toml` find no DRC error (KLayout deck and Magic's rules), match LVS, and
extract the netlists that every bench simulates.

| Block | Bounding box | Extracted wiring | Structure |
|---|---|---|---|
| ota | 1864.2 um2 | 274.7 fF | NMOS and PMOS input pairs each ABBA ABBA ABBA with a dummy finger at each end, NMOS tail from interdigitated unit fingers, cascodes mirrored side against side |
| cmfb | 424.2 um2 | 61.4 fF | C1 and C2 pairs mirrored about the ncmfb axis, p and n switches mirrored |

Each gate node carries about 19 fF of OTA wiring (an 18.7, bn 18.5, ap 19.0, bp 18.8 fF), in place
of the 20 fF estimate. The pictures are drawn from the GDS by denmur/layout_plot.py (`make plots`).

![OTA layout](plots/ota_layout.png)

![CMFB layout](plots/cmfb_layout.png)

## Offset

Offsets are untrimmed. Over the 30 fixed-seed mismatch samples of the ac bench (hold state, gates at
their settled level, extracted OTA and CMFB) the differential output offset spans -1.45 to +1.42 mV
at tt (sigma 0.70 mV), -1.41 to +1.39 mV at ss_cold and -1.47 to +1.43 mV at ff_hot. The output
common mode sits -15.5 to +6.8 mV from vcm at tt. These are figures without a limit, from
`signoff sim signoff/denmur.toml ac --corner C`. In normal mode the leakage of the saf adds to
them. With the two sides' junction currents 50% apart, the model reads 0.86, 1.12 and 16.8 mV at
tt, ss_cold and ff_hot (row leakage_offset).

## Block figures

| Block | Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ota | loop gain at 1 kHz with Cin, Cf and the gate nodes (row ota_loop_gain, at least 23.5 dB) | 42.9 dB | 41.0 dB | 44.7 dB | extracted, signoff/ota.toml |
| ota | tail current, both sides | 1.24 uA | | | schematic, bench/blocks/bias_tt.sp |
| bias | supply current | 0.60 uA | | | schematic, bench/blocks/bias_tt.sp |
| clkgen | non-overlap gap, least | 42.7 ns | 55.5 ns | 36.3 ns | schematic, bench/blocks/clkgen_tt.sp, by hand |
| clkgen | power | 29.5 nW | 23 nW | 46 nW | schematic, bench/blocks/clkgen_tt.sp, by hand |
| saf | Cc_eff from the charge of one injection | 11.5 fF | 13.5 fF | 9.4 fF | schematic, bench/leakage.sp |
| saf | rest level of a gate node from its reference with vb at vcm, k (vcm - vref), NMOS / PMOS gates | 8.5 / -27.5 mV | 4.2 / 5.7 mV | 9.6 / -76.3 mV | schematic, bench/leakage.sp in the model bench |
| saf | net leakage into a gate node, gmin 1e-15, worst node | 1.1 fA | 0.8 fA | -6.1 fA (PMOS gates) | schematic, bench/leakage.sp |
| saf | gate shift from leakage (row gate_leakage_shift, at most 60 mV) | 5.9 mV | 3.7 mV | 40.6 mV | schematic, bench/leakage.sp |
| cmfb | output common mode 47 cycles after a 100 mV start (row cm_residual, within 10 mV) | -5.1 mV | -1.4 mV | -4.6 mV | extracted, signoff/cmfb.toml |

The hold-state benches and the settled start of the whole-circuit benches use k = 0.15. The model
takes the rest level from the leakage deck at each corner instead. The bias references are set so that the settled gates keep the tails in
saturation with a further 60 mV of leakage shift either way, in every one of 30 mismatch samples
(rows tail_headroom, output_window, tail_headroom_mismatch and output_window_mismatch).

## Crossings

doc/crossings.md holds every row of the benches that `make crossings` runs, at the three sign-off
corners and at eight crossings of the supply, temperature, process and passive ranges. It is
generated, and names the run.
