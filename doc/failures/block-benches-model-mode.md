# Block benches: fingered devices out of range, and two benches retired

Run by hand in bench/blocks, ota_tt.sp, cmfb_tt.sp and bias_tt.sp stopped at BSIM4's parameter check (Pclm not positive on xmtc, w = 6, nf = 3).
Our netlists give w as the total width of all fingers, which the kit's models read that way only with `set ngbehavior=hsa`.
signoff sets it for its own runs, and a bare ngspice run had nothing to set it.
bench/blocks now has a .spiceinit with that mode, one thread and no model check, and bias_tt.sp runs again with the probes moved to the new bias devices.

With the redrawn bias, ota_tt.sp still reached a false operating point (22.8 uA in the OTA, both input pairs in triode), in a bench that carries two OTA and bias copies closed through 1 TH and 1 F.
We retired ota_tt.sp and cmfb_tt.sp, because the sign-off block benches (bench/ota_block.sp for the loop gain, bench/cmfb_block.sp for the common-mode settling) now measure the same things at every corner on the drawn blocks.
