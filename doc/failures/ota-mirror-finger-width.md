# OTA NMOS tail stronger than its mirror ratio

In the first operating point of bench/blocks/ota_tt.sp at tt (schematic), the outputs sat at 0.58 V instead of vcm, ncmfb was pulled down to 0.24 V and the NMOS tail had only 53 mV across it. The fixed NMOS tail was drawn as one 18 um finger against the 2 um unit of the bias mirror, and the narrow-width effect made it carry more than the PMOS tail on its own, so the CMFB part ran out of range. Every mirror device (both tails, the CMFB part and the K = 8 device of the beta multiplier) is now built from the 2 um unit finger with nf. The operating point then lands at the output common mode within about 5 mV of vcm without a nodeset.
