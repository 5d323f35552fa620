# Benches: the d_cosim wrapper named a parameter that fbctl no longer had

When fbctl's pacing was reworked, its DSM_INPUT parameter went away, but fbctl_cosim still passed it.
The capture and inject benches compile fbctl with iverilog in their run folders, and both compiles failed, so a run of every row gave no capture or inject figure (a fault run through signoff at tt, which first runs every row clean).
The wrapper duplicated the controller's defaults, which is what let them drift.
fbctl_cosim now passes no pacing of its own: the product instance takes fbctl's defaults, and the benches choose between the product, a first count (capture) and the short counts of 3 and 5 cycles (inject) by two wrapper parameters.
