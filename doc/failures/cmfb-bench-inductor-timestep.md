# CMFB bench stalls on its inductor closure

The first version of bench/blocks/cmfb_tt.sp closed the gate nodes and ncmfb at DC through 1 TH inductors, as the hold-state benches do (with a bench-only stand-in OTA, before the real one landed). The transient at tt (schematic) stopped with "timestep too small" at the rising clock edge of the eighth cycle (the seventh with gear integration), before any settling figure could be read. The likely cause is the truncation-error control acting on the very large flux of a 1 TH inductor at each fast edge; we did not isolate it further. Resistors of 100 Tohm instead let the 1 pS gmin of the switch junctions set ncmfb near mid-supply, which pinned the outputs at a rail. The bench now holds those nodes through bench switches that open at 2 us, before the first clock edge, and the transient runs to 3 ms at all three corners.
