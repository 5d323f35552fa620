# The recovery bench decided one edge early at ss_cold

The recovery bench ran with `set xtrtol=3`, a truncation tolerance chosen from runs at tt, where
every satdet decision at every clk edge matched a run at the tolerance of 1 that ngspice forces on
a deck with XSPICE devices. Rerun at ss_cold and ff_hot with the tolerance at 1, five of the six
starts matched again, but the differential start at ss_cold did not. At the clk edge at 0.854 ms
vba stood 162.6 mV below vcm, 3 mV past the trip level of 159.5 mV that the satdet bench reads at
ss_cold, and the run at 3 found sat_al clear, so it returned and left recovery one edge before the
run at 1 (0.854 ms against 0.916 ms). Every row was met in both runs.

A looser tolerance lets the timestep grow, and a comparator a few mV from its trip level can then
resolve the wrong way. We did not trace the decision itself. The bench now sets `xtrtol=2`. At 2 every decision, the recovering level at
every edge and the number of phi pulses match the tolerance of 1 at tt, ss_cold and ff_hot, for both
starts, at about 30% more CPU than at 3.
