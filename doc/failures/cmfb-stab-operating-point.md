# Stab deck lost its operating point with the extracted CMFB

With the drawn cmfb, `signoff sim ... stab --corner ss_cold` stopped at the operating point: Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node read nan. tt and ff_hot ran, with margins within 0.1 deg of the schematic.

The extraction adds no DC path, so this was not a fault of the layout. The deck's operating point is marginal on the schematic as well: at every corner plain Newton and dynamic gmin stepping fail and true gmin stepping rescues it. The hold-state closure of the eight front-end copies feeds each gate node from a source that follows the outputs, and the default limit of 100 iterations is too short for that loop. The extracted coupling capacitors change the matrix ordering, which was enough to lose the last rescue at ss_cold.

With `itl1=1000` in the [spice] options, each Newton attempt may run ten times longer, and gmin stepping then finds the operating point at tt, ss_cold and ff_hot with the drawn cmfb. The margins at ss_cold read 89.0 deg (differential) and 89.9 deg (common mode), against 88.9 and 90.0 deg on the schematic. The option is now in the [spice] settings of signoff/denmur.toml.
