# saf: the leakage decks read trapezoidal ringing

The first leakage.sp run at tt (schematic) read a Cc_eff of 6.5 fF on the NMOS side against 12.4 fF on the PMOS side, and a rerun that saved more nodes read 30.6 fF.
The current through each source that holds a gate node alternated by about 6.5 nA from one time step to the next, so each average kept whatever the last steps left.
That is the trapezoidal rule ringing on a capacitive node held by an ideal source.
Both leakage decks now integrate by Gear, and the NMOS and PMOS Cc_eff agree to 0.4% (11.51 and 11.56 fF at tt), in line with the 12.1 fF of saf_tt.sp.
