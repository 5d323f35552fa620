# CMFB capacitor pairs drawn too close

The first draft of layout/cmfb.tcl placed each matched capacitor pair with 1.0 um between the metal3 bottom plates, so that the metal4 bridge from the C1 top plates to ncmfb stays short. Magic's full rules, run on build/layout/cmfb.gds before the first sign-off run, reported 130 capm.11 errors: a MIM top plate must stay 1.34 um from metal3 of another net, and each plate was 1.2 um from its partner's bottom plate. The same check found three metal3 pads under minimum area (met3.6), where the via stacks to metal4 pass through metal3.

We moved the pairs apart, to 1.22 um between the C1 bottom plates and 1.29 um between the C2 bottom plates, which leaves 1.42 and 1.49 um from each top plate to the other bottom plate. The stacks now widen their metal3 pad to 0.6 by 0.42 um. The bridge grew by 0.2 um, and `signoff run signoff/cmfb.toml` then passed DRC and LVS.
