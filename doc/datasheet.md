# Denmur datasheet

Denmur amplifies a capacitive MEMS microphone by Cin/Cf = 8 (18.1 dB) and holds its input bias
through sample-and-average injection, which gives a high-pass corner of about 25 mHz in normal mode
and about 25 Hz in test mode. The main results over the corners are in the README. This sheet adds
the curves and the block figures behind them. Every figure here is from the schematic, since no
block is drawn yet.

## Curves

The plots are drawn by denmur/plots.py (`make plots`) from typical-corner runs of the benches they
name.

![Gain from the pins, hold state](plots/ac_gain.png)

![Whole-circuit capture of a 1 kHz tone](plots/capture.png)

![Test-mode decay from a 100 mV differential offset](plots/testmode.png)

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

Block benches in bench/blocks, run by hand at the corners shown (schematic).

| Block | Figure | tt | ss_cold | ff_hot | Deck |
|---|---|---|---|---|---|
| ota | supply current | 1.20 uA | 0.97 uA | 1.49 uA | ota_tt.sp |
| ota | open-loop differential gain | 73.6 dB | 73.1 dB | 74.1 dB | ota_tt.sp |
| bias | supply current | 0.42 uA | 0.33 uA | 0.53 uA | bias_tt.sp |
| clkgen | non-overlap gap, least | 42.7 ns | 55.5 ns | 36.3 ns | clkgen_tt.sp |
| clkgen | power | 29.5 nW | 23 nW | 46 nW | clkgen_tt.sp |
| saf | Cc_eff, NMOS / PMOS gate | 12.1 / 12.1 fF | 11.2 / 11.4 fF | 11.5 / 11.6 fF | saf_tt.sp |
| saf | equilibrium shift k | 0.16 to 0.17 | 0.11 | 0.09 | saf_tt.sp |
| saf | net leakage into a gate node, gmin 1e-15 | | | 6.2 to 7.3 fA | saf_leak.sp |
| cmfb | common-mode settling from 100 mV to 1 mV | 750 us | 750 us | 750 us | cmfb_tt.sp |

The hold-state benches and the settled start of the whole-circuit benches use k = 0.15, the middle
of the measured range. The bias references are set so that the settled gates keep the tails in
saturation with a further 60 mV of leakage shift either way (rows tail_headroom and
output_window).
