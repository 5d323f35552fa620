# Benches: satdet decided at the first clock edge without a comparison

The capture bench counted one cycle with a decision set (capture bench at tt, schematic), and the recovery bench counted its first decision at 20 us in both starts.
Both benches took their operating point with clk low, in ph2, where satdet's eval is already high.
The operating point then put each comparator in a half-regenerated state, the set-reset latches took whatever that gave, and fbctl sampled sat_ah and sat_bh set at the first rising edge, before any comparison had been made.
An .ic that cleared the latches did not help, because the set and clear gates were already driven in the operating point.

The two benches now start clk high, so the operating point is taken in ph1 with every comparator reset, and the first decision is made in the first ph2 from the real levels of vba and vbb.
The first rising edge moves from 20 us to 41.25 us.
With that change the capture bench counts no decision at tt, and the recovery bench's first decision falls at 41.25 us.
The other whole-circuit benches read no decision and keep their clocks.
