# clkgen: leakage at ff_hot

With minimum-length logic, the clkgen bench (clkgen_tt.sp, schematic) drew 200 nA from vdda at ff_hot, which is 0.4 uW and nearly all subthreshold leakage.
The power budget only binds at tt, where it drew 18.5 nA, but the hot figure was out of proportion to the 0.2 uW budget.
We moved every logic gate and driver to 0.3 um length, which brought ff_hot down to 23 nA and tt to 16.4 nA with the gaps almost unchanged.
