# Cc bottom-plate timing in the saf

## Timing

Each Cc bottom plate moves from vcm to its gate reference in every ph2, with or without phi. We call this the every-ph2 timing. The saf takes the phase of its bottom-plate switches on its own ports (phref and phrefb), and the top level wires ph2 and ph2b to them. The architecture (Phases) describes the other choice, the inject-only timing, in which those switches close only in a ph2 with the latched inject. Either timing is a change of wiring at the top level.

Both timings keep what matters for the injection:
- phi falls 8 to 14 ns before the bottom-plate phase, so the inject switch opens while its bottom plate is still held.
- The top plate holds its charge whenever phi is low, so the charge per injection is the same.

The every-ph2 timing also leaves the resting top plate near its gate in ph2, where the inject-only timing leaves it floating near vb.

## Leakage in both timings

The design review (second round, finding 12) asked whether the every-ph2 timing leaks more when the signal on vb swings, because the resting top plate follows vb. We read it with saf_leak.sp on the schematic at ff and 70 C, with gmin at 1e-15, at 1.98 V and at 1.62 V.

The bench runs both timings side by side from one clkgen. Its inject-only phase is built from clkgen's own NAND and inverter cells, on the lagged ph2 node and the inject latch, and it falls 8.5 ns (1.98 V) and 12.2 ns (1.62 V) after phi. The references come from the bias block. The gate nodes are held at their settled level, vref + k (vcm - vref) with k = 0.15, and vba and vbb are held at vcm and at 150 mV either side of it.

Each current is the mean of a ph2 rest and a ph1 rest, the two halves of a clock cycle, and is positive into the node. The two rests differ by under 0.15 fA.

| Supply | vb - vcm | Timing | an (fA) | bn (fA) | ap (fA) | bp (fA) |
|---|---|---|---|---|---|---|
| 1.98 V | 0 | every-ph2 | -3.954 | -3.954 | -6.142 | -6.142 |
| 1.98 V | 0 | inject-only | -3.954 | -3.954 | -6.142 | -6.142 |
| 1.98 V | +150 mV | every-ph2 | -3.953 | -3.953 | -6.137 | -6.137 |
| 1.98 V | +150 mV | inject-only | -3.953 | -3.954 | -6.137 | -6.137 |
| 1.98 V | -150 mV | every-ph2 | -3.954 | -3.954 | -6.138 | -6.138 |
| 1.98 V | -150 mV | inject-only | -3.954 | -3.954 | -6.138 | -6.138 |
| 1.62 V | 0 | every-ph2 | -4.584 | -4.584 | -5.853 | -5.853 |
| 1.62 V | 0 | inject-only | -4.584 | -4.584 | -5.853 | -5.853 |
| 1.62 V | +150 mV | every-ph2 | -4.578 | -4.578 | -5.847 | -5.847 |
| 1.62 V | +150 mV | inject-only | -4.578 | -4.578 | -5.847 | -5.847 |
| 1.62 V | -150 mV | every-ph2 | -4.584 | -4.584 | -5.849 | -5.849 |
| 1.62 V | -150 mV | inject-only | -4.583 | -4.583 | -5.849 | -5.849 |

The every-ph2 timing moves no reading by more than 0.001 fA.

## Decision

We keep the every-ph2 timing, because it adds under 0.001 fA at every gate node, supply and level of vb, against the 2 fA that the review allowed.

The hazard of finding 12 needs the resting top plate to come close to turning on its inject switch. With the references of the bias block the NMOS gates settle near 0.77 V at 1.62 V, so a 150 mV trough leaves the NMOS inject switch with its top plate near 0.6 V and its gate at 0 V, far from turn-on. The PMOS gates settle near 0.97 V, and a crest leaves the PMOS switch as far off. The current is set by the junctions of the node-side diffusions, which do not see the top plate.

We also ran the same bench at 300 and 450 mV either side of vcm, outside sign-off. The every-ph2 timing added at most 0.03 fA there. The inject-only timing read up to 0.7 fA more at 1.62 V and -450 mV. With both plates floating in ph2, the charge of the ph1 switches drops the pair by about 140 to 150 mV as they open, so the top plate rests that far below vb and nearer turn-on.

The sign-off figure for the gate shift from leakage comes from leakage.sp, which wires the saf as the top level does and takes Cc_eff from the charge of one injection. On the schematic it reads 6.1 mV at tt, 4.1 mV at ss_cold and 40.4 mV at ff_hot, where the PMOS gate nodes draw -6.1 fA and Cc_eff is 9.4 fF.
