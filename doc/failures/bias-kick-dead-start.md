# bias: the capacitive kick left a dead core dead

The leakage deck (leakage.sp at the crossing fs, 1.62 V, -20 C, schematic) read a gate shift of 988 mV against the 60 mV row.
Its third run starts the bias from an operating point, and that operating point found the beta multiplier near its zero-current state, so vrefn drifted from 0.83 V down to 0.41 V during the run.
The start-up was a 100 fF MIM from vdda to kick, which pulled pbias down only while vdda was rising.
With a steady supply kick stayed at vssa, and the zero-current state of the core is an equilibrium, so nothing could leave it.
A brown-out that stops the core without a clean supply ramp would have left it there in the same way.
A .nodeset on nbias and pbias did not move the operating point, and an .ic of pbias mended the third run but spoiled the first two.

We replaced the kick with a static start-up (the start-up section of bias.spice).
xmsu pulls pref down whenever its gate wake is high, and wake is held high by a weak pull-up whose gates sit on ncas while a copy of Iref is absent.
The zero-current state is no longer an equilibrium, so an operating point, a supply ramp and a start from the dead state all end with the core running.
The same deck now reads 4.16 mV at fs, 1.62 V, -20 C (schematic), and its third run holds vrefn at 0.828 V.
