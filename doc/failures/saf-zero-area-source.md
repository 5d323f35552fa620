# saf: a zero-area source junction leaked 10 fA at every corner

A run of the leakage sign-off deck (leakage.sp at tt, schematic, gmin 1e-15) read 11.1 fA into each NMOS gate node at 27 C, more than the same node drew at ff and 70 C, and a shift of 60.3 mV against the 60 mV row.
The current came from the tied-gate PMOS Xkn, whose source had as=0 and ps=0 to say that it has no diffusion of its own.
With both at zero the kit's junction model does not leak nothing: it falls back to a fixed saturation current of about 1e-14 A whatever the width, the temperature or the corner, and the hot balance of Xin against Xkn had been leaning on it.
We gave the source a token area (as=1e-4, ps=0), which reads only the gmin floor.
The NMOS gate nodes now read 1.1 fA at tt, about the gmin floor of their junctions, and -4.0 fA at ff_hot (leakage.sp, schematic).
