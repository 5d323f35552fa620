# Pacing pair search misses the phase metric

We searched x1 and x2 (both prime, x1 from 401 to 999, x1 + x2 within 30 of 2000) and seven DSM inputs between 0.42 and 0.56 of full scale, with the controller's own DSM and dither (error-feedback second-order loop, 10-bit LFSR dither spanning plus and minus half of full scale). For each candidate we took |mean exp(j 2 pi f t_k)| over windows of 100 injections, 1500 injections in all, for tones from 20 to 200 Hz in 0.5 Hz steps. The best worst-case value was 0.46 (x1 = 953, x2 = 1033, input 554/1024), against the 0.03 the pacing rule asks for.

The cause is in the metric as much as in the pair. Near every tone where f times the mean period is a whole number of cycles (multiples of about 16 Hz), the phase of the tone at the injections moves only by the DSM's accumulated error times f (x2 - x1)/fs. That error spans one or two counts, so the phases cover a small arc unless x2 - x1 is several hundred. A wide step then makes f (x2 - x1)/fs cross whole numbers inside the band, where the choice of count no longer moves the phase at all. Random phases would still give about 0.1 over 100 injections.

The controller kept the best pair found (953, 1033, 554) until the model was built. On the model that pacing reads 134 mV peak to peak at 32.12 Hz, twice its mean rate (tests/test_pacing_model.py). The pacing was then reworked on the model itself, with a mean interval of exactly 1000 cycles and a slow modulation of the DSM input (design note on injection pacing). The search was run once by hand and is not part of CI.
