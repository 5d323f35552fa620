# saf: slow turn-off edges on ph1 and ph2 moved the charge but did not cut it

We tried clkgen drivers whose turn-off edges were slow (a 6 um pull-down on ph1 and ph2 and a 3 um pull-up on ph1b and ph2b), so that the switch channel charge would drain into vb and vcm instead of the Cc plates.
At tt (saf_tt.sp, schematic) Cc_eff fell from 12.1 fF to 11.0 fF and k from 0.16 to 0.09, so the vb-dependent part of the ph1 charge injection was gone.
The charge left at rest did not shrink, though: the NMOS gate offset went from +43 mV to +58 mV and the PMOS gate offset from -63 mV to -60 mV.
We kept the plain drivers, because the slow edges shortened the ff_hot gap by 2 ns and added 4 nW there, and gave nothing in the settled gate voltage.
