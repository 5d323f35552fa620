# Sign-off cost

A run of .ci/run must stay under 150 CPU-minutes, so that a machine with two cores finishes it well
inside CI's 120 minutes, and each whole-circuit transient must stay under 6 CPU-minutes at tt on
one thread. The clean-clone runs before this work took 268 CPU-minutes, and 304.5 on 8f739c5 with
the machine shared with other simulations, and two runs on a loaded machine failed when the model
bench and the testmode bench hit their time bounds. The changes below cut the cost without
removing a corner, a mismatch sample, a row, a fault or a block, and without easing a limit.

## Truncation tolerance of the d_cosim decks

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

`set xtrtol=N` in a deck's control section overrides the value that ngspice forces. The figures
that depend on it, run at tt with N = 1, 2, 3 and 7:

- Testmode bench: the fitted tau reads 7.160, 7.059, 7.350 and 7.307 ms. It moves by up to 4% with
  the timestep sequence and has no trend with the tolerance. The row allows 3.5 to 12 ms and the
  model agreement 15%.
- Inject bench: one phi pulse per event at every setting. The printed step ratio reads 1.172,
  1.133 and 1.142 at 1, 3 and 7.
- Power bench: 3.3346, 3.3382 and 3.3378 uW at 1, 3 and 7.
- Capture bench: 18.0401, 18.0406 and 18.0410 dB at 1, 3 and 7, no decision at any.
- Recovery bench: at 7 satdet set decisions with vb 15 to 28 mV below its trip level, and the
  recovery_return row failed.

In capture, testmode, inject and power vb stays over 100 mV from every trip level, and those decks
set 7. In the recovery bench vb crosses a trip level and the rows judge satdet's decision at that
crossing. At tt both starts decided at every clk edge at 2 and 3 as at 1. Rerun at ss_cold and
ff_hot, the differential start at ss_cold returned one edge early at 3, with satdet clear 3 mV past
its trip level (design note on the truncation tolerance of the recovery bench). At 2 every decision,
the recovering level at every edge and the count of phi pulses matched the runs at 1 in all six
cases (three corners, two starts), so the recovery bench sets 2. The normal-mode power-up deck of
`make powerup` keeps 1, because at 3 its decisions at ss_cold differed from those at 1.

## Operating points

The signoff header gives every deck itl1 = 1000. Where plain Newton fails anyway, it spends those
1000 iterations before gmin stepping starts, and where it succeeds it can stop short of the
converged solution.

- The ac deck and the noise deck now set `noopiter` and start every operating point with gmin
  stepping. The ac deck's two operating points (its own and the ac analysis's) took 2510 iterations
  at tt and now take 508. Where plain Newton had converged, the ac figures moved by up to 0.6 mV,
  to within 0.002 mV of a run at reltol 1e-6. At one crossing plain Newton had reached a false
  state (design note on a false operating point of the ac bench).
- The stab deck sets itl1 = 300, because with noopiter its dynamic gmin stepping fails and the
  slower true gmin stepping takes over.

## Fewer runs and fewer expansions

- The ac deck solves the four gate shifts of the headroom rows inside one run, through two shift
  sources that `alter` changes, and prints the worst of the four. A sign-off runs it 33 times
  instead of 165 (three corners and 30 samples, each with its base point and four shifts), and
  every figure of every shift matches the earlier deck run with noopiter.
- The stab deck measures the seven parts of its loop split on one front end, switching the port
  fixtures between ac analyses, instead of on seven copies with 15425 equations. Its figures match
  to the printed digits at the three corners.
- The common-mode deck of the model bench moves the gates through sources that `alter` changes,
  so its 82 operating points need no reset. The table matches to 10 nV. A `dc` sweep of the same
  sources kept the table but cost as much, because every point after one found by gmin stepping
  needed gmin stepping again.

## Clocked benches

- The satdet bench reads its sense figures at a first probe of each search at 300 mV, and its
  ramps start from the bracket that the search leaves. A run is 28 cycles at tt instead of 44, with
  every trip reading within 1 mV of the earlier bench in 245 of 248 readings (doc/satdet.md). Its
  two idle sources, which keep a breakpoint at the end of every clock edge, cost nothing measurable.
- The recovery bench runs 2.2 ms instead of 3 ms with HOLD = 16. The latest exit, the differential
  start at ss_cold, comes at 1.916 ms, and at the end vb stands at least 21 mV inside every trip
  level. HOLD = 8 would have allowed a shorter run, but left vb 3.6 mV further out at tt, more than
  the 1 mV margin that ss_cold kept at 3 ms.
- The cmfb block's settling bench ran `tran 20n 3m` with no largest step of its own, so ngspice
  took the 20 ns print step as its largest step. With 2 us, cm_error_mv moved by 1.4 uV at tt.

## Model bench

- The phase run averages the 64 cases over 104 s (13 modulation periods) after its 26 s of
  settling, instead of 400 s. The modulator's error does not repeat exactly from period to period,
  so the shorter mean reads higher: 0.697 mV against 0.478 mV at tt, against a limit of 5 mV. The
  pacing sweep outside CI keeps 400 s.
- At ss_cold (-20 C) and ff_hot (70 C) the leakage and capacitor decks of the cold or hot run
  repeat the corner's own, and the bench now reuses those.

## Checked and left as they were

- The leakage deck spends its time in three transients at reltol 1e-5, with about 450 timepoints at
  each clock edge. At reltol 1e-4 every figure moved (gate_shift_max_mv 5.894 to 6.076, Cc_eff by
  3%), so it keeps its tolerance.
- A largest step of 5 us in the testmode deck saved 2% of its CPU and moved tau by 0.1%.
- `.option bypass=1` made the satdet bench 30% faster with the same trip levels, but moved the
  detector current by 10% and the kickback readings, so no bench uses it. KLU stalled the satdet
  bench.
- A shorter transistor test-mode run inside the model bench was considered. The decay is not a
  single exponential, and the fitted tau falls from 7.31 ms over 6.25 ms to 6.22 ms over 3 ms, so
  the agreement row would compare a different figure. The model bench keeps its own full run.
- Compiling the model with -O2 instead of Verilator's default -Os did not speed it up (86 s against
  83 s for the phase run).

## CPU by bench

CPU seconds of one run at tt (user and system, /usr/bin/time around `signoff sim`, which adds about
4 s of its own to a run, or ngspice's count where a deck was run by hand), one thread a run. The
machine's load is given, because a loaded machine raised the CPU of the same run by up to 1.7
times. The first column is the revision d7d5736, before the truncation tolerance was set, the
second 8f739c5, and the third this revision.

| Bench | Runs in a sign-off | d7d5736 | 8f739c5 | This revision |
|---|---|---|---|---|
| capture | 3 | 809 (load 6 to 15) | 202 (quiet) | 223 (load 6) |
| testmode | 9 (3, 3 in the model bench, 3 for saf_cc_tenfold) | 1005, 8 ms (load 6 to 15) | 186 (quiet) | 212 (load 6) |
| recovery, per start | 6 | 891, 6 ms (load 6 to 15) | 208, 3 ms (quiet) | 191, 2.2 ms at xtrtol 2 (load 6) |
| inject | 3 | 162 (load 6 to 15) | 39 (quiet) | 59 (load 6) |
| power | 1 | 267 (load 6 to 15) | 59 (quiet) | 80 (load 6) |
| satdet | 42 (33, 3 in the model bench, 6 for two faults) | 141, without the sense cycles (load 6 to 15) | 78 (quiet) | 61, against 103 for 8f739c5 side by side (load about 2) |
| ac, every run of a sign-off | 165, now 33 | | 1281 (load 8 to 9.5) | 349 (load 8 to 9.5) |
| stab | 3 | | 152 (load 5 to 10) | 18 (load 5 to 10) |
| noise | 3 | | 64 (load 5 to 10) | 13 (load 5 to 10) |
| cmrange, in the model bench | 3 | 315 (load 6 to 15) | 120, by hand (load 5 to 10) | 108, by hand (load 5 to 10) |
| cmfb settle, signoff/cmfb.toml | 3 | | 316 (load about 2) | 39, by hand (load about 2) |
| model phase run, Verilator | 3 | | 287 s of wall time (load 5 to 8) | 83 (load about 7) |
| model bench, all of it | 3 | stopped at its bound | | 597 (load about 2) |

Every whole-circuit transient takes 3.7 CPU-minutes or less at tt (capture 3.7, testmode 3.5,
recovery 3.2 a start, power 1.3, inject 1.0), from `signoff sim` of 6f8f11a's benches with six
of them side by side on 8 cores.

Of the model bench's 597 s at tt, its own transistor test-mode run took 180 s, the phase run 93 s,
the common-mode deck 75 s, the three leakage decks 114 s, the satdet deck 58 s and the power-up run
38 s (wall time of each in a run with one deck a core).

## Clean-clone runs

Each run used a clean clone with ../shared beside it read-only, an empty HOME, CI=true and no other
work on the machine. Both ended green: pytest 179 passed, and signoff/cmfb.toml, signoff/denmur.toml
(49 of 49 rows, 7 of 7 faults) and signoff/ota.toml each ended in SIGNOFF PASS.

| Revision | Cores | Wall | CPU (user and system) |
|---|---|---|---|
| 6f8f11a | 4 (`taskset -c 0-3`) | 48 min 41 s | 157.3 min (9324 s and 112 s) |
| 12a1486 | 2 (`taskset -c 0,1`) | 78 min 34 s | 151.8 min (8999 s and 110 s) |

12a1486 differs from 6f8f11a only in the two pacing tests, which now average over 104 s and took
about 35 s less. A 2-core machine finishes inside CI's 120 minutes, but the run is still over the
150 CPU-minutes, and signoff/pending keeps signoff_cost open.

## What remains

The runs above, counted once for every run of a sign-off with the build and pytest, add up to about
155 CPU-minutes, so the clean-clone figures are what the runs themselves cost. The largest costs are
now:

- satdet, 42 runs of about a minute, 30 of them mismatch samples;
- the test-mode deck, 9 runs of about 3 minutes. The model bench runs its own at each corner,
  because the rows test_tau and model_agreement name the benches testmode and model, and no
  bench reads another's run;
- the model bench's own block decks, which repeat the leakage, ac and satdet runs of their benches
  at each corner for the same reason;
- the recovery bench at xtrtol 2 and the capture bench, whose 5 ms the capture row names;
- the controller's flow, about 8 CPU-minutes, 7 of them in global and detailed routing, where
  detailed routing's pin-access analysis alone took 131 s.
