# Sign-off cost

A run of .ci/run must stay under 150 CPU-minutes, so that a machine with two cores finishes it well
inside CI's 120 minutes, and each whole-circuit transient must stay under 6 CPU-minutes at tt on
one thread. Before this work the last clean-clone run took 268 CPU-minutes, and two later runs on a
loaded machine failed when the model bench and the testmode bench hit their time bounds.

## Where the time went

The whole-circuit benches (capture, testmode, inject, recovery, power) run fbctl in d_cosim behind
adc_bridge and dac_bridge models. ngspice sets the truncation tolerance trtol to 1 in any deck that
holds an XSPICE device (it prints "Reducing trtol to 1 for xspice 'A' devices"), while every analog
bench runs with the default of 7. The bridges and d_cosim themselves cost almost nothing. A 0.25 ms
slice of the testmode deck at tt, one thread, read with `rusage all`:

| Deck | trtol | Accepted timepoints | Iterations |
|---|---|---|---|
| as signed off, d_cosim and bridges | 1 | 1407 | 8167 |
| inject from a source, no XSPICE device | 7 | 591 | 3143 |
| that, plus one adc_bridge whose input is tied to 0 V | 1 | 1416 | 8063 |
| as signed off, `set xtrtol=7` | 7 | 588 | - |
| as signed off, `set xtrtol=3` | 3 | 766 | - |

The cost of satdet in those decks is its share of the equations (725 of 2180), which trtol does not
change.

## Choice of xtrtol

`set xtrtol=N` in a deck's control section overrides the value that ngspice forces. We ran the
figures that depend on it at tt with N = 1, 2, 3 and 7:

- Recovery bench, common-mode start, 3 ms, new exit rule: at 2 and 3 every decision at every clk
  edge, the exit at 1.729 ms and the end state match trtol = 1. At 7 satdet set decisions with vb
  15 to 28 mV below its trip level, the run left recovery at a different edge and the
  recovery_return row failed. At 5 the differential start came back inside the trip level at
  0.979 ms instead of 0.791 ms and left recovery one edge earlier.
- Testmode bench: the fitted tau reads 7.160, 7.059, 7.350 and 7.307 ms at 1, 2, 3 and 7. It moves
  by up to 4% with the timestep sequence and has no trend with the tolerance. The row allows 3.5 to
  12 ms and the model agreement 15%.
- Inject bench: one phi pulse per event at every setting. The printed step ratio reads 1.172,
  1.133 and 1.142 at 1, 3 and 7.
- Power bench: 3.3346, 3.3382 and 3.3378 uW at 1, 3 and 7.
- Capture bench: 18.0401, 18.0406 and 18.0410 dB at 1, 3 and 7, no decision at any.

The recovery bench, where vb crosses a trip level and satdet's decision at that crossing is what
the rows judge, sets xtrtol to 3, the loosest value at which satdet decides as it does at 1. In
capture, testmode, inject and power vb stays over 100 mV from every trip level, well beyond the
28 mV at which satdet erred at 7, and those decks set 7, the value that every analog bench runs
with. No decision was set in the capture run at 1, 3 or 7.  At tt the change removes a third
of the timepoints of the recovery deck and more than half of those of the others (testmode 43538
to 17968, capture 37801 to 14900).

## Other changes

- The recovery bench runs 3 ms instead of 6 ms, with a largest step of 5 us in place of 2 us. The
  exit comes at 1.73 to 1.79 ms at tt. At 3 ms vb stands 7 mV or less short of where it is at
  6 ms, and at least 14 mV inside its trip level (9 mV at 6 ms).
- The capture bench takes a largest step of 5 us in place of 2 us, which leaves 200 points in
  each period of its 1 kHz tone between the clock edges, where the truncation error sets the step
  anyway.
- The ac bench starts Newton with both outputs at vcm. Without it, every ac run spent about 1000
  iterations of plain Newton and a gmin stepping before it found the hold-state operating point,
  and one crossing case found a false one (design note on a false operating point of the ac bench).
  A run takes about 3 s instead of 12 s, with the same figures to 0.01 mV.
- The model bench's own guards against a hung simulator (15 and 10 minutes) sat near the run times
  on a loaded machine and stopped sound runs. They are now two hours, far above the bench's bound,
  which ends a run that hangs.

## CPU by bench

CPU seconds of one `signoff sim signoff/denmur.toml BENCH --corner tt` (user and system, /usr/bin/time,
one thread a run, the tool's own set-up included). "Before" is the revision before these changes,
run on 8 cores loaded with 6 to 15 other simulations. "After, loaded" is this revision at a load of
about 8, and "after, quiet" the same with only these runs on the machine.

| Bench | Runs in a sign-off | Before | After, loaded | After, quiet |
|---|---|---|---|---|
| capture | 3 | 809 | 355 | 202 |
| testmode | 9 (3, 3 in the model bench, 3 for saf_cc_tenfold) | 1005 (8 ms) | 395 (8 ms) | 186 (6.6 ms) |
| recovery, per start | 6 | 891 (6 ms) | 372 (3 ms) | 208 (3 ms) |
| inject | 3 | 162 | 97 (xtrtol 3) | 39 |
| power | 3 | 267 | 142 (xtrtol 3) | 59 |
| satdet | 42 (33, 3 in the model bench, 6 for two faults) | 141 (without the sense cycles) | 99 | 78 |
| ac, five runs | 33 sets | | | 38 |
| cmrange, in the model bench | 3 | 315 | 118 | |
| model bench | 3 | stopped at its bound | stopped at its bound | |

Every whole-circuit transient now takes 3.1 to 3.5 CPU-minutes at tt on a quiet machine, under the 6
CPU-minutes that a run may take. On a loaded machine they took 5.9 to 6.6.

The clean-clone run of .ci/run on 8f739c5 (empty HOME, CI=true) ended green after 84 minutes
and took 304.5 CPU-minutes, on 8 cores shared with two transistor power-up runs and a satdet mismatch
run (load 12 to 22). The same run before these changes took 268 CPU-minutes on a machine loaded by the
crossings and power-up runs. The two figures are not comparable run for run, and the per-run table
above shows the changes. From the quiet figures, the satdet bench (42 runs) is now the largest single
cost, about 55 CPU-minutes, followed by the model bench at its three corners and the nine testmode
runs. The run is still over 150 CPU-minutes, and signoff/pending keeps it open (signoff_cost).

## Open doubt on xtrtol 3

The match between xtrtol 3 and trtol 1 was checked at tt only. A rerun of the normal-mode power-up
at xtrtol 3 entered recovery 3 cycles earlier at ss_cold and left it 1 to 4 cycles earlier, so that
deck keeps trtol 1. The recovery bench met its rows at every corner in the clean-clone run, but its
decisions at ss_cold and ff_hot were not compared with trtol 1.
