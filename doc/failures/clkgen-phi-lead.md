# clkgen: phi fell with the bottom-plate clocks

In the first clkgen, phi came from the ph2 chain through a NAND and an inverter, and ph2b through three inverters, and at tt (clkgen_tt.sp, schematic) phi fell 0.1 ns after ph2b rose.
The inject switches then opened after the bottom-plate switches of the saf, so the bottom-plate charge injection would reach the gate nodes through Cc.
The cause was a margin of a single inverter, which the slower NAND and the phi load used up.
We added a lag cell (long-channel pull-down with a 20 fF MIM) in each phase chain ahead of the drivers, so each phase turns off about 8 to 14 ns after phi over the corners.
