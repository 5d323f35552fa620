# satdet: a floating tail node drifted from cycle to cycle

With the tail node left floating in reset, a search run of the satdet bench at tt (schematic) found it at 1.1 V before one evaluation and at 2.8 V before another, above the supply.
Decisions within a few mV of the trip then came out differently from cycle to cycle, because each evaluation started from a different tail level.
Nothing set that node in reset, so it kept whatever the last evaluation, the reset edges and the off input devices left on it.
A reset device now holds the tail at vdda in reset, so every node of the comparator starts each evaluation from the same level. It also makes the kickback cancellation exact, since the input device and its copy then swing source and drain by the same amount.
