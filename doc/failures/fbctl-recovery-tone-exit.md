# fbctl: a loud tone held recovery on

The first exit rule reloaded HOLD on every recovering cycle with any decision set, and ended recovery HOLD cycles after all four decisions had cleared. On the model (lanes_tb with the block figures of a tt model bench run), a differential charge error that clips the outputs, under a tone whose amplitude at the outputs is the output window (312.5 mV per side at tt), entered recovery at 25.06 ms and was still recovering at the end of the 2 s run at 100, 200 and 300 Hz.

The cause is the returning Cc. In every ph1 of a recovery they share the gate level with Cavg, so vb follows the output with a gain of about 0.6 at 200 Hz, and a tone at the clip level still sets a decision in part of every period. Each period then reloaded HOLD.

Recovery now exits on the DC test that starts it. HOLD is reloaded only on a cycle where some decision has been set for PERSIST consecutive cycles, and recovery ends HOLD cycles after the last such cycle. The same lanes now fall 130.1, 131.3 and 131.9 ms after the entry, and the controller bench checks the rule at short and at product timing. The planted fault fbctl_hold_on_any puts the first rule back, and the controller bench catches it.
