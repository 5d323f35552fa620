# satdet: the comparator reset cleared a held decision

In a 30-sample mismatch run of the satdet bench at tt (schematic), sample 12 read 241 mV on ah, and runs at fixed levels showed why: at +245 mV the decision was set at the end of ph2 and had cleared 0.3 us after the clock rose.
At reset the pull-up lifts the winning side's x before its source node, so the regeneration device of the losing side conducts for a moment and pulls the other x low.
That dip reached the clear input of the set-reset latch while it was still open to the comparator.
The set and clear gates now take a hold signal that rises one gate delay before eval falls, so the latch is shut before any reset transient. No mismatch sample has lost a decision at reset since.
