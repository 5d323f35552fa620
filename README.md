# Denmur

Denmur is a microphone front end for an always-on acoustic sensor chip on SKY130. It is a
capacitively coupled, fully differential low-noise amplifier with a gain of Cin/Cf = 8 (18.1 dB)
from its input pins, built around an inverter-based cascode OTA with split NMOS and PMOS gate nodes.
Its DC feedback is a sample-and-average network: each output is averaged on a switched capacitor at
the 16 kHz sampling rate, and the average is injected back into the input through a 10 fF capacitor
about 16 times a second. That is a feedback resistance of about 6 Tohm and, from the pins, a
high-pass corner near 30 mHz. A controller (fbctl) paces the injection by dividing the sampling
clock by one of two co-prime counts (761 and 1279 cycles), chosen by a second-order delta-sigma
modulator whose input is slowly modulated, so that the mean interval is exactly 1000 cycles and the
injections hold no fixed phase to an in-band tone. A test pin makes it inject on every cycle, which
moves the corner to about 20 Hz for production test and power-up. A saturation detector (satdet)
compares each averaged node with vcm plus and minus about vdda/11, and when one decision holds for
25 ms fbctl injects on every cycle until the outputs are back, so a charge error or a supply event
that clips the outputs costs a fraction of a second rather than some 20 s. A real-number
SystemVerilog model of the front end (rtl/afe_model.sv) carries the long records: the high-pass
corner, the phase offset, power-up and recovery.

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
   bias    beta multiplier with static start-up -> tail and cascode biases, vrefn, vrefp
   satdet  clocked comparators, vba and vbb each against vcm +- vdda/11 -> sat[3:0]
   fbctl   clk, rst_n, test_mode, sat[3:0] -> inject, recovering (SystemVerilog, digital supply)
```

## Results

The OTA and the CMFB are drawn in Magic (layout/) and every bench simulates them extracted,
capacitance only. The bias, saf, clkgen and satdet are simulated from their schematics with
estimated wire loads, so a figure marked "extracted core" comes from the extracted OTA and CMFB
with the other blocks as schematics. The figures come from a run of `.ci/run` on a clean clone of
8f739c5, except the phase offset and the satdet rows, which come from the run on 12a1486, and the
satdet samples at ss_cold and ff_hot, which come from a `signoff sim` of the satdet bench of
6f8f11a at all three corners, and the noise referred to the MEMS source, which comes from a
`signoff sim` of the noise bench of be6e04b at all three corners. "Model" figures come from
rtl/afe_model.sv under Verilator, with its block figures simulated on the same netlists at the same
corner. `signoff run signoff/denmur.toml` judges every row at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 70 C), and
`signoff sim signoff/denmur.toml BENCH --corner C` gives the same figures bench by bench. The
whole-circuit rows run every analog block as transistors and fbctl in Icarus through ngspice's
d_cosim.

| Figure | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Gain at 1 kHz from the pins, feedback holding | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.04 | ac, extracted core |
| Gain under mismatch, 30 samples | 17.5 to 18.5 dB | 18.039 to 18.043 | | | ac, extracted core |
| Upper -3 dB frequency, 1 pF per output | at least 20 kHz | 148.1 | 115.2 | 189.5 | ac, extracted core |
| Noise referred to the pins, 20 Hz to 10 kHz (.noise estimate, hold state) | at most 15 uVrms (stretch 10) | 8.12 | 7.81 | 8.39 | noise, extracted core |
| Noise referred to the MEMS source (not a row) | | 15.4 | 15.3 | 15.5 | noise, extracted core |
| Analog power, satdet running (satdet's own share 16.5 nW in its bench, 13.3 nW without the simulator's false flips) | at most 5 uW at tt | 3.34 | | | power, extracted core |
| Gain of a 1 kHz tone of about 5 mV at the pins, 5 ms whole-circuit transient, normal mode, one injection at 2.99 ms | 17.5 to 18.5 dB | 18.04 | 18.04 | 18.04 | capture, extracted core |
| Test-mode decay time constant, fitted over 6.25 ms from 100 mV | 3.5 to 12 ms | 7.31 | 7.10 | 7.65 | testmode, extracted core |
| Normal-mode high-pass corner from the pins, over one whole modulation period | 15 to 40 mHz | 29.49 | 30.71 | 27.24 | model |
| Test-mode settling from 100 mV to 10 mV | at most 40 ms | 17.8 | 17.1 | 18.9 | model |
| Offset across 8 phases of a 10 mV, 32 Hz tone, worst of 8 start states, averaged over 104 s | at most 5 mV pp | 0.70 | 0.70 | 0.69 | model |
| Model test-mode time constant against the transistor fit | within 15% | 1.56% | 1.81% | 0.36% | model and its own testmode run |
| High-pass corner at 70 C over that at -20 C (stretch) | at most 1.5 | 1.006 | 1.007 | 0.979 | model |
| Controller bench failures, reset test unknown outputs | 0, 0 | 0, 0 | | | ctl, Icarus |
| Controller route violations; worst setup and hold slack, slow and fast, 5% derate | 0; at least 0 ns | 0; setup 31247.49 and 31248.95, hold 1.056 and 0.168 | | | flow, routed and extracted |
| Phi pulses per inject event, short counts | exactly 1 | 1 | 1 | 1 | inject, extracted core |
| Differential loop phase margin | at least 60 deg | 88.3 | 88.9 | 88.3 | stab, extracted core |
| Common-mode loop phase margin | at least 45 deg | 89.9 | 89.8 | 89.8 | stab, extracted core |
| Bias settling after supply ramps of 10 us and 1 ms and from the dead state at a steady supply | at most 500 us | 7.8 | 29.7 | 7.7 | startup, extracted OTA |
| Least tail Vds, gates moved 60 mV either way for leakage | at least 150 mV | 237 | 182 | 288 | ac, extracted core |
| The same, worst of 30 mismatch samples | at least 150 mV | 221 | | | ac, extracted core |
| Least output swing before a cascode leaves saturation, same gate moves | at least 150 mV | 311 | 297 | 326 | ac, extracted core |
| The same, worst of 30 mismatch samples | at least 150 mV | 295 | | | ac, extracted core |
| Worst gate shift from junction leakage, gmin 1e-15 | at most 60 mV | 5.9 | 3.7 | 40.6 | leakage, schematic |
| Gate shift after a 10 s test-mode power-up hold from 0.5 V below the references | at most 60 mV | 13.1 | 7.6 | 32.1 | model |
| Output swing from vcm after that hold | at most 150 mV | 0.45 | 0.58 | 8.64 | model |
| Differential offset from gate leakage, sides 50% apart | at most 40 mV | 0.87 | 1.12 | 16.8 | model |
| Trip levels of the four satdet decisions, |vb - vcm| | 125 to 225 mV | 173.4 to 176.7 | 156.4 to 160.0 | 189.6 to 193.3 | satdet, schematic |
| Decisions of the wrong level with each averaged node 300 mV above and below vcm, one decision at each, corners and 30 mismatch samples at tt | 0 | 0 | 0 | 0 | satdet, schematic |
| The same, 30 mismatch samples | 125 to 225 mV | 145.9 to 203.2 | 130.9 to 186.4 (outside sign-off) | 162.2 to 219.8 (outside sign-off) | satdet, schematic |
| Recovery from a differential charge error that clips the outputs, to within 20 mV; satdet cut off | at most 300 ms | 53.1 ms; 20.1 s | 52.1 ms; 19.5 s | 55.2 ms; 21.5 s | model |
| The same from a common-mode charge error, worse sign | at most 300 ms | 56.2 ms; 24.4 s | 57.2 ms; 25.8 s | 57.3 ms; 23.5 s | model |
| Recovering cycles with loud tones (500 mV at 20 Hz, 50 Hz, 1 kHz; 250 mV at 200 Hz) and in the phase-offset run | 0 | 0 | 0 | 0 | model |
| Entry to the end of recovery after a clipping charge error, with a tone at the clip level throughout, worst of 100, 200 and 300 Hz | at most 300 ms | 131.9 | 132.0 | 131.3 | model |
| Whole-circuit recovery from differential and common-mode starts: decisions to entry, cycles without injection, decisions at the end | 8, 0, 0 | 8, 0, 0 | 8, 0, 0 | 8, 0, 0 | recovery, extracted core |
| Clock edges with a satdet decision in the capture run | 0 | 0 | 0 | 0 | capture, extracted core |
| Differential output offset, hold state, 30 samples (not a row) | | -1.45 to +1.42 | -1.41 to +1.39 | -1.47 to +1.43 | ac, extracted core |
| OTA loop gain at 1 kHz in the front end's feedback | at least 23.5 dB | 42.9 | 41.0 | 44.7 | ota_block, extracted OTA |
| Output common mode 47 cycles after a 100 mV start | within 10 mV | -5.1 | -1.4 | -4.6 | cmfb settle, extracted CMFB |
| OTA area, bounding box | | 1864.2 um2 | | | signoff/ota.toml |
| CMFB area, bounding box | | 424.2 um2 | | | signoff/cmfb.toml |

Gain, noise and the high-pass corner are taken from the input pins, as the specification's rows
are. A MEMS source's own 4 pF is about a fifth of the 20.5 pF that its pin carries in all with the
pad and two Cin, so the gain from the MEMS voltage is far lower than 8. The source's bias network
(100 Gohm and 20.5 pF, 2 s) also adds a high-pass of its own from the MEMS voltage, above the front
end's corner.

`signoff run` judges the mismatch rows at tt. The OTA and CMFB rows come from their own
configurations (signoff/ota.toml and signoff/cmfb.toml), which also run DRC, LVS and extraction.
The specification's rows are the gain, its mismatch, the bandwidth, the noise, the power, the
capture, the test-mode decay, the model rows (high-pass corner, settling, phase offset, agreement
and the hot-to-cold ratio), the phase margins, the bias settling and the controller's bench, reset
test and flow. The inject, headroom, window, leakage, power-up, satdet, recovery, OTA loop-gain and
CMFB rows are the project's own. The curves, the layout, the pacing sweep and the block figures are in the datasheet
(doc/datasheet.md), and the model's equations in doc/model.md.

`make crossings` ran every block's shortest bench, satdet's included, at eight crossings of the
ranges (doc/crossings.md) with satdet and the static start-up in place. The ac mismatch rows at
sf, 1.98 V, 70 C were stopped part way. The open items, that one included, are listed in
signoff/pending, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | input pins from the MEMS source |
| outp, outn | out | outputs, outp - outn = 8 (inp - inn), 1 pF each |
| vcm | in | output common-mode reference, vdd/2 |
| clk | in | 16 kHz sampling clock |
| inject | in | from fbctl |
| vba, vbb | out | averaged feedback nodes |
| sat_ah, sat_al, sat_bh, sat_bl | out | satdet decisions (vba high, vba low, vbb high, vbb low), vdda logic, to fbctl's sat[3:0], read at the rising edge of clk. Transient runs at the default reltol show a false 15 ns flip at the start of ph2, a simulation artifact (doc/satdet.md) |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V, and ground |
| rst_n, test_mode | in | fbctl inputs, digital supply |
| recovering | out | fbctl output, high while it runs its saturation recovery, digital supply |

## Operation

ph1 is the high phase of clk and ph2 the low phase, separated by a non-overlap gap of 36 to 60 ns over the corners (clkgen block bench, schematic).
In ph1 each Cs samples its output and each Cc is charged between its averaged node and vcm. In ph2
Cs shares its charge with Cavg, and the Cc bottom plates move to their gate references on every
ph2. The alternative, moving them only in an inject phase, leaks no less: a leakage run of both
timings at ff, 70 C and both supplies differed by under 0.001 fA at every gate node with vb at vcm
and 150 mV either side (bench/blocks/saf_leak.sp, schematic; doc/saf-phases.md). fbctl
changes inject only on the rising edge of clk (or while rst_n is low), and clkgen latches it
during ph1, so phi is high for exactly one ph2 after each inject event. In that phase the Cc top
plates connect to the gate nodes, and each gate settles where vgate - vref equals vb - vcm, moved
by the top-plate parasitic of Cc and the switches' charge to vref + k (vcm - vref), which the model
bench reads from the saf at each corner (doc/model.md).

The gate nodes have no DC path other than the injection. After power-up the host must hold
test_mode high for at least five time constants of the input pins' own bias network (10 s with a
100 Gohm, 20.5 pF MEMS pin), not just until the gates settle, because the floating pins drag the
gates with them as they return to vcm. The model rows powerup_hold and powerup_window run that
sequence from gates 0.5 V below their references.

In normal mode fbctl injects every 761 or 1279 cycles. A second-order delta-sigma modulator
counting in cycles picks the count, and a triangle of +-160 cycles over 128 injections moves its
input, so the mean interval is exactly 1000 cycles (fb = 16.000 Hz) while the instants spread over
many periods of a tone near a multiple of fb. The design note on injection pacing gives the choice.

satdet decides in every ph2 whether vba or vbb stands more than its trip level above or below vcm,
and holds the four decisions through the rising edge of clk, where fbctl samples them as sat[3:0].
fbctl counts each decision on its own and enters recovery once one has been set in 400 consecutive
cycles (PERSIST, 25 ms). It then injects on every cycle, as in test mode, until 2048 cycles (HOLD,
128 ms) have passed since a decision was last held for PERSIST cycles, and returns to its pacing with
the state it left. recovering is high for that whole time. Recovery thus ends on the same DC test
that starts it. While it runs, the returning Cc let vb follow a loud tone, which sets a decision in
part of every period, and that alone neither starts nor extends it. Loud audio cannot trip it either,
because the averaging passes a tone of 20 Hz or more to vb for less than half its period, and a
clipped tone sets the high and the low decision of one vb in turn, which are counted apart.
test_mode and rst_n override recovery. The bias starts from any state: a weak pull-up that only conducts while the core is dead
turns its start-up device on, and a copy of the core current turns it off (doc/bias-startup.md).

## Building and testing

The project needs ngspice 45 with d_cosim and Icarus Verilog, Verilator, Magic and Netgen, Yosys and
OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3,
and `signoff`, the project's sign-off command. The last line of a `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list (signoff/pending).

    make sim     # capture bench at the typical corner; prints the gain
    make test    # pytest, then signoff run on each configuration in signoff/

Both targets set themselves up. `make setup` makes a virtual environment in build/venv with the
Python on the PATH (BASE_PYTHON) and installs this package with its test extra (numpy, pytest)
into it, so a system Python that refuses pip installs serves as well. Every Python step, signoff's
post scripts and command benches included, runs from that environment. The build draws the OTA and the CMFB into build/layout
with Magic, compiles the controller for d_cosim and builds the model's testbenches with Verilator
(build/model). .ci/run checks the tools and calls `make test`. flow/run takes the controller through
the stock OpenROAD flow on sky130_fd_sc_hd in about 2.5 minutes, as the bench flow.

A run of .ci/run on a clean clone of 12a1486 on two cores (empty HOME, CI=true, nothing else on the
machine, `taskset -c 0,1`) ended green after 78.6 minutes and took 151.8 CPU-minutes (user and
system, /usr/bin/time). The same on four cores at 6f8f11a, which differs only in two pacing tests,
took 48.7 minutes and 157.3 CPU-minutes. A 2-core machine thus finishes inside CI's 120 minutes,
but the run is still over the 150 CPU-minutes asked for, and signoff/pending says so
(signoff_cost). The commits after 12a1486 change only documents and the pending list. Each whole-circuit transient
at tt takes 3.7 CPU-minutes or less (capture 3.7, testmode 3.5, recovery 3.2 a start, power 1.3,
inject 1.0, `signoff sim` of 6f8f11a's benches, six runs side by side on 8 cores). The design note on sign-off cost gives the CPU of
each bench before and after, and what still costs most.

Five make targets run outside CI, and their results are committed:

    make crossings   # each block's shortest bench at the crossings of the ranges -> doc/crossings.md
    make crossing BENCH=ac CORNER=sf_1v98_70   # one bench at one crossing, into doc/crossings.md
    make sweep       # phase offset against tone frequency on the model -> doc/sweep.csv
    make powerup     # transistor power-up without a settled start, test mode and normal mode -> doc/powerup.md
    make plots       # datasheet curves and layout pictures -> doc/plots, after build/venv/bin/python3 -m pip install '.[plot]'

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf a file (ota, cmfb, saf, bias, clkgen, satdet) and the top level afe |
| rtl/ | fbctl, its d_cosim wrapper, and the real-number model afe_model |
| layout/ | Magic scripts that draw the OTA and the CMFB from the kit's device generators |
| bench/ | sign-off decks, hold-state and MEMS includes, the crossings and power-up configurations, block benches in bench/blocks, the model testbench in bench/model, the controller's Icarus benches in bench/ctl |
| denmur/ | measurement scripts run after the decks, the model, controller and sweep commands, and the plot script |
| flow/ | OpenROAD flow configuration, constraints and run script for fbctl |
| signoff/ | configurations (the front end, and the drawn ota and cmfb), the copied limits, the pending list |
| tests/ | pytest of the measurement scripts and the model, test inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | design review, design notes on failures met, plots |
