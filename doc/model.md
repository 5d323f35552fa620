# Real-number model

rtl/afe_model.sv is a discrete-time model of the front end with one update per sampling cycle.
It carries charge, not transfer functions, so test mode, normal mode and power-up come out of the
same equations. fbctl drives it as RTL, and bench/model/model_tb.sv runs 64 instances of the pair
under Verilator, one for each controller start state and tone phase (model_tb), or eight for the
recovery, tone, exit, step and free power-up runs (lanes_tb).

## Equations

Every voltage is taken from its rest level: a gate node from its reference (vrefn or vrefp), a
pin and an output from vcm. Each gate node g holds a charge q_g, and each pin a charge q_pin.

    (Cin + Cf + Cgate) v_g - Cin v_pin - Cf v_out = q_g
    (Cmems + Cpad + 2 Cin) v_pin - Cin (v_gn + v_gp) - Cmems v_source = q_pin

The OTA holds the weighted gate levels of the two sides equal, so with q_a and q_b the mean gate
charges of the two sides

    Cf vod = (G Cf / Cin) (Cin (v_pin,p - v_pin,n) + q_a - q_b)

which is solved together with the pin equations, and half of vod is clamped to the output window.

The output common mode is held at vcm by the CMFB only while the gates stay inside its range. A
block simulation at the corner (bench/model/cmrange.sp) moves the NMOS gates together, and then
the PMOS gates, from their settled levels with the differential loop closed and ncmfb at its
switched-capacitor equilibrium, and gives the output common mode cm_n(s) and cm_p(s) for shifts s
from -0.5 to 0.5 V. The NMOS gates low or the PMOS gates high take the outputs to the rail beyond
a range of about 0.3 V. With n0 and p0 the common shifts of the NMOS and PMOS gates for outputs at
vcm, and a the share of an output move that reaches a gate through Cf and the pins,

    cm = cm_n(n0 + a cm) + cm_p(p0 + a cm)
    a = (Cf + 2 Cin Cf alpha / beta) / (Cin + Cf + Cgate)

whose right side falls as cm rises, so it has one root. Each output is cm plus or minus half of
vod, clamped at the rails. The pins and gate nodes follow from their charges. A sampling cycle
runs from the falling edge of clk, where ph2 starts, to the rising edge, first the ph2 that the
edge ends and then the ph1 that it starts:
- ph2, at the falling edge: Cs shares with Cavg, vb = (Cavg vb + Cs v_s) / (Cavg + Cs), and satdet
  decides on that vb: sat[0] is vba > trip_ah, sat[1] vba < -trip_al, sat[2] vbb > trip_bh and
  sat[3] vbb < -trip_bl. The decisions hold until the next falling edge, so fbctl reads them at the
  rising edge.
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
| Cin, Cf, Cs, Cavg | bench/model/capacitors.sp, the kit's MIM at the corner, and satdet's input capacitance added to Cavg |
| trip_ah, trip_al, trip_bh, trip_bl | bench/satdet.sp, where each decision sets on an outward ramp |
| cm_n, cm_p | bench/model/cmrange.sp, 41 shifts from -0.5 to 0.5 V |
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
| phase_offset_mvpp | 32 Hz, 10 mV tone at the pins, mean output after 26 s over 104 s (13 modulation periods), peak to peak over 8 phases, worst of 8 start states |
| hp_ratio_hot_cold | hp_corner with the block figures at 70 C over that at -20 C |
| powerup_gate_shift_mv, powerup_swing_mv | gates 0.5 V below their references, pins at vcm, 10 s of test mode, then 30 s of normal mode |
| leakage_offset_abs_mv | mean output of the phase-offset runs |
| recovery_diff_ms, recovery_cm_ms | normal mode with a charge error on the gate nodes that clips the outputs (differential 1.2 V at the outputs, and 0.4 V on every gate node either way), time until both outputs stay within 20 mV of an instance without the error; the worse sign for the common mode |
| recovery_diff_off_s, recovery_cm_off_s | the same with satdet cut off from fbctl |
| tone_recovery_cycles | recovering cycles in 2 s of tones at the outputs: 500 mV differential at 20 Hz, 50 Hz and 1 kHz, 250 mV at 200 Hz |
| phase_recovery_cycles | recovering cycles in the phase-offset run, every lane |
| recovery_tone_exit_ms | the differential charge error of the recovery run under a tone at the output window, on from the start at 100, 200 or 300 Hz, one tone to a lane, for 2 s: time from the first entry to the last fall of recovering, worst tone |
| step_100mv_on_settle_s and the like | 100 mV and 500 mV differential steps of the MEMS sources, recovery on and off: time until both outputs stay within 20 mV of an instance without the step, recovery entries and the longest run of cycles with a decision set |
| free_start_ms, free_start_off_s | power-up in normal mode with no test_mode hold, gates 0.5 V below their references: time until both outputs stay within 150 mV of vcm, recovery on and off |
| cm_range_n_mv, cm_range_p_mv | common gate shifts at which the output common mode leaves 50 mV, NMOS downward and PMOS upward |

The update rule is checked against two test-mode cycles worked by hand (tests/test_model.py), and
the decisions and the common-mode root against cases worked by hand
(tests/test_model_saturation.py).

## Recovery exit

fbctl enters recovery when one decision has been set for PERSIST consecutive cycles (400), and
ends it HOLD cycles (2048) after the last cycle on which some decision has been set for PERSIST
cycles. A decision that comes and goes in shorter runs during recovery does not extend it. The
exit uses the same DC test as the entry because the returning Cc share the gate level with Cavg in
every ph1 of a recovery, so vb follows the output with a gain of about 0.6 at 200 Hz and a tone at
the clip level sets a decision in part of every period.

The exit run gives lanes 0 to 2 the differential charge error of the recovery run and a tone from
the start, whose amplitude at the outputs is the model's output window (the window plusarg, 312.5
mV per side at tt). Each lane prints its first entry, the time from it to the last fall of
recovering, and its entries. A lane still recovering at the end of the 2 s run gives the time to
the end.

Results at tt on the model (lanes_tb with the block figures of a tt model bench run):

| Tone | Entry | Entry to the fall of recovering | Entries |
|---|---|---|---|
| 100 Hz | 25.06 ms | 130.06 ms | 1 |
| 200 Hz | 25.06 ms | 131.31 ms | 1 |
| 300 Hz | 25.06 ms | 131.94 ms | 1 |

The same lanes with the block figures that the bench passes to its 70 C and -20 C high-pass runs
fall within 0.1 ms of these. A lanes_tb built with the earlier rule, which reloaded HOLD
on any set decision, was still recovering at the end of the 2 s run in every lane. The recovery,
tone, step and free runs at tt print the same lines under both rules. The exit run has not been
made at ss_cold or ff_hot.
