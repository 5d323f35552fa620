# Denmur datasheet

Denmur amplifies a capacitive MEMS microphone by Cin/Cf = 8 (18.1 dB) and holds its input bias
through sample-and-average injection, which gives a high-pass corner of about 25 mHz in normal mode
and about 25 Hz in test mode. The main results over the corners are in the README. This sheet adds
the curves, the layout and the block figures behind them. The OTA and the CMFB are drawn in Magic and
every bench simulates them extracted (capacitance only). The bias, saf and clkgen are simulated
from their schematics with estimated wire loads.

## Curves

The plots are drawn by denmur/plots.py (`make plots`) from typical-corner runs of the benches they
name, with the OTA and the CMFB extracted and the other blocks as schematics.

![Gain from the pins, hold state](plots/ac_gain.png)

![Whole-circuit capture of a 1 kHz tone](plots/capture.png)

![Test-mode decay from a 100 mV differential offset](plots/testmode.png)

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
`signoff sim signoff/denmur.toml ac --corner C`. Charge injection and leakage mismatch of the saf
add to them in operation, and are not in this figure.

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.62 to 1.98 V |
| Temperature | -20 to 70 C |
| Sampling clock clk | 16 kHz, rail to rail |
| vcm | vdda/2 |
| Load | 1 pF on each output |
| Source | MEMS capacitance of about 4 pF per pin, biased through 100 Gohm |

## Power-up

The gate nodes settle only through injection. After power-up the host holds test_mode high for at
least five time constants of the pins' own bias network (10 s for a 100 Gohm, 20.5 pF pin), then
releases it. A shorter hold leaves the pins away from vcm, and as they return they drag the gate
nodes past the tail headroom.

## Block figures

| Block | Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| ota | loop gain at 1 kHz with Cin, Cf and the gate nodes (row ota_loop_gain, at least 23.5 dB) | 42.9 dB | 41.0 dB | 44.7 dB | extracted, signoff/ota.toml |
| ota | tail current, both sides | 1.24 uA | | | schematic, bench/blocks/bias_tt.sp |
| bias | supply current | 0.60 uA | | | schematic, bench/blocks/bias_tt.sp |
| clkgen | non-overlap gap, least | 42.7 ns | 55.5 ns | 36.3 ns | schematic, bench/blocks/clkgen_tt.sp, by hand |
| clkgen | power | 29.5 nW | 23 nW | 46 nW | schematic, bench/blocks/clkgen_tt.sp, by hand |
| saf | Cc_eff from the charge of one injection | 11.5 fF | 13.5 fF | 9.4 fF | schematic, bench/leakage.sp |
| saf | equilibrium shift k | 0.16 to 0.17 | 0.11 | 0.09 | schematic, bench/blocks/saf_tt.sp, by hand |
| saf | net leakage into a gate node, gmin 1e-15, worst node | 1.1 fA | 0.8 fA | -6.1 fA (PMOS gates) | schematic, bench/leakage.sp |
| saf | gate shift from leakage (row gate_leakage_shift, at most 60 mV) | 5.9 mV | 3.7 mV | 40.6 mV | schematic, bench/leakage.sp |
| cmfb | output common mode 47 cycles after a 100 mV start (row cm_residual, within 10 mV) | -5.1 mV | -1.4 mV | -4.6 mV | extracted, signoff/cmfb.toml |

The hold-state benches and the settled start of the whole-circuit benches use k = 0.15, the middle
of the measured range. The bias references are set so that the settled gates keep the tails in
saturation with a further 60 mV of leakage shift either way, in every one of 30 mismatch samples
(rows tail_headroom, output_window, tail_headroom_mismatch and output_window_mismatch).

## Crossings

doc/crossings.md holds every row of the benches that `make crossings` runs, at the three sign-off
corners and at eight crossings of the supply, temperature, process and passive ranges. It is
generated, and names the run.
