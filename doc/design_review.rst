Design review
=============

The plan was reviewed before any circuit was drawn, by reading the kit's models and by hand
calculation. Each row below is a case that breaks the plan as first written, what we changed, and
the bench or run that now covers it. Rows 9 and 10 came from a second reading of the plan, rows 11
to 15 from a review of the first cut as built (its netlists, benches, waveforms and controller),
rows 16 to 19 from a review of the saturation recovery, the static start-up and the next
leaves to draw, against the signed-off design, and row 20 from a review of the programmable-gain
stage's plan that also holds for the front end as built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fbctl changes inject on the clk rising edge, which also ends ph2. ph2 falls a few
       nanoseconds later, so phi = ph2 and inject glitches at the start of each inject cycle and a
       normal-mode event injects twice, which doubles the high-pass corner.
     - serious
     - clkgen latches inject while ph1 is high and builds phi from the latched copy.
     - inject bench: exactly one phi pulse in every event (rows inject_once and
       inject_never_missed), and the output step per event against (Cc/Cf)(vbb - vba).
   * - 2
     - A gate node shared by the NMOS and PMOS inputs cannot keep both tails in saturation. The
       regular pfet_01v8 leaves about 20 mV across the PMOS tail at tt, and with the low-threshold
       device the ff_hot window shrinks to about 40 mV.
     - serious
     - pfet_01v8_lvt input pair, a gate node per input device with its own Cin, Cf and
       injection, and Cc bottom plates that move from vcm to the gate reference. vrefn and vrefp
       come from input-device replicas in bias.
     - ac bench prints ptail_vds_mv, ntail_vds_mv, swing_up_mv and swing_down_mv from its
       operating point at every corner, and the rows tail_headroom and output_window hold them
       with the gates moved 60 mV either way, at every corner and in every one of 30 mismatch
       samples. `make crossings` runs every bench at eight crossings of the ranges (doc/crossings.md);
       the output window under mismatch at ff, 1.62 V, 70 C and the leakage deck at fs, 1.62 V,
       -20 C are listed in signoff/pending.
   * - 3
     - A second-order DSM whose input sits near 1/2 falls into the idle pattern 0101, so a 32 Hz
       tone is sampled at fixed phases and leaves 15 to 130 mV of phase-dependent offset.
     - serious
     - Zero-mean LFSR dither inside the loop, x1 + x2 near 2000, an input away from low-order
       fractions, and the pair chosen by the phase metric.
     - Replaced by rows 11 to 13. The in-loop dither and the 0.03 metric did not hold, and the
       landed pacing built on them fails on the model (tests/test_pacing_model.py).
   * - 4
     - In test mode the returning Cc share charge with Cavg in ph1, which the first equations left
       out. A model without it misses the transistor time constant by over 20%.
     - serious
     - The model carries the sharing per phase, with Cc_eff and Cavg from a block simulation.
     - model_agreement row at every corner (model bench against its own transistor test-mode
       run), and tests/test_model.py, which checks the update rule against two test-mode cycles
       worked by hand.
   * - 5
     - With the MEMS model attached, the OTA noise reaches the output with a gain that is neither
       the pin gain nor the MEMS gain, so inoise_total misreads the noise figure.
     - moderate
     - The figure is the output noise over the 1 kHz pin gain with the pins driven through a
       noiseless 1 kohm. The MEMS-referred figure is printed beside it and is not a row.
     - noise bench prints irn_uvrms and irn_mems_uvrms.
   * - 6
     - The kit's junctions leak about 70 fA from a minimum drain at 70 C. Through I/(fb Cc) a net
       22 fA moves a gate node by over 100 mV, and ngspice's default gmin hides it.
     - moderate
     - Minimal node-side diffusions on the inject switches, NMOS and PMOS leakage balanced at
       70 C, 10 fA net per gate node as the budget, and leakage runs at gmin = 1e-15.
     - leakage bench at every corner (row gate_leakage_shift, at most 60 mV), and
       bench/blocks/saf_leak.sp outside sign-off. The model carries each gate node's current
       from the leakage deck and a 50% difference between the sides (row leakage_offset, at most
       40 mV).
   * - 7
     - The capture run holds 80 clock cycles and the first normal-mode injection comes hundreds of
       cycles after reset, so capture never uses the inject path.
     - moderate
     - The inject bench carries the inject path.
     - inject bench, as for row 1.
   * - 8
     - The gate nodes settle only through injection. A power-up that leaves them far from their
       references pins the outputs for seconds.
     - moderate
     - The host holds test_mode high after power-up (see row 9 for how long).
     - Model rows powerup_hold and powerup_window (gates 0.5 V below their references, 10 s of
       test mode, then normal mode), and the transistor power-up run without .ic
       (`make powerup`, doc/powerup.md).
   * - 9
     - After a power-up hold of 250 ms the floating pins are still 0.34 V from vcm, because they
       return through 100 Gohm and 20.5 pF (2 s). When test mode ends the pins fall and drag the
       gate nodes by about 0.25 V, past the tail headroom, and the normal-mode gate time constant
       with settled pins is about 57 s.
     - serious
     - The hold rule is five pin time constants (10 s with the plan's MEMS source) rather than
       250 ms, and the datasheet states it so.
     - Model rows powerup_hold and powerup_window, with the pins' bias network in the model.
   * - 10
     - The top-plate parasitic of each Cc moves between vb and the gate node, so a gate settles at
       vref + k (vcm - vref), not at vref. At ff_hot that puts the PMOS gates about 85 mV low, and
       leakage can add 50 mV. Hold-state benches that force the ideal equilibrium pass at a bias
       the circuit never reaches.
     - serious
     - The hold-state sources and the settled start of every whole-circuit transient use
       vref + k (vcm - vref), with k from the saf block simulation, and bias offsets vrefn and
       vrefp so that the settled gates land where the replicas intend.
     - ac, noise and stab benches (hold state) and capture, testmode and inject (settled start).
       The model bench reads k and the leakage from the saf at each corner and carries both.
   * - 11
     - The landed pacing (x1 = 953, x2 = 1033, input 554/1024) has a mean rate of 16.06 Hz. A
       sequence model of the loop gives 147 mV peak to peak over eight phases for a tone at 2 fb
       (32.12 Hz) and 132 mV at 3 fb, because the DSM keeps the injections within a few counts of a
       uniform grid and shapes its own dither the same way.
     - serious
     - A mean interval of exactly 1000 cycles, so the 32 Hz tone sits on 2 fb, and a slow zero-mean
       modulation of the DSM input chosen on the model.
     - Model row phase_offset at 32 Hz at every corner, and tests/test_pacing_model.py, in which
       the landed pacing reads over 50 mV at 32.12 Hz and a fixed 1000-cycle rate over 50 mV at
       32 Hz. The pacing and the candidates tried are in the design note on injection pacing.
   * - 12
     - Two counts lock wherever f x1 / fs and f x2 / fs are both near whole numbers, whatever the DSM
       picks. With x1 = 809 and x2 = 1193 a 120 Hz tone gives about 50 mV.
     - serious
     - Screen the pair for such tones from 20 Hz to 10 kHz, sweep the model around each, and name
       any tone that still misses in the datasheet.
     - tests/test_model.py flags 119.9 Hz for (809, 1193), and `make sweep` runs the model from
       20 to 200 Hz in 0.125 Hz steps and at every screened tone above (doc/sweep.csv). The
       datasheet names the tones that still miss.
   * - 13
     - The phase offset depends on chance and on the reset state. Over 64 s even random pacing fails
       one seed in five at 32 Hz.
     - serious
     - Average over 400 s and take the worst over eight start states as well as eight phases.
     - Model row phase_offset (worst of eight start states), with the best state printed
       beside it.
   * - 14
     - With the Cc bottom plates moved in every ph2, the resting top plate follows vb, and a 150 mV
       trough could bring the NMOS inject switch near turn-on when hot.
     - moderate
     - Both timings were simulated. The every-ph2 timing adds under 0.001 fA at every gate node,
       supply and level of vb against the inject-only timing, so it stays (design note on the saf
       bottom-plate timing).
     - bench/blocks/saf_leak.sp at ff, 1.62 and 1.98 V, 70 C, gmin 1e-15, vb at vcm and 150 mV
       either side, both timings (outside sign-off). The leakage bench gives the gate shift from
       leakage at every corner (row gate_leakage_shift).
   * - 15
     - The capture run had no injection in its 5 ms, so an injection glitch during audio would go
       unseen.
     - moderate
     - The capture bench compiles fbctl with a first count of 48 cycles, so one normal-mode
       injection falls near 3 ms, inside the gain window. Its post script prints the instant and
       fails where there is none.
     - capture rows capture_typical and capture at every corner, with inject_ms printed.
   * - 16
     - A detector on vba - vbb cannot see a common-mode fault. After power-up from supplies at 0 the
       PMOS gates sit about 0.5 V below vrefp and both outputs near 1.40 V, while vba - vbb is only
       the mismatch, so recovery never runs. A model that forces outn = -outp would pass such a
       start falsely.
     - serious
     - Four decisions in satdet, vba and vbb each against vcm plus and minus about 165 mV, HOLD of
       2048 cycles to cover the 32 to 36 ms common-mode time constant of test mode, and an output
       common mode in the model read from a block simulation of the CMFB's range.
     - satdet rows satdet_trip_min and satdet_trip_max at every corner and over 30 mismatch
       samples; the whole-circuit recovery bench from a common-mode start (rows recovery_entry,
       recovery_every_cycle and recovery_return at common = 1); model row recovery_common_mode;
       the transistor power-up in normal mode of `make powerup` (doc/powerup.md).
   * - 17
     - A 100 mV step of the MEMS source, with the pins relaxing through their own bias network
       (2 s), keeps moving the output after recovery has removed the first error, so a 20 mV row
       within 200 ms fails and recovery re-enters.
     - serious
     - The recovery-time limit applies to a charge error on the gate nodes. The source step is
       printed with recovery on and off.
     - Model rows recovery_differential and recovery_common_mode; the model bench prints the
       step figures (step_100mv_on_settle_s and the like) for 100 mV and 500 mV steps.
   * - 18
     - Loud bass at legitimate levels trips a short PERSIST, because the averaging passes bass
       whole. A clipped tone sets the high and the low decision of one vb in turn with almost no
       gap, so an OR of the decisions looks like a fault.
     - serious
     - PERSIST of 400 cycles (25 ms), with each decision counted on its own.
     - Model row no_false_recovery_tones (20 Hz, 50 Hz and 1 kHz at 500 mV, 200 Hz at 250 mV) and
       no_false_recovery_phase; the ctl bench checks entry after exactly PERSIST decisions, none
       after PERSIST - 1, and none on alternating decisions.
   * - 19
     - The saf's balancing device Xkn relies on a token source area that the kit's generators
       cannot draw. Drawn as generated it doubles its p+ area on the NMOS gate node and the net
       leakage at ff, 70 C goes from -4 fA to +62 fA, a gate shift of about 410 mV.
     - serious
     - The saf schematic takes only drawable areas before saf_side is drawn.
     - Not built yet, listed in signoff/pending (saf_drawable_areas).
   * - 20
     - Recovery cannot end while a loud tone plays. During recovery the returning Cc share the
       gate level with Cavg in every ph1, so vb follows the output with a gain of about 0.6 at
       200 Hz, and a tone at the clip level (about 290 mV per side) sets a decision in part of
       every period. fbctl reloaded HOLD on any set decision, so recovering stayed high, and the
       corner near 25 Hz, for as long as the tone played.
     - serious
     - While recovering, fbctl reloads HOLD only on a cycle where some decision has been set for
       PERSIST consecutive cycles, the same DC test that starts recovery.
     - Model row recovery_exit_tones (a clipping charge error under a tone at the clip level at
       100, 200 and 300 Hz, recovering falls within 300 ms of the entry); the ctl bench checks
       that short runs during recovery do not extend it, that a decision held for PERSIST cycles
       reloads HOLD, and a clipped 200 Hz tone on the product's timing; planted fault
       fbctl_hold_on_any (the old rule) caught by the ctl bench.
