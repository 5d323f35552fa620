# satdet: the first comparators pulled 4.4 fC from each averaged node per decision

The first cut put vba and vbb on the gates of plain StrongARM input pairs (1 um by 0.5 um). In the block bench at tt (schematic, first version with a resistor-fed 400 fF node) vba fell by about 11 mV at every evaluation and came back at every reset, so the two comparators on it took about 4.4 fC per decision.
The charge comes from the input channels, which form as the tail pulls the sources down and stay formed for the rest of ph2.
In the front end the Cs that shares with Cavg in ph2 would leave vb about q/Cavg (11 mV) away from its output in ph1, where Cc samples it.
Each input now also drives a copy of its device with source and drain on eval, which gives up its channel as the input device forms its own, and the tail is reset to vdda so that both devices swing their source and drain by the same amount. The bench now reads under 0.01 fC per decision and per cycle at every corner, against a steady 11.3 to 11.7 fF of input capacitance.
