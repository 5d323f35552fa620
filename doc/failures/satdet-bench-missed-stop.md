# satdet bench: a missed stop ended the search early

In a 90-sample mismatch run of the satdet bench (ff_hot, sample 9, schematic), the run left the search at its 29th cycle, read every later cycle from the same final point, and printed wrong_decisions = 4 with no trip level.
The stop of that cycle was written as `stop when time = T`. The run halted 4 fs after T, and every later resume found the analysis over, at its 6 ms end.
The flags it then read were those of the last point, so a slip of the simulator looked like four wrong decisions.

Each stop is now a window of 10 fs either side of its time (`stop when time le T+10f when time ge T-10f`), and every resume checks that the run stands within 1 ns of the time it asked for. A run that passed a stop prints an error line and is voided, and a sense reading counts only if the run stopped where the reading was meant to be.
The deck of the same sample, rerun with the window stops and the same mismatch, finished its search in 34 cycles with every stop within 1 fs of its time, and read wrong_decisions = 0.
