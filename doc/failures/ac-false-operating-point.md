# The ac bench settled on a false operating point

The crossing run of the ac bench at sf, 1.98 V, 70 C, with the gates moved +60 mV (nshift and
pshift) and mismatch sample 9, printed an output common-mode error of -720 mV, an output offset of
-540 mV, a least tail Vds of 33 mV and a gain of -10 dB, and its f3db measure found nothing, so the
run gave no value for tail_headroom_mismatch or output_window_mismatch. The other 119 cases of
those rows at that corner were normal.

Nothing in the circuit was wrong. The hold-state closure feeds each gate node, averaged node and
ncmfb from a source that follows the outputs, so the bench's DC equations have more than one
solution, and plain Newton from the default start reached one with both outputs near 0.27 V. The
same deck with Newton skipped (`noopiter`, gmin stepping first) reached the normal state: -14.1 mV
of common-mode error, 293 mV of least tail Vds, 333 mV of window, 18.05 dB and 157.9 kHz.

The bench now gives Newton a start with both outputs at vcm (`.nodeset`). That sample then reads
the same state as with gmin stepping (-14.1 mV, 293.2 mV, 333.0 mV, 18.05 dB, 157.9 kHz).

A second false state came to light when the deck began to solve the four gate shifts in one run.
With plain Newton from the nodeset, the crossing run at sf, 1.98 V, 70 C, sample 13, nshift -60 mV
and pshift +60 mV, converged with vcm at 0.822 V instead of 0.99 V, 16.8 uA through the 10 kohm vcm
resistor, 66 uA from the supply instead of 19 uA and three satdet decisions near mid-supply. It
printed 258.9 mV of tail Vds and 174.8 mV of window. The deck now skips plain Newton
(`noopiter`) and goes straight to gmin stepping, which gives that case 278.4 mV and 340.1 mV with
vcm at 0.99 V. It also prints the drop across the vcm resistor (vcm_drop_mv), which stayed under
1e-6 mV in every run of the three sign-off corners and 30 samples. Where plain Newton had converged,
noopiter moved the sign-off figures by up to 0.6 mV toward the solution that a run at reltol 1e-6
gives.
