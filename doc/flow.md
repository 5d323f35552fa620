# Controller layout flow

The feedback-clock controller goes from RTL to a routed block through the stock OpenROAD flow on sky130_fd_sc_hd. `flow/run` runs it from the project root in build/flow, or in the run folder that signoff gives a command bench. It then times the finished block and prints the five figures of the flow rows.

## Set-up

- Yosys reads the SystemVerilog through the flow's slang front end. The configuration and the constraints name only the ports of fbctl, so a change to its pacing needs no change here.
- The flow repairs at two corners at once. Slow is ss at 100 C and 1.60 V, beyond the 1.62 V and 70 C of the slowest corner. Fast is ff at -40 C and 1.95 V, the kit's fastest library, which stops 30 mV short of the 1.98 V corner.
- clk runs at 62.5 us with 0.25 ns of uncertainty. rst_n, test_mode and sat[3:0] arrive within a fifth of the period. inject and recovering have half a period, because clkgen latches inject while clk is high.
- Hold repair aims at 0.2 ns, which leaves room for the derate that the flow itself does not apply.
- The final timing loads one corner's Liberty at a time, reads the parasitics that OpenRCX extracts from the routed block, propagates the clock, and derates cells and nets by 5% (late 1.05, early 0.95). The setup figure includes recovery at the reset pins, and the hold figure includes removal.
- The route figure is the detailed router's count after its last iteration, checked against its violation report.

The platform has one set of extraction rules, so both corners see the same typical wire parasitics. We have not bracketed them with low and high RC.

## Results

These come from the routed and extracted layout, made by the flow bench (`signoff sim signoff/denmur.toml flow`, about 3 minutes) with the product pacing and with recovery that ends HOLD cycles after the last persistent decision (PERSIST 400, HOLD 2048). The recovery counters nearly doubled the flip-flops, and the exit on a persistent decision added no flip-flop.

| Quantity | Value |
|---|---|
| Instances, with 225 taps | 1059 |
| Flip-flops | 107 |
| Cell area, with taps | 8911 um2 |
| Die | 134.6 um by 134.6 um, 52% utilised |
| Route violations | 0 |
| Setup slack, slow | 31247.49 ns |
| Hold slack, slow | 1.056 ns |
| Setup slack, fast | 31248.95 ns |
| Hold slack, fast | 0.168 ns |

At both corners the worst setup path is recovering against its half-period output budget, and the worst hold path runs from the top bit of the pacing counter to its bit 1 (timing logs of that run). The picture is drawn from the flow's final GDS by denmur/layout_plot.py (`make plots`).

![Routed controller](plots/fbctl_layout.png)
