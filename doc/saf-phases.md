# Cc bottom-plate phase in the saf

The architecture moves each Cc bottom plate from vcm to its gate reference only while phi is high. The saf
instead moves every bottom plate to its reference on every ph2, with or without phi. We chose this
for two reasons:
- The inject switch opens on the fall of phi, which clkgen places 8 to 14 ns before the end of
  ph2, so the bottom plate is still held when the top-plate switch opens.
- In the hold state the floating top plate follows its bottom plate to near the gate voltage, so
  the inject switch holds little voltage across it when hot.

The charge delivered per injection is unchanged, because the top plate keeps its charge whenever
phi is low. The leakage figures of bench/blocks/saf_leak.sp were taken with this timing. We did
not simulate the architecture's timing for comparison. The change has not had a review of its own, so it
is on the pending list.
