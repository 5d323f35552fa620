# Benches: the normal-mode power-up run could not end

The normal-mode power-up bench ran 250 ms with the product's PERSIST and HOLD, long enough for 25 ms of PERSIST, the return of the outputs and 128 ms of HOLD.
Its runs at tt and ss_cold were stopped by the bench's 150-minute limit and left no figures, and a later run at tt with Gear integration stopped at the same limit after about 130 CPU minutes.
Both power-up decks also integrated by the trapezoidal rule, under which satdet reads its high decisions set with vb at vcm (design note on the saturation detector), so their decisions could not be trusted.

Once the clock runs, the whole circuit with satdet takes about 200 accepted timepoints in every clock cycle, and about 480 with d_cosim and its bridges, whose XSPICE devices make ngspice drop trtol to 1.
A 3 ms slice of the normal-mode deck at tt took 423 s on one thread, so 250 ms would have taken about ten hours.

Both decks now integrate by Gear.
The normal-mode deck builds fbctl with PERSIST 16 and HOLD 256 in its run folder and runs 40 ms, which holds the entry, the return of the outputs and the exit, and leaves the product's timing to the model. It keeps the trtol of 1 that d_cosim forces, because at xtrtol 3 its entry at ss_cold came three cycles earlier.
The test-mode deck drives inject from a source in place of fbctl, because test_mode leaves no logic acting there.
In a 1 ms slice at tt that source took the run from 7306 to 2989 accepted timepoints and from 137 s to 61 s, with the same phi pulses to within 4 ns and the gate nodes within 0.25 mV of the d_cosim run after the ramp.
