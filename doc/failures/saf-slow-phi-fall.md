# saf: a slower phi fall did not cut the charge injection

We tried a phi driver with a 1 um pull-down, to let the channel charge of the inject switch drain back into the 9 pF gate node as it turns off.
At tt (saf_tt.sp, schematic) the charge left at each NMOS gate moved from -0.16 fC to -0.17 fC, so the loss does not come from the fall of phi.
The top plate stepped down by about 140 mV as ph1 opened, which points to charge left by the ph1 switches and carried to the gate by the next injection, so we went back to the plain phi driver.
