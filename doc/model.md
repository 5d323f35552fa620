# Real-number model

rtl/afe_model.sv is a discrete-time model of the front end with one update per sampling cycle.
It carries charge, not transfer functions, so test mode, normal mode and power-up come out of the
same equations. fbctl drives it as RTL, and bench/model/model_tb.sv runs 64 instances of the pair
under Verilator, one for each controller start state and tone phase.

## Equations

Every voltage is taken from its rest level: a gate node from its reference (vrefn or vrefp), a
pin and an output from vcm. Each gate node g holds a charge q_g, and each pin a charge q_pin.

    (Cin + Cf + Cgate) v_g - Cin v_pin - Cf v_out = q_g
    (Cmems + Cpad + 2 Cin) v_pin - Cin (v_gn + v_gp) - Cmems v_source = q_pin

The OTA holds the weighted gate levels of the two sides equal and the output common mode at vcm,
so with q_a and q_b the mean gate charges of the two sides

    Cf vod = (G Cf / Cin) (Cin (v_pin,p - v_pin,n) + q_a - q_b)

which is solved together with the pin equations, and each output is then clamped to the output
window. The pins and gate nodes follow from their charges. A sampling cycle is evaluated at the
rising edge of clk, first the ph2 that the edge ends and then the ph1 that it starts:
- ph2: Cs shares with Cavg, vb = (Cavg vb + Cs v_s) / (Cavg + Cs).
- ph2 with inject: each Cc brings q_g += Cc_eff (v_top - v_g + k (vcm - vref)) to its gate node,
  and its top plate is left at the gate.
- Over the cycle: each gate node gets its junction current over fs, and each pin returns to vcm
  through its 100 Gohm.
- ph1: Cs samples its output. Each Cc goes back to Cavg, vb = (Cavg vb + sum of shares) /
  (Cavg + 2 Cc_eff). A Cc that injected in the last ph2 shares Cc_eff (v_top + (1 - k)(vcm - vref)),
  which brings the gate's charge back to vb. A resting one shares Cc_eff v_top at the level of the
  last ph1.

The returning share is what lengthens the test-mode time constant beyond Cf / (fs Cc). Without it
the model would miss the transistor fit by over 20% (finding 4 of the design review).

## Parameters

The model bench (denmur/model.py, bench model in signoff/denmur.toml) simulates its blocks at the
corner through signoff's header and netlist, then passes each figure as a plusarg of the same name.

| Parameter | Source |
|---|---|
| Cc_eff and k for NMOS and PMOS gates | bench/leakage.sp: charge of one injection with vb 300 mV apart on the two sides, and with vb at vcm |
| Junction current into each gate node | bench/leakage.sp at gmin 1e-15, vb at vcm |
| vrefn, vrefp, vcm | bench/leakage.sp |
| Gain from the pins, output window | bench/ac.sp, hold state, gates at their settled level |
| Cin, Cf, Cs, Cavg | bench/model/capacitors.sp, the kit's MIM at the corner |
| Cgate | 1 pF, an estimate of the gate and wiring load of each gate node |
| Leakage mismatch | side a's currents 1.25 and side b's 0.75 times the block figure |

The kit models no mismatch of junction leakage. A 30-sample mismatch run of the leakage deck at
ff_hot moved a gate node's current by 0.02 fA (sigma) of its 4 fA, so the model takes a 50%
difference between the sides in its place. The bench also runs bench/leakage.sp and the capacitor
deck at -20 and 70 C for the hot-to-cold ratio of the high-pass corner.

## Figures

| Figure | Run |
|---|---|
| tau_error_pct | the model's test-mode decay from 100 mV and the transistor testmode deck, each fitted over 6.25 ms from 0.25 ms |
| test_settle_ms | test mode, time until the offset stays under a tenth of its start |
| hp_corner_mhz | normal mode from +100 mV and -100 mV, the decay of their half difference over one whole modulation period |
| phase_offset_mvpp | 32 Hz, 10 mV tone at the pins, mean output after 26 s over 400 s, peak to peak over 8 phases, worst of 8 start states |
| hp_ratio_hot_cold | hp_corner with the block figures at 70 C over that at -20 C |
| powerup_gate_shift_mv, powerup_swing_mv | gates 0.5 V below their references, pins at vcm, 10 s of test mode, then 30 s of normal mode |
| leakage_offset_abs_mv | mean output of the phase-offset runs |

The update rule is checked against two test-mode cycles worked by hand (tests/test_model.py).
