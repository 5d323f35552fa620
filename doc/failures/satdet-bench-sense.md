# satdet bench: a decision of the wrong sense voided the run instead of failing a row

The satdet bench read where each decision changed state, but never whether it was set on the correct side of its trip.
With the inputs of the sat_al comparator swapped (a planted fault, schematic, tt), the binary search walked to the top of its range, the inward ramp never cleared, and the error line that followed voided the run.
No row could then say what was wrong, and a crash is no catch for a planted fault.

The bench now holds vba and vbb 300 mV above vcm for three decisions and 300 mV below it for three more, reads all four flags after each level, and prints wrong_decisions, which the rows satdet_sense and satdet_sense_mismatch hold at 0.
A ramp without a crossing now leaves out the trip figures instead of voiding the run, so the trip rows are not measured and fail while the sense figures still print.
The same fault now gives wrong_decisions = 2 (sat_al set above vcm and clear below it), and satdet_sense misses.
