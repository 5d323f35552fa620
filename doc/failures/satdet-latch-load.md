# satdet: the held state loaded the comparator outputs unevenly

A set-reset latch of NAND gates driven straight from xp and xn made each comparator follow its last decision: in a harness at tt (schematic) the decision came out the same way for inputs up to 5 mV apart in either direction.
A latch gate loads its input by the state it holds, through its own output and the node inside its stack, and a few tenths of a fF on one side tilt the race.
Inverters and then NOR gates with hold between x and the latch removed the effect (under 0.05 mV between the two held states). A later attempt to save four devices with OAI gates on xp and xn brought it back as a 1 mV step against the held state at ff_hot, so the NOR gates stay.
