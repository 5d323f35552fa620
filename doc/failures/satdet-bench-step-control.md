# satdet bench: the default step control decided near-trip levels at random

The first satdet bench read trip levels that moved by several mV from one decision to the next, and in mismatch runs some 40 to 65 mV from the levels that later Gear runs of the same samples gave (schematic, tt).
Four numerical effects were behind it.
The default chgtol of 10 fC let a step of 6 ns carry the eval edge and the whole decision, so the latch landed where Newton's path took it.
Gear at that tolerance damped the latch's own instability and held both sides balanced with a steady current for all of ph2.
The trapezoidal rule rang on the logic nodes after each moved target, and its damped form (xmu = 0.45) let a latched comparator flip between two points at the clock edge.
Charge read by integrating sampled currents after the run missed most of a 10 mV step and gave 5 fF where the circuit has 11 fF.
The bench now runs Gear with chgtol at 1e-15, which kept every decision in order in all thirty mismatch samples, and reads charge from capacitor meters that the simulator integrates with the circuit. A bench source that forced steps around the decision was tried with the trapezoidal rule and is not needed with Gear.
