# Bias reference ladders under mismatch

## What failed

The ac bench at ss_cold (schematic bias, extracted OTA and CMFB) missed tail_headroom_mismatch with 100.6 mV against 150 mV, in sample 30 with the NMOS gates 60 mV low and the PMOS gates 60 mV high.
Over the 30 samples the PMOS tail Vds spread with a sigma of 42.7 mV, the output window with 56 mV and the NMOS tail with 18 mV.
The same spread was there at tt and ff_hot, where the larger nominal headroom still met the row.
Neither the ladder resistors nor xmnp set it, as the runs below show, so resizing them could only move the nominal level.

## Cause

We reran the 30 fixed seeds of ss_cold with mismatch switched on in one group of devices at a time and off everywhere else.

| Mismatch only in | PMOS tail Vds sigma | NMOS tail Vds sigma | Output common mode sigma |
|---|---|---|---|
| xmp1, core PMOS copy | 29.0 mV | 3.7 mV | 11.3 mV |
| xmp2, core PMOS diode and pbias | 13.5 mV | 14.6 mV | 0.4 mV |
| xmn1, core NMOS diode and nbias | 10.8 mV | 1.0 mV | 3.9 mV |
| xmpn, NMOS ladder source | 0.3 mV | 12.3 mV | 0.3 mV |
| xmnp, PMOS ladder sink | 6.6 mV | 0.2 mV | 0.3 mV |
| xmn2, replicas, resistors | under 2 mV | under 1 mV | 0.1 mV or less |
| everything outside bias | 2.6 mV | 1.7 mV | 2.6 mV |

The spread came from the unit PMOS mirror devices of the core. A 2 by 4 um lvt unit has a threshold sigma of 3.9 mV, and at about 90 nA and ss_cold its gm/Id is near 18 /V, so each one set its current with a sigma of 7%.
An offset of xmp1 changed the nbias branch against the pbias branch. Through xmn1 and xmnp it changed the PMOS ladder current, and through the NMOS tails it moved the output common mode, and the settled PMOS gates follow the outputs. Both effects pushed the PMOS tail Vds the same way.
xmp2 reached both ladders through xmpn and through Iref. The OTA itself, the replicas and the poly resistors add little.

## Fix

The core is now a separate beta multiplier. Its PMOS pair and the PMOS copy that feeds the NMOS ladder are stacks of 8 units in series, long and strongly inverted, and its NMOS pair is 2 and 16 units.
The PMOS ladder sink repeats the whole K branch with its own 750 kohm, so it carries Iref rather than a copy of the weak-inversion diode.
The pbias unit diode is fed from the core, and the nbias unit diode copies pbias through 2 by 2 units, so an offset of xmp2 moves both OTA tails alike.
A w = 0.7, l = 20 device beside those units gives back the 7% that the stacks lose to a lone unit, which keeps the output common mode where it was.
The ladder currents are now Iref itself, about 12% below what the old unit copies carried, so the ladders grew to 3.0 and 2.95 Mohm for the tail Vds and 2.95 and 3.05 Mohm for the input Vds.

At the time of this change the start-up still pulled pbias down from a capacitive kick. It has since been replaced by the static start-up of the design note on the bias start-up.

With mismatch in every device the remaining spread is 6 mV, led by xmn1, the unit diode that the NMOS tails mirror, and by the 2 by 2 copy that feeds it.

| ac bench, schematic bias | ss_cold | tt | ff_hot |
|---|---|---|---|
| tail_headroom_mismatch, before | 100.6 mV | 167.1 mV | 236.0 mV |
| tail_headroom_mismatch, after | 167.2 mV | 220.7 mV | 272.3 mV |
| output_window_mismatch, before | 183.4 mV | 183.2 mV | 186.7 mV |
| output_window_mismatch, after | 281.8 mV | 294.8 mV | 310.2 mV |
| PMOS tail Vds sigma, before and after | 42.7 and 6.2 mV | 42.6 and 6.3 mV | 42.1 and 6.3 mV |

The analog power at tt rose from 2.94 uW to 3.32 uW for the two extra bias branches.
