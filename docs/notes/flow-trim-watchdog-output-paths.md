# Flow: tup and tdn timed from clk_word flops against clk_ref

**Seen.** The first whole CI run with the trim's watchdog in harx_seq (commit bec2ce2) routed
harx_ctrl with 0 violations but timed it at -2.477 ns of setup slack at slow and -1.587 at fast:
the worst path ran from `u_seq.qtr_f` (a clk_word falling-edge flop, the quarter pulse's) through
three gates and the output buffer to the port `tup`, whose output delay is on clk_ref. The flow's
earlier runs (+0.301 and +0.373 ns at slow) were made before the watchdog and the quarter pulse
joined the sequencer.

**Cause.** tup and tdn became functions of clk_word flops too (kill, which ends a pulse that a
stopped clk_ref leaves high, and the quarter pulse's qtr_r and qtr_f), and the SDC constrained the
two ports on clk_ref alone: OpenSTA then times a path between two unrelated clocks at their
nearest edges.

**Fix.** The clk_word terms are bounded as a crossing: `set_max_delay 2.5 -ignore_clock_latency
-from [get_clocks clk_word] -to {tup tdn}` (1.5 ns from the flop's clock pin to the port, inside
the ports' 1.0 ns output delay) and no hold check. Timed again with the fixed SDC on that run's
routed block (flow/time_corner.tcl, the routed block not rebuilt): setup +0.470 / +0.527 ns and
hold +0.244 / +0.103 ns at slow / fast, no unconstrained endpoint. A change to the logic's ports
or to what drives them goes through the flow before a whole CI run.
