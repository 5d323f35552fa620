# Stab deck counted the feedthrough of Cf as forward gain

afe_core has no wire inside a loop that a bench can break, so bench/stab.sp measures each loop as a forward and a return part on copies of the front end. The first version took the forward part as the current into shorted outputs with the control nodes driven. At tt (schematic) that gave a differential margin of 78.4 deg at 378 kHz, where a double injection on a copy of afe_core split at the OTA outputs gave 88.5 deg at 451 kHz; the common-mode loop differed by 2.3 deg. The forward current also holds the passive path through Cf (and through C1 and C2 for the common mode), which adds a right-half-plane zero that belongs to neither break. The deck now subtracts that path, measured by reciprocity as the current into shorted control nodes with the outputs driven, and agrees with the double injection within 0.4 kHz and 0.2 deg at tt, ss_cold and ff_hot.
