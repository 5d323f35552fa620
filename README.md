# Denmur

Denmur is a microphone front end for an always-on acoustic sensor chip on SKY130. It is a
capacitively coupled, fully differential low-noise amplifier with a gain of Cin/Cf = 8 (18.1 dB),
built around an inverter-based cascode OTA with split NMOS and PMOS gate nodes. Its DC feedback is
a sample-and-average network: each output is averaged on a switched capacitor at the 16 kHz
sampling rate, and the average is injected back into the input through a 10 fF capacitor about
16 times a second. That is a feedback resistance of about 6 Tohm and a high-pass corner near
25 mHz. A controller (fbctl) paces the injection by dividing the sampling clock by one of two
co-prime counts, chosen by a dithered second-order delta-sigma modulator, so the injections hold
no fixed phase to an in-band tone. A test pin makes it inject on every cycle, which moves the
corner to about 25 Hz for production test.

```
          pin inp --Cin--+ an (NMOS gate) --Cf-- outn     side a drives outn
                  --Cin--+ ap (PMOS gate) --Cf-- outn
          pin inn --Cin--+ bn (NMOS gate) --Cf-- outp     side b drives outp
                  --Cin--+ bp (PMOS gate) --Cf-- outp

   ota     inverter-based cascode, an ap -> outn and bn bp -> outp, 1 pF per output
   saf     outn -> Cs -> Cavg (vba) -> Cc -> an, ap on phi
           outp -> Cs -> Cavg (vbb) -> Cc -> bn, bp on phi
   cmfb    switched-capacitor common-mode feedback -> ncmfb (NMOS tail)
   clkgen  clk -> ph1, ph2 (non-overlapping); inject latched in ph1 -> phi
   bias    beta multiplier with start-up -> tail and cascode biases, vrefn, vrefp
   fbctl   clk, rst_n, test_mode -> inject (SystemVerilog, digital supply)
```

## Results

All figures are from the schematic (no block is drawn yet), from the run
`signoff run signoff/denmur.toml` at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C)
and ff_hot (ff, 1.98 V, 70 C). The whole-circuit rows run every analog block as transistors and
fbctl in Icarus through ngspice's d_cosim.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain at 1 kHz from the pins, feedback holding | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.05 | ac |
| Gain under mismatch, 30 samples | 17.5 to 18.5 dB | 18.035 to 18.049 | | | ac |
| Upper -3 dB frequency, 1 pF per output | at least 20 kHz | 143.5 | 121.7 | 173.6 | ac |
| Input-referred noise, 20 Hz to 10 kHz (.noise estimate, hold state) | at most 15 uVrms (stretch 10) | 8.13 | 7.76 | 8.44 | noise |
| Noise referred to the MEMS source (not a row) | | 15.5 | 15.2 | 15.6 | noise |
| Analog power | at most 5 uW at tt | 2.94 | | | power |
| Gain of a 1 kHz tone of about 5 mV at the pins, 5 ms whole-circuit transient, normal mode | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.04 | capture |
| Test-mode decay time constant, fitted over 6.25 ms from 100 mV | 3.5 to 12 ms | 7.14 | 7.11 | 7.76 | testmode |
| Phi pulses per inject event, short counts | exactly 1 | 1 | 1 | 1 | inject |
| Differential loop phase margin | at least 60 deg | 88.5 | 89.0 | 88.5 | stab |
| Common-mode loop phase margin | at least 45 deg | 89.8 | 89.9 | 89.6 | stab |
| Bias settling after supply ramps of 10 us and 1 ms | at most 500 us | 1.2 | 21.0 | 1.1 | startup |
| Least tail Vds, gates moved 60 mV either way for leakage | at least 150 mV | 218 | 165 | 268 | ac |
| Least output swing before a cascode leaves saturation, same gate moves | at least 150 mV | 316 | 316 | 319 | ac |

The curves and the block figures are in the datasheet (doc/datasheet.md).

The model rows (high-pass corner, test-mode settling, phase offset, model agreement), the
controller's bench and flow, and the layout are not built yet. They are listed, with every other
open item, in signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | input pins from the MEMS source |
| outp, outn | out | outputs, outp - outn = 8 (inp - inn), 1 pF each |
| vcm | in | output common-mode reference, vdd/2 |
| clk | in | 16 kHz sampling clock |
| inject | in | from fbctl |
| vba, vbb | out | averaged feedback nodes |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V, and ground |
| rst_n, test_mode | in | fbctl inputs, digital supply |

## Operation

ph1 is the high phase of clk and ph2 the low phase, separated by a non-overlap gap of 36 to 60 ns over the corners (clkgen block bench, schematic).
In ph1 each Cs samples its output and each Cc is charged between its averaged node and vcm. In ph2
Cs shares its charge with Cavg, and the Cc bottom plates move to their gate references (on every
ph2, which departs from the architecture; see doc/saf-phases.md). fbctl
changes inject only on the rising edge of clk (or while rst_n is low), and clkgen latches it
during ph1, so phi is high for exactly one ph2 after each inject event. In that phase the Cc top
plates connect to the gate nodes, and each gate settles where vgate - vref equals vb - vcm, moved
by the top-plate parasitic of Cc to vref + k (vcm - vref) with k between 0.09 and 0.17 (saf block bench, schematic).

The gate nodes have no DC path other than the injection. After power-up the host must hold
test_mode high for at least five time constants of the input pins' own bias network (10 s with a
100 Gohm, 20.5 pF MEMS pin), not just until the gates settle, because the floating pins drag the
gates with them as they return to vcm. By hand calculation, the normal-mode gate time constant with settled pins is
about a minute.

## Building and testing

The project needs ngspice 45 with d_cosim and Icarus Verilog, the SKY130 PDK under $PDK_ROOT,
Python 3 with numpy, and `signoff`, the project's sign-off command. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

    make sim     # capture bench at the typical corner; prints the gain
    make test    # pytest, then signoff run on each configuration in signoff/

.ci/run installs the Python packages and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf a file (ota, cmfb, saf, bias, clkgen) and the top level afe |
| rtl/ | fbctl and its d_cosim wrapper |
| bench/ | sign-off decks, hold-state and MEMS includes, block benches in bench/blocks |
| denmur/ | measurement scripts run after the decks, and the plot script |
| signoff/ | configuration, the copied limits, the pending list |
| tests/ | pytest of the measurement scripts |
| doc/ | design review, design notes on failures met, plots |
