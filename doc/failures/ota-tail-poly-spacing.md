# OTA tail rows too close at their gate contacts

The first OTA layout drew each tail as one row of unit fingers, 60 um wide for the NMOS tail, which set the width of the whole block. We folded both tails into two rows whose gate contacts face each other, with the gate lines running between the rows. The first folded version failed the drc check of `signoff run signoff/ota.toml --only drc,lvs` with 14 KLayout and 152 Magic errors of poly.2 (poly spacing under 0.21 um), all between the facing contact rows. The rows had been placed from the 0.29 um li spacing between the contacts, but the poly runs 0.08 um past the li on each side, which left 0.13 um of poly spacing. The rows are now placed 0.4 um apart at the li, which gives 0.24 um of poly spacing, and the block passes both DRC decks with 1864 um2 of bounding box in place of 2708 um2.
