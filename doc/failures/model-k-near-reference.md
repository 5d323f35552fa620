# Model bench: k is ill-conditioned where vrefn sits at vcm

At ss_cold the model bench read k_n = 1.42, against 0.09 at tt and 0.05 at ff_hot (model bench, extracted OTA and CMFB).
k comes from the charge of one injection with vb at vcm, divided by Cc_eff (vcm - vref), and at ss_cold vrefn is 0.807 V against a vcm of 0.81 V, so a charge of a few aC sets it.
The model only ever uses k (vcm - vref), the level at which a gate node rests, and that product is well conditioned, so the figures of the model are unaffected.
The bench now prints that rest level (rest_n_mv, rest_p_mv) instead of k, and doc/model.md gives the parameter in those terms.
