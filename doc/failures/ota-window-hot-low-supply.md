# OTA output window at fast, hot and low supply

With 3.3 Mohm input-Vds ladders in bias, bench/blocks/ota_tt.sp at ff, 1.62 V and 70 C (schematic, a crossing outside the three corners) lost 1.24% of closed-loop gain at a 150 mV output swing with the NMOS gates 60 mV high and the PMOS gates 60 mV low. The ladder voltages follow n UT, so at 70 C they are about 15% above their tt values, and at 1.62 V that left the PMOS cascode about 90 mV. The input-Vds ladders were cut to 2.75 Mohm, which moves that headroom to the cascodes. The window is now 150 mV at that crossing and 250 to 300 mV at tt, ss_cold and ff_hot, and the input devices keep at least 108 mV in the worst gate-shift case (ss_cold).
