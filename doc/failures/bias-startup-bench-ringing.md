# bias: the start-up bench read trapezoidal ringing as no settling

A scratch copy of the start-up bench, cut to its dead copy and 400 us, read a settling time of 399.7 us on one mismatch sample at ff_hot (schematic, seed 2).
The tail current through the sense source alternated between 1.630 and 1.716 uA from one time step to the next, a ring of 5.2%.
With the final value taken from the last step, the other half of the ring sat outside the 5% band up to the end of the run.
That is the trapezoidal rule ringing in the current of a source, as in the saf leakage decks.
The start-up bench now integrates by Gear, and the same sample reads 7.7 us with a steady 1.673 uA.
