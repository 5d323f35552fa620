# Injection pacing

fbctl injects once every X1 = 761 or X2 = 1279 cycles of the 16 kHz clock. Both counts are prime.
A second-order delta-sigma modulator picks between them and counts in cycles: its full scale is
X2 - X1 = 518 and its input is 1000 - X1 = 239 plus a triangle of +-160 stepped by 5 at each
injection. The triangle sums to zero over its period of 128 injections (8 s) and the modulator's
error is bounded, so the mean interval is exactly 1000 cycles in the long run and fb is 16.000 Hz.
Over any window the cycle count differs from 1000 per injection only by the change of the
modulator's error across it, which the ctl bench checks. The DSM input stays between 0.15 and 0.77 of full
scale. The modulation spreads the injection instants over many periods of any tone near a multiple
of fb, which a plain DSM keeps on a near-uniform grid.

| Parameter | Value | Meaning |
|---|---|---|
| X1, X2 | 761, 1279 | short and long divide counts |
| MEAN_COUNT | 1000 | mean cycles between injections |
| SWING, STEP | 160, 5 | triangle amplitude and step, in cycles of DSM input |
| START | 0 | reset state, in eighths of the modulation period |
| FIRST_COUNT | X1 | cycles from reset to the first injection |

## The figure

The phase offset is the spread of the mean output over eight phases of a 10 mV tone at the pins,
after 26 s of settling, and the row takes the worst of the eight start states (START = 0 to 7).
The model bench runs the 64 cases at 32 Hz at every corner and averages over 104 s, which is 13
modulation periods. The sweep below averages over 400 s. The modulator's error does not repeat
exactly from one modulation period to the next, so a shorter mean keeps more of it. On the model
at tt, with block figures from a model bench run on 44fb1db, the run read 0.478 mV over 400 s and
0.697 mV over 104 s, the latter at a third of the time.

## Screen

Wherever f X1 / fs and f X2 / fs are both near whole numbers, each injection moves the tone's phase
by a small step whichever count the DSM picks, and no modulation can spread the instants.
denmur/pacing.py lists such tones from 20 Hz to 10 kHz (both within 0.08 of a cycle). For
(809, 1193) it flags 119.9 Hz, and for the product pair its first tones are 62.7 Hz (0.016),
125.5 Hz (0.031) and 188.2 Hz (0.047). The closest lock below 1 kHz is 988.2 Hz (0.003). The
sweep runs the model at each screened tone above 200 Hz.

## Choosing the pair and the modulation

Each candidate was built into the model testbench with one start state and run at 32 Hz, at
multiples of fb up to 192 Hz, at 50, 60, 100, 120, 150 and 180 Hz, and at every screened tone
below 1 kHz (block figures at their typical defaults). These are the candidates tried, in order:

| X1, X2 | SWING, STEP (period) | Tones over 5 mV |
|---|---|---|
| 641, 1361 | 320, 5 (256) | 11, worst 199.8 Hz at 108 mV, and 23.98 Hz at 17.5 mV |
| 757, 1217 | 192, 3 (256) | 64.8 Hz at 24.3 mV |
| 733, 1231 | 192, 3 (256) | 112 Hz at 5.4 mV, 545.8 Hz at 7.6 mV, 896.1 Hz at 13.7 mV |
| 809, 1229 | 128, 2 (256) | 117.8 Hz at 8.3 mV |
| 761, 1279 | 192, 3 (256) | 800 Hz at 6.7 mV, 988.2 Hz at 8.0 mV |
| 761, 1279 | 256, 4 (256) | 188.2 Hz at 5.0 mV, 988.2 Hz at 7.7 mV |
| 761, 1279 | 128, 2 (256) | 188.2, 800 and 988.2 Hz, up to 16.8 mV |
| 761, 1279 | 192, 6 (128) | 988.2 Hz at 8.4 mV, and 20 Hz at 5.9 mV in a 0.5 Hz sweep |
| 761, 1279 | 192, 12 (64) | 988.2 Hz at 8.5 mV, and 20 Hz at 8.6 mV |
| 761, 1279 | 216, 6 (144) | 988.2 Hz at 8.4 mV, and 20 Hz at 6.3 mV |
| 761, 1279 | 160, 5 (128) | 988.2 Hz at 8.4 mV |

The ratio 1279/761 = 1.681 has no close fraction with a small denominator, so its locks start
high, where the averaging pole (284 Hz) thins the ripple on vb. The 988.2 Hz lock (f X1 / fs =
47.00, f X2 / fs = 79.00) stays at about 8 mV in every modulation, because it comes from the pair
alone. A faster modulation spreads the instants better within the loop's memory of about 80
injections, but the 20 Hz tone then sees too few of its own periods in each modulation period.

The recorded sweep (`make sweep`, doc/sweep.csv) gives the result over the band, and the datasheet
names every tone that still misses the limit.
