# Model: the common-mode solve made the Verilator build take minutes

When the model gained its output common mode, the root of the common-mode equation was first found by a fixed 40-step bisection around a table lookup, called from settle() three times a cycle.
Verilator inlines every task and function, unrolls loops with constant bounds, and inlines each of the 64 afe_model instances of model_tb into the top.
The build grew to 190 MB of C++ and took 5.5 minutes on a loaded machine, against well under a minute before.

afe_model now carries `/* verilator no_inline_module */`, so the 64 lanes share one class, and the bisection and the direct steps that come before it are while loops on the remaining interval, which Verilator does not unroll.
The lookup works on a uniform grid of gate shifts, so it is one interpolation with no search, and the model refuses a table that is not on such a grid.
The build is back to 17 MB of C++ and about 45 s with the other simulations running.
