# Flow: tup and tdn missed setup with the clk_ref outputs' 2.0 ns budget

**Seen.** The first run of the stock flow on harx_ctrl (flow/config.mk, the SDC with every clk_ref
output at `set_output_delay -max 2.0`): repair_timing after the clock tree (flow/post_cts.tcl) and
again after global routing stopped with "Unable to repair all setup violations" (RSZ-0062), WNS
-0.078 ns after the tree and -0.151 ns after global routing, the worst endpoints tup and tdn; no
other setup miss.

**Cause.** tup and tdn are each the AND of a rising-edge flop and a falling-edge flop's complement
(the half pulse's end, rtl/harx_seq.sv). The falling-edge flop launches half a clk_ref period
after the rising edge, so against a rising-edge output budget of 2.0 ns its path had 3.2 - 2.0 =
1.2 ns for the tree's latency, the flop, the AND gate and the output's wire, which the slow
corner does not give.

**Fix.** tup and tdn get an output budget of 1.0 ns (the SDC says why: the charge pump takes the
pulses' length, not their arrival, and the falling-edge path keeps the rest of its half period);
the other clk_ref outputs keep 2.0 ns. Nothing else changed; the rows were judged on the next run
(docs/flow.md).
