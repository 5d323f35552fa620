# saf: leakage at the PMOS gate nodes

The first saf used a lone minimum PMOS inject switch on ap and bp with a tied-gate NMOS dummy to balance its drain leakage.
saf_leak.sp (ff, 1.98 V, 70 C, schematic) read -21.5 fA in ph2 and -26.9 fA in ph1 at each PMOS gate node, against a 10 fA budget.
Two causes added up: the dummy carried both gate-edge junctions while the switch carried one, and the 0.15 um switch leaked about 9 fA through its channel in ph1, when its far side sits at vb.
We replaced the dummy with an NMOS switch on phi (a transmission gate, with one gate edge at the node) and lengthened the PMOS to 0.3 um, which gives -6.7 fA at 1.98 V and -6.3 fA at 1.62 V.
A transmission gate is not used on the NMOS gate nodes, because a PMOS with its gate at vdda and its drain near 0.5 V adds about 100 fA of GIDL there.
