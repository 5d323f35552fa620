# saf: leakage bench started with vb unsettled

The first saf_leak.sp run read 254 fA into each NMOS gate node at ff, 1.62 V, 70 C (schematic).
The averaged nodes started from an arbitrary operating point, so the Cc top plates rested far below their gates in ph2 and the inject NMOS conducted.
The bench now starts vba, vbb and the sample nodes at vcm, and the reading is 6.5 fA.
The case is a real hazard at power-up: while vb sits far from vcm the gate nodes leak through the inject switches at hundreds of fA until the averaged nodes settle.
