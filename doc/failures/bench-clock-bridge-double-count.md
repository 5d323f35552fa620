# Benches: fbctl counted each clock edge twice

The capture bench, given a first count of 48 cycles, injected after 24 cycles (capture bench at tt, schematic).
The clock reached fbctl in d_cosim through an adc_bridge with in_low at 0.3 vdig and in_high at 0.7 vdig.
Between the two the bridge gives an unknown level, and fbctl counted two rising edges on each clock edge (0 to x and x to 1 are both rising edges in Verilog), so every count ran at twice the clock rate.
The inject bench's counts of 3 and 5 were therefore 1.5 and 2.5 cycles, and normal-mode intervals in every whole-circuit bench were half their length.
Test mode, which injects on every edge, was not affected.
Each whole-circuit bench now gives the bridge one threshold at vdig/2. An Icarus run of fbctl alone with a clean clock placed the injection after 48 cycles, and the capture bench with one threshold now does the same (2.96 ms at tt).
