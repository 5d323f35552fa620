# satdet bench: a step over the clock edge set a clear decision

In a run of the satdet bench with the shorter search (tt, schematic), sat_bh read set with vbb 62 mV below its trip. The binary search then closed on 112 mV, no ramp crossed, and the run printed no trip level.
The waveforms showed that the comparator had resolved clear and held that through ph2. At the next rise of clk the simulator took a single step of 4.1 ns from the start of the edge, and in that step xp and xn changed places while eval and hold had not yet moved. The set gate then set the latch.

ngspice-45 normally takes 0.5 ns as its first step after a clk edge starts, because the pulse source has placed a breakpoint at the end of the 5 ns edge. At some rises that breakpoint was missing. In the same run four of the first 32 rises were stepped that way, three of them in one step of 36 to 146 ns that carried ph2, ph1, hold and eval across together. The earlier form of the bench showed the same at three of its 45 rises at tt, and no decision had flipped in its 33 runs on record (tt and 30 samples, ss_cold, ff_hot).

The bench now has two idle sources whose slow ramps end at the end of every clk rise and every clk fall. Each of those breakpoints is placed half a period ahead, and every other corner of the two sources falls on a corner of vclk, so an edge whose own breakpoint is present is stepped as before.
With them no edge of the failing run was stepped over, sat_bh set only above its trip, and the run read 173.37 and 176.73 mV as its least and greatest trips. A copy of the earlier form of the bench with the two sources added, run by hand at tt, read the same trip levels, wrong_decisions and detector_na as without them, with input_ff 0.01 fF lower and kickback_decision_fc 0.0003 fC higher.
